# Ascivo

Ascivo is a low-noise ECG recording channel for a wearable patch chip on IHP SG13G2 at 1.2 V.
A capacitively coupled amplifier of 40 dB is built around a transconductance-enhanced recycling
folded-cascode (TRFC) OTA. A floating voltage source (MB) splits the tail current (1-x):x between an
inner and an outer thick-oxide PMOS pair, and the outer pair feeds 3:1 recycling mirrors. A cascode
bias network, back-to-back PMOS pseudo-resistors and an rppd divider with a source-follower
reference complete the channel. The output rests at vref, a port at half the supply, while the
OTA's inputs sit a level shift lower at vcm: gn's pseudo-resistor returns to fb, out less an NMOS
follower's drop, and gp's to vcm, vref less the drop of a matched replica. A fast-restore block
closes switches across the pseudo-resistors at power-up and on an overload, so that the channel
recovers in a fraction of a second at every corner.

```
 e+ --[10k||47n]-- inp --||Cin 30p--+-- gp -----------------------(+)\
                                    +--[pseudo_res]-- vcm           >-- out --+-- 5 pF sampling load
                                    +--||Cf 300f----- vref        /           |
 e- --[10k||47n]-- inn --||Cin 30p--+-- gn ---------------------(-)/           |
                                    +--[pseudo_res]-- fb <--[level_shift]---- +
                                    +--||Cf 300f----------------------------- +
 vref (port, the output's rest) --[level_shift, replica]--> vcm
 1 uA --[100M||1p]-- ibias -> cascode_bias -> vbp vcn vcp vbn -> trfc_ota; vbn -> ref_follower -> vref
 fast_restore (vbn, vcm, out, fb): S1 gp-vcm and S2 gn-fb, closed at power-up and on an overload of out
```

The channel's ports are `vdd vss inp inn out vref ibias` (ip/ecg_channel.spice). A sampling stage
reads out against vref. Each pseudo-resistor's two wells sit at its own outer ends, the well of
the device on gp or gn on vcm, so no junction on a TOhm node sees the output's swing.

## Results

Rows come from `signoff run signoff/ascivo.toml` on 2026-12-26 (SIGNOFF PASS) with the OTA on
the extracted netlist of its drawn core (Magic, parallel fingers merged by `make extracted`) and
every other block on its schematic ("extracted"). Rows marked "schematic" come from the switch
bench of the same run, the restore block alone on its schematic. Rows marked "model" come from
the channel model of model/channel.py, built at each corner by the model bench of the same run.
Corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). The
rows above "project rows" are the specification's (locked), the rest the project's.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| recorded gain, 1 mV at 10 Hz (tone) | 39 to 41 dB | 39.91 | 39.91 | 39.87 | extracted |
| midband gain at 10 Hz (ac) | 39 to 41 dB | 39.91 | 39.92 | 39.88 | extracted |
| input noise, 0.5 to 250 Hz | at most 6 uVrms (3 at tt, stretch) | 2.17 | 2.06 | 2.74 | extracted |
| model's input noise against the transistors' | at most 15 % | 4.05 | 3.66 | 3.10 | model, extracted |
| high-pass corner | at most 0.7 Hz | 0.0100 | 0.00058 | 0.378 | extracted |
| low-pass corner | at least 300 Hz | 26.1 k | 26.2 k | 24.9 k | extracted |
| loop-gain phase margin | at least 60 deg | 84.86 | 85.03 | 84.91 | extracted |
| CMRR at 50 Hz, worst of 30 mismatch samples | at least 55 dB | 75.6 | 74.8 | 74.7 | extracted |
| supply current, bias included | at most 10 uA | 8.22 | | | extracted |
| start-up after a 1 ms vdd ramp | at most 1000 ms | 15.7 | 6.5 | 2.5 | extracted |
| **project rows** | | | | | |
| output against vref, worst of 30 samples | at most 20 mV | 2.40 | 2.41 | 2.68 | extracted |
| supply rejection at 50 Hz, out less vref | at least 60 dB | 93.3 | 88.7 | 99.2 | extracted |
| THD of a 3 mV, 10 Hz input at the settled output level | at most 1 % | 0.085 | 0.062 | 0.36 | extracted |
| restore pulses from a 3 mV, 10 Hz input | 0 | 0 | 0 | 0 | extracted |
| recovery from a 300 mV electrode step | at most 1 s | 0.030 | 0.149 | 0.013 | extracted |
| output step as the restore opens | at most 10 mV | 0.26 | 0.025 | 0.76 | extracted |
| DC shift of gp from vcm and gn from fb, 30 samples | at most 20 mV | 0.19 | 0.60 | 0.58 | extracted |
| R_on x Cin of the closed switch, of the restore pulse | at most 20 % | 2.0 | 4.0 | 3.4 | schematic |
| restore block's supply current | at most 0.5 uA at tt | 0.057 | | | schematic |

The supply rejection row takes the differential gain over the gain from vdd to out less vref.
Against vss the channel rejects the supply by 46 dB, because vref follows half the supply
(-6.4 dB from vdd); a sampling stage that reads out against vref sees the first figure. The
output's noise over its whole band, 0.5 Hz to 1 MHz, is 8.28 uVrms referred to the input at tt
(noise bench of `make noise-plot`, extracted; 7.45 at slow_cold, 9.53 at fast_hot), 3.8 times
the in-band figure, so a sampling stage must band-limit to about 1 kHz or less before it samples
(doc/datasheet.md).

The OTA core alone is signed off in signoff/trfc_ota.toml (SIGNOFF PASS): DRC and LVS clean,
phase margin 84.85 / 85.03 / 84.90 deg on Magic's own netlist. doc/datasheet.md has every row,
doc/records.md the corner crossings, the skewed-process crossings sf and fs included (every row
that their benches feed met at all ten, the recovery at ff_cold_high once its deck was mended),
doc/design_review.rst the review table and doc/failures.md the design failures.
The Python model of use case 3 (model/channel.py) is built at each corner from block simulations
by the model bench, which holds its integrated noise to the transistors' within 15 %.

## Layout of the OTA core

![OTA core](doc/trfc_ota_layout.png)

layout/trfc_ota.py draws the core from the kit's SG13_dev PCells (`make layout`, a few seconds).
It measures 210.5 um by 214.5 um and is DRC and LVS clean in signoff/trfc_ota.toml.

- The input quad is one common-centroid array in an NWell on t: four rows, the outer pair
  (M1b, M2b) in the top and bottom rows and the inner pair (M1a, M2a) in the middle two, each
  device in four segments of 35 fingers placed ABBA and BAAB, with shorted dummies at every row end.
- The recycling mirrors are 4 by 4 arrays of 4-finger segments, M3b (M4b) in the centre 2 by 2
  of its M3a (M4a) units. M11, M12 and the other cascodes sit in one row below.
- MB and MBR share the quad's well above its top tap, MBR between the two halves of MB. The tail,
  the output mirror and M7, M8 form one row on vdd at the top.
- Substrate ties run between every pair of NMOS rows, well ties between the quad's rows and above
  the vdd row. Wires are Metal1 strips, Metal2 tracks along the rows and Metal3 columns across them.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). It runs the benches
in benches/ at every corner and mismatch sample, and holds each figure to the locked rows of the
specification (signoff/ascivo.limits.toml). Only a last line of SIGNOFF PASS is signed off. While
rows stand in signoff/pending, the run ends SIGNOFF OPEN.

## Set-up and commands

A fresh machine needs ngspice 45, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on
the path.

```
python3 -m pip install -r requirements.txt && make record   # the recorded tone at tt: gain and build/tone_tt.png
python3 -m pip install -r requirements.txt && make test     # unit tests, then signoff run on each configuration in signoff/
```

While designing, run one bench at one corner, for example
`signoff sim signoff/ascivo.toml ac --corner slow_cold --samples 0`. `make crossings` runs each block's
shortest benches at the ten crossings of the specification's ranges, the skewed processes sf and fs among them (outside CI, doc/records.md).
`make plots` draws the datasheet's gain and noise curves at the three corners, and `make ecg` runs
the 60 s synthetic ECG through the model (about 20 minutes on two cores, most of it the cmrr
row's mismatch samples). `make linearity` finds the linear input range (the largest 10 Hz input
with at most 1 % THD) at tt, slow_cold and fast_hot through sweeps/ascivo.toml, also outside CI.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block; coupling_caps.spice is generated by scripts/gen_coupling_caps.py |
| benches/ | plain ngspice decks, one a bench, and the shared fixture (electrodes, bias source, load) |
| signoff/ | the configuration, the locked limits and the pending list |
| crossings/, sweeps/ | configurations that CI does not run, recorded in doc/records.md |
| layout/ | the KLayout script that draws the OTA core, the one that renders its picture, the own count of two kit rules (check_rules.py) and the merge of the extracted fingers (merge_parallel.py) |
| model/ | the channel model (channel.py), its bench (bench.py), the synthetic ECG (ecg.py) and the noise integrator used by the noise bench |
| tests/ | unit tests of the project's own measurements; test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design failures, recorded runs, plots |
