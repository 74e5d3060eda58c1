* ELECTRODE, 10 KOHM AND 47 NF A SIDE
.subckt electrode skin pin
r1 skin pin 10k
c1 skin pin 47n
.ends

* BIAS CURRENT, 1 UA DRAWN OUT OF IBIAS
.subckt bias_source ibias vss
i1 ibias vss 1u
r1 ibias vss 100meg
c1 ibias vss 1p
.ends

* SAMPLING LOAD, 5 PF
.subckt sampling_load out vss
x1 out vss cap_cmim w=57.7u l=57.7u
.ends

* ELECTRODE WITH A NOISELESS RESISTOR
.subckt electrode_quiet skin pin
r1 skin pin 10k noisy=0
c1 skin pin 47n
.ends

* CONVERGENCE
* The input nodes hang on TOhm pseudo-resistors and thick-oxide gates with 15 Ohm gate
* resistors. Roundoff in those resistors' currents scales with the node voltage, so the decks
* put SPICE ground at vref's level, and each analysis runs after a reset so that it starts
* from scratch and lands on the operating point that the deck checked. With the default gmin of
* 1e-12 S, Newton stalls at slow_cold once a pseudo-resistor passes 1e15 Ohm; at 1e-15 S it
* converges, and the nominal figures move by less than 0.1 %.
* The fast-restore block's nodes run on pA to nA, and whether gmin stepping reaches the operating
* point of a mismatch sample turns on the step factor: the default factor of 10 lost the input
* nodes at the nominal corners, and a factor of 3 alone lost 8 of 90 cmrr samples. The
* operating-point check (operating_point.spice) tries the factors 3, 2, 10 and 5 in turn
* through gminstep, then a long transient fallback, and keeps the first point that passes.
.param gminstep=3
.options vntol=1e-3 gmin=1e-15 gminfactor={gminstep}

* Transients that drive the input nodes hard (a vdd ramp from zero, an electrode step, a switch
* closing) stop with "timestep too small" at inp under the default truncation tolerance of 7.
* trtol=1 lets them finish.
.options trtol=1
