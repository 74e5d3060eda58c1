# Ascivo ECG recording channel, datasheet

Ascivo amplifies the difference of two ECG electrodes by 40 dB between a sub-hertz high-pass
corner and about 25 kHz, with an input-referred noise near 2 uVrms from 0.5 to 250 Hz. The channel
runs from 1.08 to 1.32 V and 0 to 70 C on IHP SG13G2 and draws 8.2 uA at 1.2 V including its 1 uA
bias current. All figures here are from the schematic (`signoff run signoff/ascivo.toml`); the OTA
core is not drawn yet.

## Circuit

The input capacitors (Cin, 30 pF a side) couple the electrodes to the OTA inputs gp and gn. The
feedback capacitors (Cf, 300 fF) set the gain Cin/Cf = 100. Back-to-back PMOS pseudo-resistors tie
gp to vref and gn to the output, so the output rests at vref and the electrode offset never
reaches the amplifier. The channel has no logic and needs no clock.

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
| channel | ip/ecg_channel.spice | vdd vss inp inn out ibias | 8.2 uA in all |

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

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| recorded gain, 1 mV at 10 Hz (dB) | 39 to 41 | 39.80 | 39.83 | 39.63 |
| output range during the tone (V) | | 0.353 to 0.549 | 0.265 to 0.461 | 0.458 to 0.654 |
| midband gain at 10 Hz (dB) | 39 to 41 | 39.82 | 39.83 | 39.74 |
| input noise, 0.5 to 250 Hz (uVrms) | at most 6 | 2.19 | 2.08 | 2.76 |
| noise density at 10 Hz (nV/rtHz) | | 267 | 256 | 307 |
| high-pass corner (Hz) | at most 0.7 | 0.011 | 0.00066 | 0.43 |
| low-pass corner (kHz) | at least 0.3 | 25.4 | 25.6 | 24.5 |
| loop crossover (kHz) | | 22.7 | 23.0 | 21.5 |
| loop-gain phase margin (deg) | at least 60 | 86.1 | 86.2 | 86.2 |
| CMRR at 50 Hz, worst of 30 samples (dB) | at least 55 | 78.5 | 76.5 | 78.1 |
| supply current at 1.2 V, 27 C (uA) | at most 10 | 8.22 | | |
| input leakage at vref (fA) | at most 10 | 0.002 | 0.006 | 0.004 |

The stretch row (noise at most 3 uVrms at tt) is met at 2.19 uVrms. The noise runs keep the
electrode resistors noiseless; their own noise over the band is about 0.3 uVrms (4kT of
2 x 10 kOhm over 250 Hz, hand estimate), which adds in quadrature.

![recorded tone at tt](tone_tt.png)

The plot comes from `make record` (tone bench at tt, schematic): the output and the 1 mV input for
the first four cycles from the settled operating point.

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

## Known limits

- The high-pass corner spreads from 0.00066 Hz (slow_cold) to 0.43 Hz (fast_hot), which follows the
  off current of the pseudo-resistor. After a 300 mV electrode step the output needs more than
  19 s to come back within 10 mV of vref, even at fast_hot (doc/records.md); at slow_cold, where the small-signal time
  constant alone is 240 s, the transient does not simulate yet. A
  corner-tracking pseudo-resistor or a fast-settling path is not built yet.
- The model of use case 3 and the drawn OTA core are not built yet.
