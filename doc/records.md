# Recorded runs

Runs that gate no row. Each is a make target, and its results stand here, failures too.

## Recovery from a 300 mV electrode step

`make recovery`, schematic, tone fixture with e+ falling 300 mV in 10 ms at 1 s, 20 s simulated.

| corner | output floor after the step | output at 20 s | vref | result |
|---|---|---|---|---|
| tt | 9 mV | 12 mV | 449 mV | still clipped 19 s after the step |
| fast_hot | 10.5 mV | 418 mV | 540 mV | recovering, 122 mV below vref 19 s after the step |
| slow_cold | | | | ngspice stops with "timestep too small" at node inp 0.46 ms into the step |

The output stays more than 100 mV from vref for at least 19 s after an electrode is attached, at
both corners that simulate.
The pseudo-resistor's reverse device limits the discharge current to its off current, so the
large-signal recovery is far slower than the small-signal time constant 1/(2 pi f_hp) (0.37 s at
fast_hot, 240 s at slow_cold). The recovery time is open in signoff/pending.
