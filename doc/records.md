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
