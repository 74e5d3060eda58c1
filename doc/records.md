# Recorded runs

Runs that gate no row. Each is a make target, and its results stand here, failures too.

## Corner crossings

`make crossings` on 2026-12-26 (crossings/ascivo.toml: signoff/ascivo.toml with ten more
corners; `signoff sim crossings/ascivo.toml ota ac loop tone noise cmrr switch offset recovery
--corner ... --samples 0 -j 4`), the channel with vref as a port and the level shifts, the OTA on
its extracted netlist and every other block on its schematic, nominal samples only. 43 minutes
on four cores (152 CPU-minutes). The crossings are the ones the specification's ranges allow: ss
at 1.08 V and 70 C, ff at 1.08 V and 70 C, ff at 1.32 V and 0 C, ss at 1.32 V and 0 C, the
passives against the transistors (res and cap wcs with ff at 1.32 V and 70 C, bcs with ss at
1.08 V and 0 C), and the skewed processes, where NMOS and PMOS part: sf and fs at 1.08 V and 0 C
with passives wcs (sf_cold_low, fs_cold_low) and at 1.32 V and 70 C with passives bcs
(sf_hot_high, fs_hot_high).

That run composed its decks before two bench changes of the same day, so the switch and noise
benches ran again at the ten crossings with the changed decks (R_on from S1's settled current,
noise to 1 MHz): `signoff sim crossings/ascivo.toml switch noise --corner ... --samples 0 -j 4
--out build/crossings_switch`. The columns R_on, R_on x Cin, pulse and wide noise come from that
rerun; its in-band noise figures equal the first run's. At ff_cold_high the recovery bench's
rising step stopped in the first run (doc/failures.md); its figures come from a rerun with the
mended deck, `signoff sim crossings/ascivo.toml recovery --corner ff_cold_high --samples 0`.

| crossing | tone gain (dB) | ac gain (dB) | noise (uVrms) | noise to 1 MHz (uVrms) | hp (Hz) | lp (kHz) | PM (deg) | CMRR (dB) | PSRR (dB) | leakage (fA) | branch min (nA) | x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 39.881 | 39.883 | 2.507 | 8.61 | 0.0609 | 20.2 | 85.84 | 90.53 | 87.95 | 0.0002 | 481.1 | 0.303 |
| ff_hot_low | 39.835 | 39.850 | 2.752 | 9.49 | 0.374 | 24.7 | 85.13 | 85.41 | 93.45 | 0.0006 | 516.8 | 0.307 |
| ff_cold_high | 39.919 | 39.919 | 1.969 | 8.24 | 0.0040 | 32.4 | 83.86 | 88.81 | 97.75 | 0.0048 | 414.7 | 0.295 |
| ss_cold_high | 39.931 | 39.932 | 2.046 | 7.47 | 0.00058 | 26.5 | 84.84 | 92.11 | 93.77 | 0.0017 | 406.9 | 0.295 |
| ff_passives_wcs | 39.882 | 39.894 | 2.565 | 8.56 | 0.310 | 20.8 | 85.67 | 86.19 | 98.37 | 0.0067 | 511.6 | 0.305 |
| ss_passives_bcs | 39.904 | 39.904 | 2.117 | 8.28 | 0.00070 | 31.5 | 84.17 | 92.04 | 87.63 | 0.0004 | 427.3 | 0.298 |
| sf_cold_low | 39.915 | 39.916 | 1.974 | 7.40 | 0.0020 | 26.6 | 84.91 | 91.53 | 91.62 | 0.0020 | 412.0 | 0.296 |
| fs_cold_low | 39.910 | 39.910 | 2.010 | 7.43 | 0.00081 | 26.2 | 85.05 | 91.39 | 90.27 | 0.0024 | 441.0 | 0.300 |
| sf_hot_high | 39.883 | 39.892 | 2.670 | 9.58 | 0.252 | 24.8 | 84.82 | 86.95 | 96.71 | 0.0014 | 469.1 | 0.301 |
| fs_hot_high | 39.886 | 39.890 | 2.570 | 9.55 | 0.113 | 24.6 | 84.92 | 87.03 | 95.13 | 0.0041 | 499.6 | 0.304 |

| crossing | vref (V) | vcm (V) | shift of gp, gn (mV) | out against vref (mV) | pulse (ms) | R_on (MOhm) | R_on x Cin / pulse (%) | recovery (s) | release step (mV) | pulses, falling / rising step |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.550 | 0.420 | 0.025 | 0.037 | 264.8 | 232.2 | 2.63 | 0.069 | 0.008 | 1 / 1 |
| ff_hot_low | 0.541 | 0.464 | 0.010 | 0.031 | 39.1 | 43.5 | 3.33 | 0.013 | 0.471 | 1 / 1 |
| ff_cold_high | 0.651 | 0.503 | 0.204 | 0.248 | 38.1 | 32.2 | 2.54 | 0.012 | 0.970 | 1 / 1 |
| ss_cold_high | 0.659 | 0.458 | 1.324 | 1.268 | 344.6 | 226.5 | 1.97 | 0.086 | 0.046 | 1 / 1 |
| ff_passives_wcs | 0.653 | 0.568 | 0.012 | 0.032 | 46.7 | 43.7 | 2.81 | 0.015 | 0.631 | 1 / 1 |
| ss_passives_bcs | 0.546 | 0.353 | 0.029 | 0.007 | 250.5 | 221.0 | 2.65 | 0.120 | 0.010 | 1 / 1 |
| sf_cold_low | 0.542 | 0.364 | 0.121 | 0.081 | 96.3 | 132.0 | 4.11 | 0.050 | 0.107 | 1 / 1 |
| fs_cold_low | 0.537 | 0.387 | 0.296 | 0.340 | 168.8 | 80.1 | 1.42 | 0.033 | 0.201 | 1 / 1 |
| sf_hot_high | 0.665 | 0.541 | 0.011 | 0.025 | 86.0 | 148.9 | 5.19 | 0.037 | 0.057 | 1 / 1 |
| fs_hot_high | 0.659 | 0.562 | 0.028 | 0.047 | 115.4 | 67.9 | 1.77 | 0.020 | 0.548 | 1 / 1 |

The overload restore starts at every crossing: the switch bench's forced overload gives one pulse
of 38 to 345 ms, and each 300 mV electrode step of either sign gives one restore, the output back
within 20 mV of vref after 0.12 s at worst (ss_passives_bcs). At fs, 1.08 V, 0 C, where the block
before the timer clear was redrawn gave no pulse at all (design review H1, doc/failures.md), the
pulse runs 168.8 ms and the output is back after 0.033 s. Every project and locked row that these
benches feed is met at every crossing: gain at least 39.835 dB (ff_hot_low, tone), noise at most
2.75 uVrms, high-pass corner at most 0.374 Hz, low-pass corner at least 20.2 kHz, phase margin at
least 83.9 deg, nominal CMRR at least 85.4 dB, supply rejection at least 87.6 dB, leakage at most
0.0067 fA, DC shift at most 1.32 mV, output offset at most 1.27 mV, R_on x Cin at most 5.2 % of
the pulse, release step at most 0.97 mV, and no restore pulse from the 1 mV tone. The noise
stretch row (3 uVrms, typical only) is not judged at the crossings. No block stopped working and
no row was missed once the recovery deck was mended, so no crossing is kept as a row.

## Channel model against the transistors

`signoff sim signoff/ascivo.toml noise model --corner tt,slow_cold,fast_hot --samples 0 -j 2`
(`make noise-plot`) on 2026-12-26, the channel with vref as a port and the level shifts. The model
bench (model/bench.py) simulates the blocks at the corner, builds model/channel.py from them and
runs a fresh .noise and .ac of the whole channel on transistors (OTA extracted, every other block
on its schematic). Model figures come from the model; the other column comes from the
transistors. The signoff run of the same day printed the same figures.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| input noise, transistors (uVrms) | 2.1709 | 2.0607 | 2.7424 |
| input noise, model (uVrms) | 2.0830 | 1.9853 | 2.6573 |
| noise_error_pct (row model_noise, at most 15) | 4.05 | 3.66 | 3.10 |
| gain at 10 Hz, transistors / model (dB) | 39.908 / 39.894 | 39.915 / 39.900 | 39.880 / 39.823 |
| high-pass corner, transistors / model (Hz) | 0.009986 / 0.010108 | 0.00057568 / 0.00058122 | 0.37792 / 0.38648 |
| low-pass corner, transistors / model (kHz) | 26.12 / 24.88 | 26.18 / 24.97 | 24.90 / 23.85 |
| share of the in-band noise power, model: input pairs / recycling mirrors / output mirror / pseudo-resistors (%) | 47.2 / 44.8 / 7.0 / 0.9 | 48.9 / 44.2 / 6.8 / 0.0 | 33.4 / 34.7 / 6.4 / 25.3 |

The same bench's noise runs, summed over the output's whole band (0.5 Hz to 1 MHz, output
density over 100, noise.wide_in_uvrms): 8.28, 7.45 and 9.53 uVrms at tt, slow_cold and fast_hot.

## Model fault

tests/faults/pseudo_res_short.patch draws both devices of the pseudo-resistor 1 um long instead
of 10 um. `signoff sim signoff/ascivo.toml model ac --corner tt,slow_cold,fast_hot -j 4` ran on a
copy of the project with the patch applied, on 2026-12-25, beside the clean run, on the channel
before the level shift (output resting at the inputs' level, vref at a third of the supply); it
has not been rerun on the centred channel, where the signoff run of 2026-12-26 again found the
patched copy failing spec:hp_corner (its faults check, 2 of 2 passed). Transistor figures come from the transistors (OTA extracted),
model figures from the model built by the model bench at the same corner.

| figure | clean tt | clean fast_hot | patched tt | patched fast_hot |
|---|---|---|---|---|
| high-pass corner, transistors (Hz) | 0.011396 | 0.43141 | 0.17944 | 6.0433 (row hp_corner, at most 0.7, missed) |
| high-pass corner, model (Hz) | 0.011369 | 0.43368 | 0.18048 | 6.0424 |
| gain at 10 Hz, transistors / model (dB) | 39.885 / 39.893 | 39.810 / 39.820 | 39.881 / 39.889 | 36.217 / 36.185 (row gain missed) |
| input noise, transistors / model (uVrms) | 2.1687 / 2.0808 | 2.7347 / 2.6495 | 2.2995 / 2.2193 | 7.691 / 7.545 |
| pseudo-resistors' share of the noise, model (%) | 0.9 | 25.0 | 12.6 | 56.9 |

At slow_cold the patched corner moves from 0.00066 to 0.0041 Hz and stays within the row. The
model follows the slip because it takes the pseudo-resistor's conductance from the block's own
simulation, so noise_error_pct stays within 1.9 to 3.6 % under the patch. signoff runs the
patch as the [[fault]] that must fail spec:hp_corner.

## Synthetic ECG

`make ecg` on 2026-12-26, on the channel with vref as a port and the level shifts: `signoff sim
signoff/ascivo.toml model cmrr --corner tt,slow_cold,fast_hot -j 2 --out build/ecg`, then
`python3 model/ecg.py build/ecg/spec`. The channel at each corner is the model that the model
bench of that run built from its block simulations (build/ecg/spec/model/CORNER/model.json). The
CMRR is the worst of the cmrr row's 30 mismatch samples at the same corner in that run
(transistors, OTA extracted, every other block on its schematic). Every figure below is a model
estimate from that run.

The input is 60 s of the dynamical ECG model of McSharry, Clifford, Tarassenko and Smith ("A
dynamical model for generating synthetic electrocardiogram signals", section II) at a fixed
60 beats a minute, with its P, Q, R, S and T events as published and respiratory baseline wander
(z0 of 0.15 mV at 0.25 Hz). It is scaled to an R wave of 1 mV above the TP level, differential at
the electrodes.

- The 300 mV electrode offset is present from before the record starts, as in the benches, so it
  is a DC term. The input capacitors block it, and the model clears the DC bin of the output.
- 50 Hz of 10 mV amplitude stands on the body in common mode. It reaches the output as the common
  mode times the differential gain at 50 Hz over the worst CMRR. The model treats that as a
  linear conversion, so the common mode must stay within the OTA's input range (the fvs_branch row
  holds over vref +- 50 mV).
- Transient noise is Gaussian, drawn with numpy's default_rng at seed 1 and shaped in the
  frequency domain to the model's input-referred density. The same draw serves every corner.
- The record is sampled at 1 kHz and filtered through the model's transfer in the frequency
  domain as one period of a periodic signal. It holds whole beats, breaths and mains cycles, so
  the circular result is the settled response and no padding is needed.
- The R-wave error compares the output's R waves with 100 times the input's, both measured from
  the TP level, on the ECG alone (no noise, wander or 50 Hz), so it holds the gain and band
  error only.

| figure (model estimate) | tt | slow_cold | fast_hot |
|---|---|---|---|
| output noise, 0.5 to 250 Hz, transient (uVrms) | 201.8 | 192.4 | 247.1 |
| the same referred to the input (uVrms) | 2.043 | 1.947 | 2.621 |
| input noise, the model's density integrated (uVrms) | 2.083 | 1.985 | 2.657 |
| residual 50 Hz at the output (uVrms) | 116.0 | 127.1 | 127.9 |
| worst CMRR used, cmrr row (dB) | 75.60 (sample 27) | 74.80 (sample 27) | 74.68 (sample 27) |
| R-wave amplitude error (%) | -1.136 | -1.14 | -1.485 |

The transient noise of this draw lies 1.4 to 1.9 % under the integral of the density it was
shaped to. The R-wave error lies near the model's gain deficit at 10 Hz, 1.21, 1.14 and 2.02 %
under 100; the rest, +0.08, +0.00 and +0.53 % by difference, is the band shape, the most at
fast_hot with its 0.39 Hz high-pass corner (model). A check with a flat gain in place of the
transfer ran on the channel before the level shift only and was not repeated. The residual 50 Hz
is 1.16 to 1.28 uVrms referred to the input. doc/ecg_model.png shows three beats of the output at
each corner, noise and 50 Hz included, beside 100 times the electrode signal.

![synthetic ECG at the three corners](ecg_model.png)

## Sign-off runs

.ci/run on a clean clone of commit e7ab69c on 2026-12-26, with an empty HOME and signoff/pending
empty (the channel with vref as a port and the level shifts): unit tests, then `signoff run` on
both configurations, which ended SIGNOFF PASS. 20.9 minutes on eight cores, 117 CPU-minutes
(the user time of `time`). The clone stood outside the project's folder, so there was no
../shared/lock beside it and the lock item was not applicable in that run.

- trfc_ota: DRC, LVS, pex, spec (4 of 4 items) and the layout fault passed. Phase margin on
  Magic's extracted netlist 84.85 / 85.03 / 84.90 deg (tt / slow_cold / fast_hot).
- ascivo: spec (23 of 23 items) and both faults passed; spec took 1124 s. Worst figures, OTA
  extracted and every other block on its schematic (the switch rows on the restore block alone):
  recorded gain 39.87 dB, gain 39.88 dB, noise 2.74 uVrms (2.17 at tt), high-pass corner
  0.378 Hz, low-pass corner 24.9 kHz, phase margin 84.86 deg, CMRR 74.7 dB over 30 samples,
  supply 8.22 uA, startup 15.7 ms, model against transistors 4.05 %, output-branch current
  344 nA, leakage 0.0057 fA, restore offset 0.60 mV, output offset 2.68 mV, supply rejection
  88.7 dB, THD of the 3 mV input 0.36 % at the settled level (fast_hot), switch settling 4.0 %,
  restore supply 0.057 uA, recovery 0.149 s, release step 0.76 mV, no false restore from the
  1 mV tone or the 3 mV input. signoff notes that 5 of the 90 cmrr and offset samples took an
  operating point from ngspice's transient fallback (doc/failures.md).

The first run of the day, on commit bd83fbb (before the linear, switch, noise and recovery
bench changes of that day), failed spec: linear_3mv had no value at slow_cold, where the
pseudo-resistor scan stopped with "timestep too small" (doc/failures.md); every other row was
met. 19.6 minutes, 102 CPU-minutes.

## Release runs

`signoff run signoff/trfc_ota.toml --release` and `signoff run signoff/ascivo.toml --release`
ran on 2026-12-25 on commit 9249199, the channel before the level shift, with signoff/pending
empty. Both ended SIGNOFF PASS.

- trfc_ota: lock, DRC, LVS, pex, spec (4 of 4 items) and the layout fault passed in 66 s on
  three cores. Phase margin on Magic's extracted netlist 84.92 deg at worst.
- ascivo: lock, spec (20 of 20 items) and both faults (Cf of two units fails spec:gain, the
  short pseudo-resistor fails spec:hp_corner) passed; spec took 1664 s on five cores. Worst
  figures, OTA extracted and every other block on its schematic: recorded gain 39.70 dB, gain
  39.81 dB, noise 2.73 uVrms (2.17 at tt), high-pass corner 0.43 Hz, low-pass corner 25.5 kHz,
  phase margin 84.92 deg, CMRR 77.5 dB over 30 samples, supply 8.27 uA, startup 14.7 ms, model
  against transistors 4.05 %, output-branch current 347 nA, leakage 0.0084 fA, restore offset
  0.74 mV, switch settling 3.2 %, restore supply 0.057 uA, recovery 0.127 s, release step
  0.53 mV, no false restore. signoff notes that cmrr, offset and switch runs at fast_hot took an
  operating point from ngspice's transient fallback (doc/failures.md).

## Linear input range (the channel before the level shift)

These runs are of the channel before the level shift, with the output resting at the inputs'
level, vref at a third of the supply; they are the figures that forced the level shift. `make
linearity` has not been rerun on the centred channel, whose row linear_3mv is in the signoff run.

benches/linearity.sp drives 10 Hz differential tones of 1.0 to 5.8 mV peak through the electrode
model into the channel (transistors, OTA extracted), 2 s a run from the checked DC point, and
benches/thd.py takes harmonics 2 to 10 over the last two periods after removing the drift of the
period means. The range is the largest amplitude of the list below which every THD is at most
1 %. Runs of 2026-12-25 and 26:

- tt and slow_cold: `make linearity` (signoff sim sweeps/ascivo.toml linearity, two cores), one
  run a corner, 70 minutes each.
- fast_hot: first as four signoff sims of the same corner, each with a quarter of the amplitude
  list, and benches/thd.py on the fourteen joined files; then `make linearity` completed there as
  one run and printed the same fourteen THD figures and the same range.

| amplitude (mV) | 1.0 | 1.9 | 2.1 | 2.3 | 2.5 | 2.75 | 3.0 | 3.3 | 3.6 | 4.0 | 4.4 | 4.8 | 5.3 | 5.8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| THD at tt (%) | 0.11 | 0.21 | 0.23 | 0.25 | 0.27 | 0.29 | 0.32 | 0.35 | 0.38 | 0.40 | 0.65 | 3.28 | 8.76 | 7.23 |
| THD at slow_cold (%) | 0.03 | 0.48 | 0.82 | 1.30 | 1.90 | 2.83 | 3.91 | 5.34 | 6.82 | 8.76 | 5.48 | 7.38 | 87.3 | 91.7 |
| THD at fast_hot (%) | 0.63 | 0.64 | 0.63 | 0.61 | 0.59 | 0.57 | 0.55 | 0.52 | 0.63 | 2.31 | 5.62 | 9.40 | 14.0 | 27.4 |

| corner | linear range (mV peak) | first amplitude over 1 % | restore pulses |
|---|---|---|---|
| tt | 4.4 | 4.8 mV (3.28 %) | from 4.8 mV on |
| slow_cold | 2.1 | 2.3 mV (1.30 %) | from 4.4 mV on |
| fast_hot | 3.6 | 4.0 mV (2.31 %) | at 5.8 mV |

At slow_cold vref is 0.36 V, so the trough of a 2.1 mV input (0.15 V) reaches the folding node's
level (0.14 V), where M6 leaves saturation; the 85 mV overload threshold starts a restore only
from 4.4 mV on. At fast_hot the pseudo-resistors carry part of the signal (high-pass corner
0.43 Hz), rectify it and raise the output's level (0.54 V at rest, 0.81 V with 4.0 mV in), which
holds THD near 0.6 % from 1 mV on and ends the range where the crest nears vdd (1.18 V at 4.0 mV).
Every figure comes from the transistors with the OTA extracted.

The runs last 2 s from the DC point. That settles fast_hot (high-pass time constant 0.37 s) but
not tt (about 14 s) or slow_cold (about 240 s): at tt the output's level had risen 0.18 V at
4.4 mV by the end of the run and THD was still creeping up. The settled range at tt and
slow_cold would take runs of minutes and was not simulated, so those two figures hold for the
first 2 s of a tone.
