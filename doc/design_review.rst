Design review
=============

The plan was reviewed before design work by reading it against the specification, working each
case through headroom, range, stability and start-up at its worst corner. The plan was fixed where a
case failed. Design work then found three more faults in the plan, and a second review added one
case (S1). The plan's second round (R1 to R3) reviewed the fast-restore block before it was
built. The third round (M1 to M4) reviewed the level-shifted feedback, vref as a port and the
modes before they were built, and a review of the first drawn core found H1. Each finding has a
bench or test in the project and its latest figure below. Figures come from ``signoff run
signoff/ascivo.toml`` of 2026-12-26 with the OTA on its extracted netlist (the drawn core's Magic
netlist with parallel fingers merged, ``make extracted``) and the other blocks on their
schematics, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - latest figure
   * - G1
     - A thin-oxide input pair draws 18 to 25 pA of gate current at tt (100 to 150 pA at fast_hot);
       against a TOhm pseudo-resistor that moves the high-pass corner to hundreds of Hz and adds
       tens of uVrms of shot noise
     - high
     - input pair in sg13_hv_pmos; pseudo-resistors in sg13_hv_pmos too, wells on the
       low-impedance end
     - ota bench, row input_leakage (gate plus pseudo-resistor junction current into a node at
       vref, every corner)
     - 0.0057 fA at worst (fast_hot), limit 10 fA, open restore switches included; gate current 0
       at every corner
   * - G2
     - MB on a global bias: x moves about 0.004 per mV of common mode and the output branches
       switch off 8 mV below vref
     - high
     - MB's gate from MBR, a diode riding on the tail node t, so x is a current-density ratio
     - ota bench: x and output-branch current at vref and vref +- 50 mV, row fvs_branch with 30
       mismatch samples a corner
     - x 0.294 to 0.308 over corners and common mode; branch current 344 nA at worst (slow_cold
       sample 30, limit 220)
   * - G3
     - The high-pass corner lies far below a 10 mHz sweep start at tt and slow_cold
     - medium
     - ac sweep from 10 uHz; a corner outside the sweep prints no number
     - ac bench at every corner
     - 0.0100 Hz (tt), 0.00058 Hz (slow_cold), 0.378 Hz (fast_hot)
   * - G4
     - A failed operating point silently becomes a transient one, and TOhm nodes keep their guess
     - high
     - every channel deck checks gp against vcm, gn against fb, out against vref and the restore
       released, starts Newton from the restore logic's released levels (nodesets), retries
       with other gmin step factors and then a 0.4 s transient fallback, resets before each
       analysis, holds the voltage across each pseudo-resistor to the same window after the
       analysis, and prints no figure when a check fails
     - the check in every channel deck (benches/operating_point.spice)
     - every run passes the check, 90 samples a row included; 5 of the 90 samples of cmrr and
       offset take the transient fallback (tt 8 and 20, slow_cold 30, fast_hot 5 and 12;
       doc/failures.md)
   * - G5
     - A divider with a diode replica and k = 1/3 puts vref at 0.22 V at slow_cold and clips the
       output
     - high
     - k = 1/2 with the replica at the bottom of the divider
     - every deck prints vref; tone prints the tail and folding-node voltages and the output range
     - vref now half the supply with the level shift (M1): 0.544 / 0.600 / 0.656 V (slow_cold /
       tt / fast_hot), the OTA's inputs at vcm 0.352 / 0.455 / 0.571 V; tone output 0.445 to
       0.644 V at slow_cold
   * - G6
     - Input capacitance of the pair against Cin sets the noise gain
     - medium
     - thick-oxide pair (less gate capacitance); Cin 30 pF after the pseudo-resistor change (D2)
     - ota bench prints the pair's gate capacitance at each corner
     - 3.79 / 3.67 / 3.96 pF a side (tt / slow_cold / fast_hot), noise gain about 1.13
   * - G7
     - Recycling-mirror flicker had no budget
     - medium
     - weak-inversion thick-oxide NMOS mirrors of 1600 um2 (M3b) and 4800 um2 (M3a) a side
     - noise row at every corner; the model bench's share of the in-band noise power by block
     - 2.17 / 2.06 / 2.74 uVrms (tt / slow_cold / fast_hot); recycling mirrors 44.8 / 44.2 / 34.7 %
       of the power (model)
   * - D1
     - Thin-oxide NMOS recycling mirrors: Vgs 0.06 V at fast_hot lies below the folding node, and in
       moderate inversion the mirrors sit in triode; open-loop gain 56 to 59 dB
     - high
     - mirrors in sg13_hv_nmos, Vgs 0.44 to 0.61 V
     - ac and tone benches (gain rows)
     - midband gain 39.88 dB at worst (fast_hot)
   * - D2
     - Thin-oxide pseudo-resistors reach only 0.1 TOhm at fast_hot (junction shunts at every inner
       node), a 7.7 Hz high-pass corner with Cf 200 fF
     - high
     - one back-to-back pair of sg13_hv_pmos; Cin 30 pF and Cf 300 fF
     - ac bench, row hp_corner
     - 0.378 Hz at fast_hot (limit 0.7)
   * - D3
     - Above about 1e15 Ohm at an input node, ngspice's Newton stalls on the roundoff of the
       thick-oxide gate resistors, so benches at slow_cold fail to find an operating point
     - medium
     - one pseudo-resistor pair; SPICE ground near vref in every deck; gmin 1e-15 S, which moves
       the nominal figures by less than 0.1 %
     - cmrr row with 30 samples at slow_cold
     - 30 of 30 samples give a figure (sample 30 through the transient fallback), worst CMRR
       74.80 dB
   * - S1
     - At slow_cold the pseudo-resistor time constant is hundreds of seconds, so after power-up or
       a 300 mV electrode step the output clips for minutes, and no row sees it
     - high
     - ip/fast_restore.spice: switches across both pseudo-resistors, closed by a power-on reset
       and by an overload detector on out
     - recovery bench, row recovery (at most 1 s) at every corner; locked row startup
     - recovery 0.030 / 0.149 / 0.013 s (tt / slow_cold / fast_hot); startup 15.7 / 6.5 / 2.5 ms
   * - R1
     - The power-on reset ends while vdd still rises and vref still follows it, so the output ends
       tens of mV off vref, too close for the overload detector
     - high
     - the reset holds for the timer's delay after vdd passes the supply detector's threshold,
       longer than the 1 ms ramp and vref's settling at every corner
     - startup bench (1 ms ramp, 300 mV electrode offset), locked row startup at every corner;
       reset_ms printed
     - release 117 / 307 / 36 ms after the ramp; settled 15.7 / 6.5 / 2.5 ms after the ramp
       (tt / slow_cold / fast_hot), limit 1000 ms
   * - R2
     - Transients that drive the input nodes hard stop in ngspice with "timestep too small" at inp
     - high
     - .options trtol=1 in benches/fixture.spice; decks with the block hold the step to 10 us;
       every row rerun
     - startup and recovery benches at every corner; doc/failures.md records how far each figure
       moved (none did)
     - every startup and recovery run completes at tt, slow_cold and fast_hot
   * - R3
     - Switches sized for on-resistance break the leakage and offset budgets
     - high
     - PMOS switches (8/0.4 um) with their wells on vcm, no n+ diffusion on gp or gn, S2 a T
       with its middle clamped to vcm while open; R_on measured at the worst bias (source at
       vcm) from the settled current against the restore pulse, the open switches' offset held
       to the row
     - rows restore_offset (30 samples a corner), input_leakage (switches included in the ota
       bench), switch_settle (R_on x Cin against the restore pulse), release_step
     - offset 0.19 / 0.60 / 0.58 mV (tt / slow_cold / fast_hot, limit 20); leakage 0.0057 fA at
       worst; R_on x Cin 2.0 / 4.0 / 3.4 % of the pulse (limit 20 %); release step 0.76 mV
       at worst (limit 10)
   * - M1
     - A level shift on out alone breaks every check that compares out with vref: out rests 0.09
       to 0.25 V above vref
     - high
     - vref is a port and the output's rest; gn's pseudo-resistor returns to fb = out - V_LS and
       gp's to vcm = vref - V_LS through a matched replica (ip/level_shift.spice); S1 joins gp to
       vcm, S2 gn to fb; a twin of the restore block's replica loads fb as the replica loads vcm
     - operating-point check in every channel deck (gp against vcm, gn against fb, out against
       vref); locked row startup; project rows out_offset (30 samples a corner) and psrr (out
       less vref against vdd)
     - output within 2.68 mV of vref over 90 samples (limit 20); startup 15.7 / 6.5 / 2.5 ms;
       supply rejection 93.3 / 88.7 / 99.2 dB against vref (limit 60), 46.3 dB against vss
   * - M2
     - A change of wide moves out and nothing restores it
     - high
     - Cf2's default plate on vref, where out rests; an edge of wide or diag starts a restore
       pulse (plan)
     - not built: the modes and their mode-change bench come with the mode pins, after this
       revision
     - none yet
   * - M3
     - Resting at mid-supply leaves no room for the pseudo-resistors' rectified rise; the OTA holds
       1 % THD at 3 mV only for an output level of 0.46 to 0.62 V at ff, 70 C, 1.08 V
     - high
     - vref at half the supply through ref_follower; each pseudo-resistor's wells at its own
       outer ends, the inner well on vcm, so the pair's I-V is odd and the rise stays a few mV
       (with both wells on fb it was 208 mV at slow_cold); the linear range judged at the
       settled level
     - project rows linear_3mv (benches/linear.py: THD at the level where the pseudo-resistor's
       mean current is zero, the rise printed) and false_restore_swing at every corner
     - THD 0.085 / 0.062 / 0.36 % (tt / slow_cold / fast_hot, limit 1), rise -2.6 / +4.7 / -0.9 mV; no restore
       pulse from a 3 mV input at any corner
   * - M4
     - Mode pins as deck parameters make no edge and sit mid-rail
     - medium
     - pins as PWL sources from vss at 0 or vdd, edges after the checked DC point (plan)
     - not built: comes with the mode pins
     - none yet
   * - H1
     - The overload restore does not start at fs, 1.08 V, 0 C: the onset kick reaches 31 mV and the
       timer falls only to 0.89 V
     - high
     - each kick leaks through thick-NMOS units mirrored from the same PMOS reference that drives
       the edge (ratio near 50 at every corner), a reset sink a kick node gated by request, and
       no DC path from out to the timer (ip/fast_restore.spice)
     - switch and recovery benches at the sf and fs crossings (make crossings, doc/records.md)
     - one restore pulse at each of the four sf and fs crossings, 86.0 to 168.8 ms (168.8 ms at
       fs, 1.08 V, 0 C); recovery there 0.020 to 0.050 s with one pulse for each step sign
       (schematic restore block, OTA extracted, make crossings of 2026-12-26)
