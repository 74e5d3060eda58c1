# Recorded runs

Runs that gate no row. Each is a make target, and its results stand here, failures too.

## Corner crossings

`make crossings` (crossings/ascivo.toml: signoff/ascivo.toml with six more corners), the OTA on
its extracted netlist and every other block on its schematic, nominal samples only. The
crossings are the ones the specification's ranges allow: ss at 1.08 V and 70 C, ff at 1.08 V
and 70 C, ff at 1.32 V and 0 C, ss at 1.32 V and 0 C, and the passives against the transistors
(res and cap wcs with ff at 1.32 V and 70 C, bcs with ss at 1.08 V and 0 C). Each block's shortest
benches ran: ota (OTA, bias, reference, pseudo-resistors), ac, loop, tone, noise and cmrr
(channel, coupling capacitors), switch and offset (fast restore). 3.4 minutes on eight cores.

| crossing | tone gain (dB) | ac gain (dB) | noise (uVrms) | hp (Hz) | lp (kHz) | PM (deg) | CMRR (dB) | leakage (fA) | branch min (nA) | x | shift (mV) | R_on x Cin / pulse (%) | pulse (ms) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 39.774 | 39.835 | 2.495 | 0.0767 | 20.6 | 85.90 | 85.95 | 0.0020 | 457.7 | 0.301 | 0.044 | 1.96 | 268 |
| ff_hot_low | 39.666 | 39.779 | 2.740 | 0.430 | 25.3 | 85.15 | 83.05 | 0.0009 | 490.4 | 0.304 | 0.014 | 4.14 | 30 |
| ff_cold_high | 39.893 | 39.901 | 1.971 | 0.0045 | 32.7 | 83.92 | 87.05 | 0.0027 | 418.8 | 0.296 | 0.141 | 4.37 | 20 |
| ss_cold_high | 39.909 | 39.912 | 2.050 | 0.00067 | 26.8 | 84.94 | 89.54 | 0.0188 | 417.8 | 0.296 | 0.396 | 1.46 | 349 |
| ff_passives_wcs | 39.728 | 39.836 | 2.557 | 0.354 | 21.2 | 85.69 | 84.64 | 0.0090 | 491.8 | 0.303 | 0.015 | 2.57 | 47 |
| ss_passives_bcs | 39.876 | 39.878 | 2.121 | 0.00081 | 31.8 | 84.29 | 87.30 | 0.0013 | 435.3 | 0.299 | 0.085 | 1.49 | 253 |

Every project and locked row that these benches feed is met at every crossing: gain at least
39.666 dB (ff_hot_low, tone), noise at most 2.74 uVrms, high-pass corner at most 0.430 Hz, low-pass
corner at least 20.6 kHz, phase margin at least 83.9 deg, nominal CMRR at least 83.0 dB, leakage at
most 0.019 fA (ss_cold_high, the only crossing with gate current, 0.0069 fA), DC shift at most
0.40 mV, R_on x Cin at most 4.4 % of the pulse, and no restore pulse from the 1 mV tone. The
noise stretch row (3 uVrms, typical only) is not judged at the crossings. The shortest restore
pulse, 20 ms at ff_cold_high, is 23 times the closed switch's R_on x Cin there. No block stopped
working and no row was missed, so no crossing is kept as a row.

## Fast restore at the skewed-process crossings

crossings/ascivo.toml also holds sf_cold_low and fs_cold_low (sf or fs, 1.08 V, 0 C, passives
wcs) and sf_hot_high and fs_hot_high (sf or fs, 1.32 V, 70 C, passives bcs), where NMOS and PMOS
part. `make crossings` does not run them yet. Switch bench, one run a corner,
`signoff sim CONFIG switch --corner CORNER --samples 0` with crossings/ascivo.toml for the four
crossings and signoff/ascivo.toml for the three corners, block schematic, 2026-12-26:

| corner | pulse (ms) | R_on (MOhm) | R_on x Cin / pulse (%) | block supply (uA) |
|---|---|---|---|---|
| tt | 132.4 | 78.5 | 1.78 | 0.0574 |
| slow_cold | 306.1 | 159.1 | 1.56 | 0.0476 |
| fast_hot | 38.3 | 41.9 | 3.29 | 0.0673 |
| sf_cold_low | 96.4 | 100.8 | 3.14 | 0.0550 |
| fs_cold_low | 168.8 | 100.8 | 1.79 | 0.0608 |
| sf_hot_high | 86.2 | 107.8 | 3.75 | 0.0541 |
| fs_hot_high | 115.6 | 62.6 | 1.62 | 0.0608 |

Before the timer clear was redrawn, fs_cold_low gave no pulse (doc/failures.md). Recovery at
fs_cold_low (`signoff sim crossings/ascivo.toml recovery --corner fs_cold_low --samples 0`, OTA
extracted): one restore of 168 ms for each step sign, output back within 20 mV of vref after
0.031 s, release step 0.33 mV.

## Channel model against the transistors

`signoff sim signoff/ascivo.toml model ac --corner tt,slow_cold,fast_hot -j 4` on 2026-12-25.
The model bench (model/bench.py) simulates the blocks at the corner, builds model/channel.py
from them and runs a fresh .noise and .ac of the whole channel on transistors (OTA extracted,
every other block on its schematic). Model figures come from the model; the other column comes
from the transistors.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| input noise, transistors (uVrms) | 2.1687 | 2.0639 | 2.7347 |
| input noise, model (uVrms) | 2.0808 | 1.9887 | 2.6495 |
| noise_error_pct (row model_noise, at most 15) | 4.05 | 3.64 | 3.11 |
| gain at 10 Hz, transistors / model (dB) | 39.885 / 39.893 | 39.892 / 39.900 | 39.810 / 39.820 |
| high-pass corner, transistors / model (Hz) | 0.011396 / 0.011369 | 0.00066275 / 0.0006555 | 0.43141 / 0.43368 |
| low-pass corner, transistors / model (kHz) | 26.40 / 24.88 | 26.42 / 24.94 | 25.48 / 23.85 |
| share of the in-band noise power, model: input pairs / recycling mirrors / output mirror / pseudo-resistors (%) | 47.3 / 44.8 / 6.9 / 0.9 | 48.8 / 44.2 / 6.9 / 0.0 | 33.7 / 35.0 / 6.1 / 25.0 |

## Model fault

tests/faults/pseudo_res_short.patch draws both devices of the pseudo-resistor 1 um long instead
of 10 um. The same command as above ran on a copy of the project with the patch applied, on
2026-12-25, beside the clean run. Transistor figures come from the transistors (OTA extracted),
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

`make ecg` on 2026-12-25: `signoff sim signoff/ascivo.toml model cmrr --corner
tt,slow_cold,fast_hot -j 2 --out build/ecg`, then `python3 model/ecg.py build/ecg/spec`. The
channel at each corner is the model that the model bench of that run built from its block
simulations (build/ecg/spec/model/CORNER/model.json). The CMRR is the worst of the cmrr row's 30
mismatch samples at the same corner in that run (transistors, OTA extracted, every other block on
its schematic). Every figure below is a model estimate from that run. 22 minutes on two cores.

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
| output noise, 0.5 to 250 Hz, transient (uVrms) | 201.6 | 192.8 | 244.4 |
| the same referred to the input (uVrms) | 2.041 | 1.950 | 2.614 |
| input noise, the model's density integrated (uVrms) | 2.081 | 1.989 | 2.650 |
| residual 50 Hz at the output (uVrms) | 77.11 | 92.96 | 87.56 |
| worst CMRR used, cmrr row (dB) | 79.14 (sample 22) | 77.52 (sample 17) | 77.97 (sample 22) |
| R-wave amplitude error (%) | -1.13 | -1.14 | -1.81 |

The transient noise of this draw lies 1.4 to 2.0 % under the integral of the density it was
shaped to. The R-wave error follows the model's gain at 10 Hz, which is 1.22, 1.15 and 2.05 %
under 100. A check outside the target, with a flat gain of that size in place of the transfer,
gives those errors on the same record, so the band shape moves the R wave by only +0.09, +0.01
and +0.25 % (the most at fast_hot, with its 0.43 Hz high-pass corner). The residual 50 Hz is 0.78 to 0.94 uVrms referred
to the input. doc/ecg_model.png shows three beats of the output at each corner, noise and 50 Hz
included, beside 100 times the electrode signal.

![synthetic ECG at the three corners](ecg_model.png)

## Release runs

`signoff run signoff/trfc_ota.toml --release` and `signoff run signoff/ascivo.toml --release`
ran on 2026-12-25 on commit 9249199, with signoff/pending empty. Both ended SIGNOFF PASS.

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

## Linear input range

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
