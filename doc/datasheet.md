# Ascivo ECG recording channel, datasheet

Ascivo amplifies the difference of two ECG electrodes by 40 dB between a sub-hertz high-pass
corner and about 25 kHz, with an input-referred noise near 2 uVrms from 0.5 to 250 Hz. The channel
runs from 1.08 to 1.32 V and 0 to 70 C on IHP SG13G2 and draws 8.3 uA at 1.2 V including its 1 uA
bias current. A fast-restore block brings the input nodes back within 0.13 s after power-up or a
300 mV electrode step. The channel's figures here come from `signoff run signoff/ascivo.toml`
with the OTA on the extracted netlist of its drawn core (layout/trfc_ota.py, Magic extraction
with parallel fingers merged, `make extracted`) and every other block on its schematic; the
column "source" says so for each row.

## Circuit

The input capacitors (Cin, 30 pF a side) couple the electrodes to the OTA inputs gp and gn. The
feedback capacitors (Cf, 300 fF) set the gain Cin/Cf = 100. Back-to-back PMOS pseudo-resistors tie
gp to vref and gn to the output, so the output rests at vref and the electrode offset never
reaches the amplifier. The channel needs no clock: its restore logic is a handful of starved
transistor stages inside ip/fast_restore.spice.

The OTA is a PMOS-input TRFC. The tail M0 feeds node t. The inner pair (M1a, M2a) sits on t, and
the floating voltage source MB drops the outer pair (M1b, M2b) to node s. MB's gate is the gate of
MBR, a diode hanging from t and sunk by a vbn unit, so the split x depends on current densities
only, not on the common mode. The outer drains feed 3:1 recycling mirrors crosswise, M11 and M12
hold the mirror diodes' drains at the folding-node voltage, and a cascode stage with a low-voltage
cascode mirror (M5 to M10) folds to the single-ended output.

| block | file | ports | current at tt |
|---|---|---|---|
| TRFC OTA | ip/trfc_ota.spice | vdd vss inp inn out vbp vcn vcp vbn | 5.0 uA tail, 0.47 uA a branch |
| cascode bias | ip/cascode_bias.spice | vdd vss ibias vbp vcn vcp vbn | 1.0 uA input, 0.75 uA own |
| pseudo-resistor | ip/pseudo_res.spice | a b | 0 |
| reference | ip/ref_follower.spice | vdd vss vbn vref | 0.5 uA |
| coupling capacitors | ip/coupling_caps.spice (generated) | inp inn gp gn out vref | 0 |
| fast restore | ip/fast_restore.spice | vdd vss vbn vcm out fb gp gn | 0.057 uA |
| channel | ip/ecg_channel.spice | vdd vss inp inn out ibias | 8.27 uA in all |

The bias input takes 1 uA drawn out of ibias. The output is meant for a sampling stage of about
5 pF. Its noise band reaches the low-pass corner near 25 kHz, so the sampling stage must
band-limit before it samples.

## Operating point

| quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| vref (V) | 0.449 | 0.363 | 0.540 |
| tail node t (V) | 0.926 | 0.938 | 0.886 |
| folding node x1 (V) | 0.149 | 0.140 | 0.161 |
| FVS split x | 0.298 | 0.299 | 0.303 |
| output-branch current (nA) | 470 | 467 | 519 |

Source: tone and ota benches, nominal runs.

## Results

"extracted" means the OTA's extracted netlist with every other block on its schematic; runs are
`signoff run signoff/ascivo.toml` (channel rows) and its switch bench (the restore block alone,
schematic).

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| recorded gain, 1 mV at 10 Hz (dB) | 39 to 41 | 39.87 | 39.89 | 39.70 | extracted |
| output range during the tone (V) | | 0.352 to 0.550 | 0.264 to 0.462 | 0.457 to 0.655 | extracted |
| midband gain at 10 Hz (dB) | 39 to 41 | 39.89 | 39.89 | 39.81 | extracted |
| input noise, 0.5 to 250 Hz (uVrms) | at most 6 | 2.17 | 2.06 | 2.73 | extracted |
| model's input noise against the transistors' (%) | at most 15 | 4.05 | 3.64 | 3.11 | model, extracted |
| high-pass corner (Hz) | at most 0.7 | 0.011 | 0.00066 | 0.43 | extracted |
| low-pass corner (kHz) | at least 0.3 | 26.4 | 26.4 | 25.5 | extracted |
| loop crossover (kHz) | | 23.4 | 23.6 | 22.2 | extracted |
| loop-gain phase margin (deg) | at least 60 | 84.92 | 85.14 | 84.92 | extracted |
| CMRR at 50 Hz, worst of 30 samples (dB) | at least 55 | 79.1 | 77.5 | 78.0 | extracted |
| supply current at 1.2 V, 27 C (uA) | at most 10 | 8.27 | | | extracted |
| start-up after a 1 ms vdd ramp (ms) | at most 1000 | 14.7 | 6.3 | 2.4 | extracted |
| recovery from a 300 mV electrode step (s) | at most 1 | 0.030 | 0.127 | 0.012 | extracted |
| output step at release (mV) | at most 10 | 0.40 | 0.20 | 0.53 | extracted |
| restore pulse after an overload (ms) | | 132 | 309 | 38 | extracted |
| DC shift of gp and gn, open switches, worst of 30 samples (mV) | at most 20 | 0.24 | 0.71 | 0.74 | extracted |
| input leakage at vref, open switches included (fA) | at most 10 | 0.0084 | 0.0076 | 0.0048 | extracted |
| restore pulses from the 1 mV tone | 0 | 0 | 0 | 0 | extracted |
| restore pulses from a 3 mV, 10 Hz input | 0 | 0 | | | extracted |
| output-branch current, worst of 30 samples (nA) | at least 220 | 357 | 347 | 424 | extracted |
| closed S1, R_on (MOhm) | | 83 | 153 | 41 | schematic |
| R_on x Cin against the restore pulse (%) | at most 20 | 1.9 | 1.5 | 3.2 | schematic |
| restore block's supply current (uA) | at most 0.5 at tt | 0.057 | | | schematic |

The stretch row (noise at most 3 uVrms at tt) is met at 2.17 uVrms. The noise runs keep the
electrode resistors noiseless; their own noise over the band is about 0.3 uVrms (4kT of
2 x 10 kOhm over 250 Hz, hand estimate), which adds in quadrature. In five fast_hot mismatch
samples of the CMRR and DC-shift rows ngspice finds no DC operating point, and the figure rests
on the end of a 0.4 s start-up transient instead (doc/failures.md).

![recorded tone at tt](tone_tt.png)

The plot comes from `make record` (tone bench at tt, the OTA extracted and the other blocks on
their schematics): the output and the 1 mV input for
the first four cycles from the settled operating point.

## Fast restore

S1 joins gp to vcm and S2 joins gn to fb, each across its pseudo-resistor; this channel wires vcm to
vref and fb to out, and a level-shifted channel will give them vref and out less a follower's drop.
A supply detector and a timer (about 20 pA into 7.6 pF) hold both closed for 43 to 310 ms after vdd
passes the detector's threshold (0.70 V at tt, 0.89 V at slow_cold), and an overload detector on out
(85 to 125 mV above vss, 65 to 70 mV under vdd) starts a pulse of 38 to 306 ms. The overload reaches
the timer only through 2 pF kick capacitors, whose leak is 1/50 of the edge's current from the same
PMOS reference, so a restore starts at every process skew (sf and fs included); each kick lasts
until the timer is cleared. A four-stage sequencer closes S1 and S2a first, then opens the clamp
that holds S2's middle node at vcm, then closes S2b, and opens them in the reverse order. The closed
gate comes from a replica of the switch that carries a fixed current, so R_on stays in tens of MOhm,
where the follower that S2 closes around the OTA keeps its phase margin. Both switches are
thick-oxide PMOS in wells on vcm, so no junction on gp or gn sees a bias.

## Changes from the published circuit

The published TRFC runs at 0.5 V in a 0.18 um process with a 30 pF load. Every size here was
recomputed from SG13G2 simulation. The changes and their reasons:

- Input pair in thick-oxide sg13_hv_pmos (W 1400 um, L 1 um each). The thin-oxide PMOS draws tens
  of pA of gate current, which a TOhm input node cannot carry. W/L 1400 keeps Vsg at 0.58 V at
  slow_cold.
- Recycling mirrors in thick-oxide sg13_hv_nmos (M3b 160/10 um, M3a three of those). The thin-oxide
  NMOS in weak inversion has a Vgs below the folding node at fast_hot, so M11 cannot level the
  mirror drains, and in moderate inversion the mirrors run in triode (56 dB open loop).
- MB driven by a diode on the tail node (MBR) instead of a fixed gate bias, so the FVS floats; MB is
  15 units of MBR and works in triode, which holds x at 0.30 over corners.
- x is 0.30 rather than 2/7. With MB at 12 units x fell to 0.27, where the output branches carry
  (4x - 1) Ib, only a tenth of Ib. At 15 units x is 0.30, the branches carry 0.2 Ib, and they keep
  more than half of their typical current over common mode and mismatch (row fvs_branch).
- Long-channel cascodes (M5, M6 at 20/10 um) and a wide tail (160/4 um) for headroom at 1.08 V.
- A single-ended output driving 5 pF instead of 30 pF; the channel's feedback factor of about
  1/115 sets a loop crossover near 22 kHz.
- Supply 1.2 V, as the specification sets, instead of 0.5 V.
- A fast-restore block (ip/fast_restore.spice), which the published amplifier does not have. A
  300 mV electrode step left the output clipped 19 s later at tt and 122 mV off at fast_hot,
  because a back-to-back pseudo-resistor passes only its off current once a large voltage stands
  across it; with the block the output is back within 20 mV of vref after 0.13 s at worst
  (slow_cold).

## Model

model/channel.py is a small-signal and noise model of the channel that reads like its equations.
The model bench (`model` in signoff/ascivo.toml, model/bench.py) builds it at each corner from
block simulations at that corner and compares it with a fresh .noise of the whole channel on
transistors. Nothing in the model is typed in. Its parameters come from these runs:

| block run | what the model takes from it |
|---|---|
| OTA in the channel's bias (bias network, reference, unity gain at vref, 5 pF load), .op | ID, gm, gmb, gds, cgg, cgd of M1a to M12 by schematic name, and the PSP local flicker parameters NFA, NFB, NFC, EF with TOX, EPSROX and FNT of each device |
| coupling capacitors, wire loads, sampling load, .ac at 10 Hz | Cin and Cf of each side, the 200 fF routes, the 5 pF load |
| pseudo-resistor at vref, .ac at 1 mHz and 10 Hz | its conductance G and the capacitance of each end |
| fast-restore block released at vref, .ac at 10 Hz | the open switches' capacitance on gp and gn |
| extracted OTA netlist | wire capacitance of inp, inn and out, from inn to out and from inn to the folding node x2 |

The equations are the usual ones for a capacitive-feedback amplifier:

- Gm = gm1a + K gm1b, with K = gm3a / gm3b the recycling mirror's gain from the simulated gm.
- A0 = Gm Rout, with Rout the two cascodes (M6 over M2a and M4a, M8 over M10) in parallel.
- Midband gain Cin / Cf,eff / (1 + 1 / (beta A0)) with beta = Cf,eff / (Cin + Cf,eff + Cp). Cf,eff
  adds to Cf the pseudo-resistor's own capacitance, the OTA's wire from inn to out, and the
  gate-drain and wire capacitance from inn to x2 times the swing of x2 against the output.
- High-pass corner G / (2 pi Cf,eff). Low-pass corner beta Gm / (2 pi (CL + Cf,eff (1 - beta))).
  Both corners are read off the model's transfer the way the ac bench reads them, 3 dB under the
  gain at 10 Hz.
- Thermal noise FNT 4kT n gm (4q + 3) / (6 (q + 1)) for each device, n = 1 + gmb / gm and q the
  normalised charge from gm n UT / ID = 1 / (1 + q).
- Flicker noise from PSP 103's expression with the drain end pinched off: a finger's current
  density at 1 Hz is q^2 ID^2 B / (2 Cox^2 n^2 UT q (1 + q)), B = NFA ln(1 + x) + NFB N1 (x -
  ln(1 + x)) + NFC N1^2 (ln(1 + x) - x + x^2 / 2), x = 2q, N1 = Cox n UT / q, falling as 1/f^EF.
- Each device's drain noise reaches the output through its current gain (1 for M1a, M2a, M3a,
  M4a and M10, K for M1b, M2b, M3b and M4b, a cascode's 1 / (1 + gm Rsource)), and is referred to
  the OTA input through Gm. The tail, MB and the bias and reference blocks enter in common mode
  or at unity gain to the output, and are left out.
- Each pseudo-resistor adds 4kT G through its node, and the OTA noise goes through the noise gain
  1 + Zf s (Cin + Cp). The input-referred density is the output density over the transfer.

Results at the three corners (2026-12-25, doc/records.md). The transistor figures come from the
channel with the OTA extracted; the model figures from the model.

| figure | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|
| input noise, 0.5 to 250 Hz (uVrms) | 2.081 | 1.989 | 2.650 | model |
| input noise, 0.5 to 250 Hz (uVrms) | 2.169 | 2.064 | 2.735 | extracted |
| model against transistors (%), row model_noise at most 15 | 4.05 | 3.64 | 3.11 | model, extracted |
| gain at 10 Hz (dB) | 39.893 | 39.900 | 39.820 | model |
| high-pass corner (Hz) | 0.0114 | 0.00066 | 0.434 | model |
| low-pass corner (kHz) | 24.9 | 24.9 | 23.9 | model |
| input pairs' share of the noise power (%) | 47.3 | 48.8 | 33.7 | model |
| recycling mirrors' share (%) | 44.8 | 44.2 | 35.0 | model |
| output mirror's share (%) | 6.9 | 6.9 | 6.1 | model |
| pseudo-resistors' share (%) | 0.9 | 0.0 | 25.0 | model |

The model runs 3 to 4 % under the transistors. A one-off .noise at tt with ngspice's per-device
summary over the band (run outside the benches, not recorded as a row) shows where: in power, the
input pairs come out 6 to 8 % low, the recycling mirrors within 2 %, the output mirror (thin-oxide
PMOS in moderate inversion) 14 % low and the pseudo-resistors 21 % low, because ngspice gives
their devices more than 4kT G at zero bias. The gate current noise of the thick-oxide devices,
about 1 % of the power there, is not modelled. The
single-pole low-pass corner lies 6 % under the transistors' because the OTA's second pole, near
150 kHz, lifts the closed-loop corner above the loop's crossover.

## Curves

![gain at the three corners](gain_corners.png)

Differential gain from 10 uHz to 1 MHz at tt, slow_cold and fast_hot: 39.89, 39.89 and 39.81 dB at
10 Hz, high-pass corners of 0.011, 0.00066 and 0.43 Hz, low-pass corners of 26.4, 26.4 and 25.5
kHz. Transistors with the OTA extracted, from the ac bench, `make gain-plot`.

![input-referred noise at the three corners](noise_corners.png)

Input-referred noise density from 10 mHz to 100 kHz at the three corners with the band shaded,
solid from the transistors with the OTA extracted (noise bench), dashed from the model (model
bench), both from `make noise-plot`. The electrode resistors are noiseless here.

![synthetic ECG at the three corners](ecg_model.png)

A 60 s synthetic ECG (the dynamical model of McSharry, Clifford, Tarassenko and Smith, "A
dynamical model for generating synthetic electrocardiogram signals", section II, at 60 bpm with
a 1 mV R wave and respiratory wander) through the channel model at each corner, with the 300 mV
electrode offset and 10 mV of 50 Hz common mode on the body, from `make ecg` (model/ecg.py). Every
figure of this run is a model estimate: the noise is drawn with a fixed seed from the model's
spectrum, and the 50 Hz residual goes through the worst CMRR of the cmrr row's 30 mismatch samples.

| figure (model estimate) | tt | slow_cold | fast_hot |
|---|---|---|---|
| output noise, 0.5 to 250 Hz (uVrms) | 201.6 | 192.8 | 244.4 |
| residual 50 Hz at the output (uVrms) | 77.1 | 93.0 | 87.6 |
| R-wave amplitude error against 100 times the input (%) | -1.13 | -1.14 | -1.81 |

The R-wave error follows the midband gain. The 50 Hz residual is 0.78 to 0.94 uVrms referred to the
input, under half of the channel's own noise.

## Linear input range

The largest 10 Hz differential input whose output THD (harmonics 2 to 10) stays at or under 1 %,
from `make linearity` on transistors with the OTA extracted (doc/records.md, where the fast_hot
run is described):

| corner | linear range (mV peak) | THD there (%) | next amplitude (mV) and its THD (%) |
|---|---|---|---|
| tt | 4.4 | 0.65 | 4.8, 3.28 |
| slow_cold | 2.1 | 0.82 | 2.3, 1.30 |
| fast_hot | 3.6 | 0.63 | 4.0, 2.31 |

The runs last 2 s from the DC point, which settles fast_hot but not tt or slow_cold (high-pass
time constants of about 14 s and 240 s), so those two figures hold for the first 2 s of a tone.
An ECG of up to 2 mV peak stays linear at every corner in these runs. At fast_hot the pseudo-resistors
rectify part of the signal, which holds THD near 0.6 % from 1 mV on and shifts the output's level
up. At slow_cold the output's trough reaches the folding node's level (0.14 V) and M6 leaves
saturation.

## Layout of the OTA core

![OTA core](trfc_ota_layout.png)

`make layout` draws the core with layout/trfc_ota.py from the kit's SG13_dev PCells: 210.5 by
214.5 um (45163 um2). The input quad is one common-centroid array (ABBA/BAAB rows with dummies at
the row ends) in one well on t; the 3:1 recycling mirrors are 4 by 4 arrays with M3b (M4b) in the
centre of its M3a (M4a) units. signoff/trfc_ota.toml signs it off: DRC clean, LVS match, the
phase margin on Magic's own extracted netlist 84.92 to 85.13 deg over the three corners, and the project's own count of
the LU.b and wide-line space rules (layout/check_rules.py) at zero. The picture is drawn by
`make layout-png`.

## Known limits

- The high-pass corner spreads from 0.00066 Hz (slow_cold) to 0.43 Hz (fast_hot), which follows the
  off current of the pseudo-resistor. Small steps that stay within the overload thresholds settle
  with that time constant (240 s at slow_cold); only an overload or power-up starts a restore.
- The bias network, the reference, the coupling capacitors, the pseudo-resistors and the
  fast-restore block are not drawn; their figures are from the schematic with estimated wire
  loads (200 fF on each input route).
- The model's low-pass corner is single-pole and reads 6 % low; its noise reads 3 to 4 % low.
