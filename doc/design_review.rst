Design review
=============

The plan was reviewed before design work by reading it against the specification, working each
case through headroom, range, stability and start-up at its worst corner. The plan was fixed where a
case failed. Design work then found three more faults in the plan, and a second review added one
case (S1). The plan's second round (R1 to R3) reviewed the fast-restore block before it was
built. Each finding has a bench or test in the project and its latest figure below. Figures come
from ``signoff run signoff/ascivo.toml`` with the OTA on its extracted netlist (the drawn core's
Magic netlist with parallel fingers merged, ``make extracted``) and the other blocks on their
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
     - 0.0084 fA at worst (tt), limit 10 fA, open restore switches included; gate current 0 at
       every corner
   * - G2
     - MB on a global bias: x moves about 0.004 per mV of common mode and the output branches
       switch off 8 mV below vref
     - high
     - MB's gate from MBR, a diode riding on the tail node t, so x is a current-density ratio
     - ota bench: x and output-branch current at vref and vref +- 50 mV, row fvs_branch with 30
       mismatch samples a corner
     - x 0.295 to 0.306 over corners and common mode; branch current 347 nA at worst (slow_cold
       sample 24, limit 220)
   * - G3
     - The high-pass corner lies far below a 10 mHz sweep start at tt and slow_cold
     - medium
     - ac sweep from 10 uHz; a corner outside the sweep prints no number
     - ac bench at every corner
     - 0.011 Hz (tt), 0.00066 Hz (slow_cold), 0.43 Hz (fast_hot)
   * - G4
     - A failed operating point silently becomes a transient one, and TOhm nodes keep their guess
     - high
     - every channel deck checks gp, gn and out against vref and the restore released, retries
       with other gmin step factors and then a 0.4 s transient fallback, resets before each
       analysis, holds the voltage across each pseudo-resistor to the same window after the
       analysis, and prints no figure when a check fails
     - the check in every channel deck (benches/operating_point.spice)
     - every run passes the check, 90 samples a row included; five fast_hot samples of cmrr and
       offset take the transient fallback (doc/failures.md)
   * - G5
     - A divider with a diode replica and k = 1/3 puts vref at 0.22 V at slow_cold and clips the
       output
     - high
     - k = 1/2 with the replica at the bottom of the divider
     - every deck prints vref; tone prints the tail and folding-node voltages and the output range
     - vref 0.363 / 0.449 / 0.540 V; output swing 0.264 to 0.462 V at slow_cold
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
     - 2.17 / 2.06 / 2.73 uVrms (tt / slow_cold / fast_hot); recycling mirrors 44.8 / 44.2 / 35.0 %
       of the power (model)
   * - D1
     - Thin-oxide NMOS recycling mirrors: Vgs 0.06 V at fast_hot lies below the folding node, and in
       moderate inversion the mirrors sit in triode; open-loop gain 56 to 59 dB
     - high
     - mirrors in sg13_hv_nmos, Vgs 0.44 to 0.61 V
     - ac and tone benches (gain rows)
     - midband gain 39.81 dB at worst (fast_hot)
   * - D2
     - Thin-oxide pseudo-resistors reach only 0.1 TOhm at fast_hot (junction shunts at every inner
       node), a 7.7 Hz high-pass corner with Cf 200 fF
     - high
     - one back-to-back pair of sg13_hv_pmos; Cin 30 pF and Cf 300 fF
     - ac bench, row hp_corner
     - 0.43 Hz at fast_hot (limit 0.7)
   * - D3
     - Above about 1e15 Ohm at an input node, ngspice's Newton stalls on the roundoff of the
       thick-oxide gate resistors, so benches at slow_cold fail to find an operating point
     - medium
     - one pseudo-resistor pair; SPICE ground near vref in every deck; gmin 1e-15 S, which moves
       the nominal figures by less than 0.1 %
     - cmrr row with 30 samples at slow_cold
     - 30 of 30 samples converge, worst CMRR 77.52 dB
   * - S1
     - At slow_cold the pseudo-resistor time constant is hundreds of seconds, so after power-up or
       a 300 mV electrode step the output clips for minutes, and no row sees it
     - high
     - ip/fast_restore.spice: switches across both pseudo-resistors, closed by a power-on reset
       and by an overload detector on out
     - recovery bench, row recovery (at most 1 s) at every corner; locked row startup
     - recovery 0.030 / 0.127 / 0.012 s (tt / slow_cold / fast_hot); startup 14.7 / 6.3 / 2.4 ms
   * - R1
     - The power-on reset ends while vdd still rises and vref still follows it, so the output ends
       tens of mV off vref, too close for the overload detector
     - high
     - the reset holds for the timer's delay after vdd passes the supply detector's threshold,
       longer than the 1 ms ramp and vref's settling at every corner
     - startup bench (1 ms ramp, 300 mV electrode offset), locked row startup at every corner;
       reset_ms printed
     - release 137 / 310 / 43 ms after the ramp; settled 14.7 / 6.3 / 2.4 ms after the ramp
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
     - PMOS switches (8/0.4 um) with their wells on vref, no n+ diffusion on gp or gn, S2 a T
       with its middle clamped to vref while open; R_on measured at the worst bias (source at
       vref) against the restore pulse, the open switches' offset held to the row
     - rows restore_offset (30 samples a corner), input_leakage (switches included in the ota
       bench), switch_settle (R_on x Cin against the restore pulse), release_step
     - offset 0.24 / 0.71 / 0.74 mV (limit 20); leakage 0.0084 fA at worst; R_on x Cin 2.5 /
       4.6 / 1.2 ms, 1.9 / 1.5 / 3.2 % of the pulse (limit 20 %); release step 0.53 mV at worst
       (limit 10)
