# Ascivo ECG recording channel, datasheet

Ascivo amplifies the difference of two ECG electrodes by 40 dB between a sub-hertz high-pass
corner and about 25 kHz, with an input-referred noise near 2 uVrms from 0.5 to 250 Hz. The channel
runs from 1.08 to 1.32 V and 0 to 70 C on IHP SG13G2 and draws 8.2 uA at 1.2 V including its 1 uA
bias current. Its output rests at vref, a port at half the supply, and a fast-restore block brings
the input nodes back after power-up or an overload; the channel records again once its switches
open, 117 / 307 / 36 ms after a 1 ms vdd ramp and after a pulse of 132 / 306 / 38 ms on an
overload (tt / slow_cold / fast_hot, Fast restore). The channel's
figures here come from `signoff run signoff/ascivo.toml` on 2026-12-26 (SIGNOFF PASS) with the OTA
on the extracted netlist of its drawn core (layout/trfc_ota.py, Magic extraction with parallel
fingers merged, `make extracted`) and every other block on its schematic; the column "source"
says so for each row.

## Circuit

The input capacitors (Cin, 30 pF a side) couple the electrodes to the OTA inputs gp and gn. The
feedback capacitors (Cf, 300 fF) set the gain Cin/Cf = 100; gn's Cf returns to out and gp's to
vref. Back-to-back PMOS pseudo-resistors close the DC loop through two matched level shifts:
gn's returns to fb, out less the drop of an NMOS follower, and gp's to vcm, vref less the drop of
a replica of that follower. The output therefore rests at vref, where a sampling stage reads it,
while the OTA's PMOS inputs sit 0.08 to 0.19 V lower, at vcm, where they keep their headroom at
slow_cold. The electrode offset never reaches the amplifier. The channel needs no clock: its
restore logic is a handful of starved transistor stages inside ip/fast_restore.spice.

The OTA is a PMOS-input TRFC. The tail M0 feeds node t. The inner pair (M1a, M2a) sits on t, and
the floating voltage source MB drops the outer pair (M1b, M2b) to node s. MB's gate is the gate of
MBR, a diode hanging from t and sunk by a vbn unit, so the split x depends on current densities
only, not on the common mode. The outer drains feed 3:1 recycling mirrors crosswise, M11 and M12
hold the mirror diodes' drains at the folding-node voltage, and a cascode stage with a low-voltage
cascode mirror (M5 to M10) folds to the single-ended output.

| block | file | ports | current at tt |
|---|---|---|---|
| TRFC OTA | ip/trfc_ota.spice | vdd vss inp inn out vbp vcn vcp vbn | 5.0 uA tail, 0.48 uA a branch |
| cascode bias | ip/cascode_bias.spice | vdd vss ibias vbp vcn vcp vbn | 1.0 uA input, 0.75 uA own |
| reference | ip/ref_follower.spice | vdd vss vbn vref | 0.38 uA (one-off .op of the block) |
| level shift (two: out to fb, vref to vcm) | ip/level_shift.spice | vdd vss vbn in out | 11 to 12 nA each |
| pseudo-resistor | ip/pseudo_res.spice | a b well_a well_b | 0 |
| coupling capacitors | ip/coupling_caps.spice (generated) | inp inn gp gn out vref | 0 |
| fast restore | ip/fast_restore.spice | vdd vss vbn vcm out fb gp gn | 0.057 uA |
| channel | ip/ecg_channel.spice | vdd vss inp inn out vref ibias | 8.22 uA in all |

The bias input takes 1 uA drawn out of ibias. vref is an output of the channel: the resting level
of out, for the sampling stage to read out against; it is driven by the reference's follower and
must not be loaded with DC current. The output is meant for a sampling stage of about 5 pF.

The level shift is a thin-oxide NMOS follower (4.4/8 um) with its bulk on vss, sunk by four
stacked vbn-gated devices at 1/40 of a bias unit. Body effect takes its gain to 0.89; the loop
holds fb at gn, so the output's rest is set by the replica, and the two followers' mismatch is the
output's offset (row out_offset). Each pseudo-resistor's wells sit at its own outer ends, the
well of the device on gp or gn on vcm, so that its I-V is odd and no junction on a TOhm node sees
the output's swing (doc/failures.md, "The pseudo-resistor rectified the output swing").

## Operating point

| quantity | tt | slow_cold | fast_hot |
|---|---|---|---|
| vref (V) | 0.600 | 0.544 | 0.656 |
| vcm, the OTA's inputs (V) | 0.455 | 0.352 | 0.571 |
| tail node t (V) | 0.932 | 0.927 | 0.916 |
| folding node x1 (V) | 0.146 | 0.139 | 0.156 |
| FVS split x | 0.299 | 0.298 | 0.305 |
| output-branch current (nA) | 475 | 461 | 537 |

Source: tone bench (vref, vcm, t, x1) and ota bench (x, branch current), nominal runs of the
signoff run, OTA extracted. vref lies within 6 mV of vdd/2 at the three corners.

## Results

"extracted" means the OTA's extracted netlist with every other block on its schematic; runs are
`signoff run signoff/ascivo.toml` on 2026-12-26 (channel rows) and its switch bench (the restore
block alone, schematic). The rows above "project rows" are the specification's (locked).

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| recorded gain, 1 mV at 10 Hz (dB) | 39 to 41 | 39.91 | 39.91 | 39.87 | extracted |
| output range during the tone (V) | | 0.501 to 0.698 | 0.445 to 0.644 | 0.556 to 0.753 | extracted |
| midband gain at 10 Hz (dB) | 39 to 41 | 39.91 | 39.92 | 39.88 | extracted |
| input noise, 0.5 to 250 Hz (uVrms) | at most 6 | 2.17 | 2.06 | 2.74 | extracted |
| model's input noise against the transistors' (%) | at most 15 | 4.05 | 3.66 | 3.10 | model, extracted |
| high-pass corner (Hz) | at most 0.7 | 0.0100 | 0.00058 | 0.378 | extracted |
| low-pass corner (kHz) | at least 0.3 | 26.1 | 26.2 | 24.9 | extracted |
| loop-gain phase margin (deg) | at least 60 | 84.86 | 85.03 | 84.91 | extracted |
| CMRR at 50 Hz, worst of 30 samples (dB) | at least 55 | 75.6 | 74.8 | 74.7 | extracted |
| supply current at 1.2 V, 27 C (uA) | at most 10 | 8.22 | | | extracted |
| start-up after a 1 ms vdd ramp (ms) | at most 1000 | 15.7 | 6.5 | 2.5 | extracted |
| **project rows** | | | | | |
| output against vref, worst of 30 samples (mV) | at most 20 | 2.40 | 2.41 | 2.68 | extracted |
| supply rejection at 50 Hz, out less vref (dB) | at least 60 | 93.3 | 88.7 | 99.2 | extracted |
| the same against vss (dB) | | 46.3 | 46.3 | 46.3 | extracted |
| gain from vdd to out less vref at 50 Hz (dB) | | -53.4 | -48.8 | -59.3 | extracted |
| THD of a 3 mV, 10 Hz input at the settled level (%) | at most 1 | 0.085 | 0.062 | 0.36 | extracted |
| rectified rise of the output's level under that input (mV) | | -2.6 | +4.7 | -0.9 | extracted |
| restore pulses from the 1 mV tone | 0 | 0 | 0 | 0 | extracted |
| restore pulses from a 3 mV, 10 Hz input, from the DC point | 0 | 0 | 0 | 0 | extracted |
| output range under that input (V) | | 0.303 to 0.896 | 0.248 to 0.842 | 0.358 to 0.949 | extracted |
| recovery from a 300 mV electrode step (s) | at most 1 | 0.030 | 0.149 | 0.013 | extracted |
| output step at release (mV) | at most 10 | 0.26 | 0.025 | 0.76 | extracted |
| restore pulse after an overload (ms) | | 132 | 306 | 38 | extracted |
| DC shift of gp from vcm and gn from fb, open switches, worst of 30 samples (mV) | at most 20 | 0.19 | 0.60 | 0.58 | extracted |
| input leakage at vcm, open switches included (fA) | at most 10 | 0.0028 | 0.0019 | 0.0057 | extracted |
| output-branch current, worst of 30 samples (nA) | at least 220 | 366 | 344 | 442 | extracted |
| closed S1, R_on from its settled current (MOhm) | | 90 | 412 | 44 | schematic |
| R_on x Cin against the restore pulse (%) | at most 20 | 2.0 | 4.0 | 3.4 | schematic |
| restore block's supply current (uA) | at most 0.5 at tt | 0.057 | | | schematic |

The start-up and recovery rows are reached while the restore still holds S1 and S2 closed (their
figures are shorter than the release and the pulse at every corner). While S2 is closed it
shunts Cf: two switches in series, each at S1's R_on of 44 to 412 MOhm, across 300 fF put the
feedback's high-pass corner above 600 Hz (hand estimate), so the channel does not amplify the
ECG band; it records from the switches' release (Fast restore).

The stretch row (noise at most 3 uVrms at tt) is met at 2.17 uVrms. The noise runs keep the
electrode resistors noiseless; their own noise over the band is about 0.3 uVrms (4kT of
2 x 10 kOhm over 250 Hz, hand estimate), which adds in quadrature. In 5 of the 90 mismatch samples
of the CMRR and offset rows (tt samples 8 and 20, slow_cold sample 30, fast_hot samples 5 and 12)
no gmin step factor finds the DC operating point, and the figure rests on the end of a 0.4 s
start-up transient instead (benches/operating_point.spice, doc/failures.md); their figures lie
inside the spread of the other samples.

## Supply rejection

vref is half the supply through the reference's divider, -6.4 dB from vdd at every corner. The
output follows vref, so out against vss carries the supply at -6.4 dB and rejects it by only
46.3 dB referred to the input, while out against vref carries it at -48.8 dB at worst (slow_cold)
and rejects it by 88.7 dB at worst. A sampling stage should take out against vref, with vref
routed beside out; referred to vss it must allow for half the supply's ripple. The ac bench prints
both (psrr_db, psrr_vss_db) and the output-referred gain (supply_gain_db). What remains against
vref is the OTA's own supply gain, which grows with the output's distance from its inputs'
common mode, so it is highest where the output sits furthest above vcm (slow_cold).

## Noise over the output's whole band

The low-pass corner lies near 25 kHz and the OTA's second pole near 150 kHz, so the output's noise
reaches far past the ECG band. The noise bench integrates the output's own density from 0.5 Hz to
1 MHz and divides it by Cin/Cf = 100 (figure noise.wide_in_uvrms). The density at 1 MHz is 0.2 %
of its value at 10 Hz, and from 0.3 to 1 MHz the sum grows by only 1.5 % at tt.

| band, output noise over 100 (uVrms) | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|
| 0.5 Hz to 1 MHz (noise bench of the signoff run and of `make noise-plot`, 2026-12-26) | 8.28 | 7.45 | 9.53 | extracted |
| 0.5 to 250 Hz, input-referred (row noise) | 2.17 | 2.06 | 2.74 | extracted |

A sampler that does not band-limit folds all of the first line into its Nyquist band: 8.3 uVrms
at tt, nearly four times the in-band noise and more than the specification's 6 uVrms for the
band. The sampling stage must band-limit before it samples: an anti-aliasing filter with its
corner at or under about 1 kHz keeps the folded total near the in-band figure (the output's noise
at tt summed to 1 kHz is 2.55 uVrms over 100, to 10 kHz 4.58 uVrms, to 100 kHz 7.75 uVrms; one-off
integrations with model/noise_integral.py of the output spectrum of `signoff sim
signoff/ascivo.toml noise --corner tt --samples 0`), or the sampler runs fast enough
(over 2 MHz) that the channel's own roll-off is the filter and a digital filter decimates after it.

![recorded tone at tt](tone_tt.png)

The plot comes from `make record` on 2026-12-26 (tone bench at tt, the OTA extracted and the other blocks on
their schematics): the output and the 1 mV input for the first four cycles from the settled
operating point.

## Fast restore

S1 joins gp to vcm and S2 joins gn to fb, each across its pseudo-resistor. A supply detector and a
timer (about 20 pA into 7.6 pF) hold both closed for the timer's delay once vdd has passed the
detector's threshold, so that they open 117 / 307 / 36 ms after the end of a 1 ms vdd ramp (tt /
slow_cold / fast_hot, startup bench's reset_ms), and an overload detector on out near either rail
starts a pulse of 132 / 306 / 38 ms (switch bench, out forced to 20 mV above vss); the swing bench's output
reaches 0.248 V and 0.949 V at the corners without starting one. The overload reaches the timer only
through 2 pF kick capacitors, whose leak is 1/50 of the edge's current from the same PMOS
reference, so a restore starts at every process skew (sf and fs included, doc/records.md); each
kick lasts until the timer is cleared. A four-stage sequencer closes S1 and S2a first, then opens
the clamp that holds S2's middle node at vcm, then closes S2b, and opens them in the reverse order.
The closed gate comes from a replica of the switch that carries a fixed current, so R_on stays in
tens to hundreds of MOhm, where the follower that S2 closes around the OTA keeps its phase margin.
Both switches are thick-oxide PMOS in wells on vcm, so no junction on gp or gn sees a bias. A twin
of the replica loads fb as the replica loads vcm, so the two level shifts carry the same current.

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
  across it; with the block the output is back within 20 mV of vref after 0.15 s at worst
  (slow_cold).
- Matched level shifts in the DC feedback, and vref as a port at half the supply, which the
  published amplifier (output and inputs at one common mode) does not have. With the output
  resting at the inputs' level, a third of the supply, the linear input range was 4.4 / 2.1 /
  3.6 mV at 1 % THD (tt / slow_cold / fast_hot, first 2 s of a tone; "Linear input range" below)
  and a 3 mV input started restores at slow_cold and fast_hot; the design review's quasi-static
  sweep of the OTA at ff, 70 C, 1.08 V held 1 % THD at 3 mV only for an output level of 0.46 to
  0.62 V (doc/design_review.rst, M3). The followers
  lift the output 0.08 to 0.19 V above the inputs, and a 3 mV input now stays under 1 % THD at the
  settled level at every corner.
- Each pseudo-resistor's wells at its own outer ends instead of on the low-impedance end alone.
  With the output centred, a 3 mV input swings fb by 0.27 V against gn, and with both wells on fb
  the pair's uneven I-V rectified it: the settled level at slow_cold rose 208 mV and THD reached
  6.7 % (linear bench). With the wells at the ends the rise is a few mV.

## Model

model/channel.py is a small-signal and noise model of the channel that reads like its equations.
The model bench (`model` in signoff/ascivo.toml, model/bench.py) builds it at each corner from
block simulations at that corner and compares it with a fresh .noise of the whole channel on
transistors. Nothing in the model is typed in. Its parameters come from these runs:

| block run | what the model takes from it |
|---|---|
| OTA in the channel's bias (bias network, reference, replica level shift, unity gain at vcm, 5 pF load), .op | ID, gm, gmb, gds, cgg, cgd of M1a to M12 by schematic name, and the PSP local flicker parameters NFA, NFB, NFC, EF with TOX, EPSROX and FNT of each device |
| coupling capacitors, wire loads, sampling load, .ac at 10 Hz | Cin and Cf of each side, the 200 fF routes, the 5 pF load |
| pseudo-resistor at vcm, .ac at 1 mHz and 10 Hz | its conductance G and the capacitance of each end |
| level shift from out to fb with out at vref, .ac at 1 Hz | its gain, which scales the feedback conductance seen from out |
| fast-restore block released, out at vref and the rest at vcm, .ac at 10 Hz | the open switches' capacitance on gp and gn |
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

Results at the three corners (2026-12-26, doc/records.md). The transistor figures come from the
channel with the OTA extracted; the model figures from the model.

| figure | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|
| input noise, 0.5 to 250 Hz (uVrms) | 2.083 | 1.985 | 2.657 | model |
| input noise, 0.5 to 250 Hz (uVrms) | 2.171 | 2.061 | 2.742 | extracted |
| model against transistors (%), row model_noise at most 15 | 4.05 | 3.66 | 3.10 | model, extracted |
| gain at 10 Hz (dB) | 39.894 | 39.900 | 39.823 | model |
| high-pass corner (Hz) | 0.0101 | 0.00058 | 0.386 | model |
| low-pass corner (kHz) | 24.9 | 25.0 | 23.8 | model |
| input pairs' share of the noise power (%) | 47.2 | 48.9 | 33.4 | model |
| recycling mirrors' share (%) | 44.8 | 44.2 | 34.7 | model |
| output mirror's share (%) | 7.0 | 6.8 | 6.4 | model |
| pseudo-resistors' share (%) | 0.9 | 0.0 | 25.3 | model |

The model runs 3 to 4 % under the transistors. A one-off .noise at tt with ngspice's per-device
summary over the band (run outside the benches on the channel before the level shift, not
recorded as a row) showed where: in power, the
input pairs come out 6 to 8 % low, the recycling mirrors within 2 %, the output mirror (thin-oxide
PMOS in moderate inversion) 14 % low and the pseudo-resistors 21 % low, because ngspice gives
their devices more than 4kT G at zero bias. The gate current noise of the thick-oxide devices,
about 1 % of the power there, is not modelled. The
single-pole low-pass corner lies 6 % under the transistors' because the OTA's second pole, near
150 kHz, lifts the closed-loop corner above the loop's crossover.

## Curves

![gain at the three corners](gain_corners.png)

Differential gain from 10 uHz to 1 MHz at tt, slow_cold and fast_hot: 39.91, 39.92 and 39.88 dB at
10 Hz, high-pass corners of 0.0100, 0.00058 and 0.378 Hz, low-pass corners of 26.1, 26.2 and 24.9
kHz. Transistors with the OTA extracted, from the ac bench, `make gain-plot` on 2026-12-26.

![input-referred noise at the three corners](noise_corners.png)

Input-referred noise density from 10 mHz to 1 MHz at the three corners with the band shaded,
solid from the transistors with the OTA extracted (noise bench), dashed from the model (model
bench), both from `make noise-plot` on 2026-12-26. The electrode resistors are noiseless here.
Above 100 kHz the transistors' input-referred density rises as the gain falls past the OTA's
second pole, which the single-pole model leaves out.

![synthetic ECG at the three corners](ecg_model.png)

A 60 s synthetic ECG (the dynamical model of McSharry, Clifford, Tarassenko and Smith, "A
dynamical model for generating synthetic electrocardiogram signals", section II, at 60 bpm with
a 1 mV R wave and respiratory wander) through the channel model at each corner, with the 300 mV
electrode offset and 10 mV of 50 Hz common mode on the body, from `make ecg` (model/ecg.py). Every
figure of this run is a model estimate: the noise is drawn with a fixed seed from the model's
spectrum, and the 50 Hz residual goes through the worst CMRR of the cmrr row's 30 mismatch samples.

| figure (model estimate, `make ecg` on 2026-12-26) | tt | slow_cold | fast_hot |
|---|---|---|---|
| output noise, 0.5 to 250 Hz (uVrms) | 201.8 | 192.4 | 247.1 |
| residual 50 Hz at the output (uVrms) | 116.0 | 127.1 | 127.9 |
| R-wave amplitude error against 100 times the input (%) | -1.14 | -1.14 | -1.49 |

The R-wave error follows the midband gain. The 50 Hz residual is 1.16 to 1.28 uVrms referred to the
input, under two thirds of the channel's own noise.

## Linear input range

Row linear_3mv (benches/linear.py, the linear bench of the signoff run) judges a 3 mV, 10 Hz input
at the output level where the feedback pseudo-resistor's mean current is zero, the level the
rectified current settles to over the high-pass time constant (minutes at slow_cold). It runs the
channel from its DC point, finds the zero of that mean current with a pseudo-resistor driven by
the run's own waveforms, steps the output's level there through the input capacitor, and repeats
until the level lies within 5 mV of the zero; THD is harmonics 2 to 10 over the last two periods.

| corner | THD at the settled level (%) | rise of the level over vref (mV) | output range (V) | restore pulses |
|---|---|---|---|---|
| tt | 0.085 | -2.6 | 0.301 to 0.894 | 0 |
| slow_cold | 0.062 | +4.7 | 0.250 to 0.844 | 0 |
| fast_hot | 0.36 | -0.9 | 0.358 to 0.950 | 0 |

Source: linear bench, OTA extracted, signoff run of 2026-12-26.

The largest input at 1 % THD was last swept (`make linearity`) on the channel before the level
shift, with the output resting at the inputs' level: 4.4, 2.1 and 3.6 mV at tt, slow_cold and
fast_hot, over the first 2 s of a tone (doc/records.md). That sweep has not been rerun on the
centred channel, so the centred channel's range beyond 3 mV is not known from a run.

## Layout of the OTA core

![OTA core](trfc_ota_layout.png)

`make layout` draws the core with layout/trfc_ota.py from the kit's SG13_dev PCells: 210.5 by
214.5 um (45163 um2). The input quad is one common-centroid array (ABBA/BAAB rows with dummies at
the row ends) in one well on t; the 3:1 recycling mirrors are 4 by 4 arrays with M3b (M4b) in the
centre of its M3a (M4a) units. signoff/trfc_ota.toml signs it off: DRC clean, LVS match, the
phase margin on Magic's own extracted netlist 84.85 to 85.03 deg over the three corners, and the project's own count of
the LU.b and wide-line space rules (layout/check_rules.py) at zero. The picture is drawn by
`make layout-png`.

## Known limits

- The high-pass corner spreads from 0.00058 Hz (slow_cold) to 0.38 Hz (fast_hot), which follows the
  off current of the pseudo-resistor. Small steps that stay within the overload thresholds settle
  with that time constant (240 s at slow_cold); only an overload or power-up starts a restore.
- The restore's delay runs from the supply detector's threshold, so vdd must reach its final value
  well within that delay (the switches open 36 ms after the end of a 1 ms ramp at fast_hot, the
  shortest). Every start-up figure is for a 1 ms ramp. A 1 s ramp fails at tt: the switches open
  while vdd still rises, at 0.77 V, and vref and vcm keep rising with vdd while gp and gn do not
  follow; 0.6 s after the ramp out is 54 mV above vref, further than the start-up row's 20 mV, and
  gp 186 mV below vcm. out stays within the overload thresholds, so no restore starts; the run did
  not follow the offset further (one-off run of the startup bench at tt, its vdd source ramped
  linearly over 1 s, OTA extracted, 2026-12-27; other corners not run with this ramp).
- Against vss the output rejects the supply by only 46 dB, because vref is half the supply; the
  sampling stage must read out against vref.
- The output's noise over its whole band is about four times the in-band noise; the sampling stage
  must band-limit it.
- The bias network, the reference, the level shifts, the coupling capacitors, the pseudo-resistors
  and the fast-restore block are not drawn; their figures are from the schematic with estimated wire
  loads (200 fF on each input route).
- The model's low-pass corner is single-pole and reads 6 % low; its noise reads 3 to 4 % low.
