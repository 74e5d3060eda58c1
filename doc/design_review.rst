Design review
=============

The plan was reviewed before design work by reading it against the specification, working each
case through headroom, range, stability and start-up at its worst corner. The plan was fixed where a
case failed. Design work then found three more faults in the plan, and a second review added one
case. Each finding has a bench or test in the project and its latest figure below. Figures come
from ``signoff run signoff/ascivo.toml`` on the schematic unless the row says otherwise.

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
     - 0.0064 fA at worst (slow_cold), limit 10 fA; gate current 0 at every corner
   * - G2
     - MB on a global bias: x moves about 0.004 per mV of common mode and the output branches
       switch off 8 mV below vref
     - high
     - MB's gate from MBR, a diode riding on the tail node t, so x is a current-density ratio
     - ota bench: x and output-branch current at vref and vref +- 50 mV, row fvs_branch with 30
       mismatch samples a corner
     - x 0.295 to 0.306 over corners and common mode; branch current 285 nA at worst (limit 220)
   * - G3
     - The high-pass corner lies far below a 10 mHz sweep start at tt and slow_cold
     - medium
     - ac sweep from 10 uHz; a corner outside the sweep prints no number
     - ac bench at every corner
     - 0.011 Hz (tt), 0.00066 Hz (slow_cold), 0.43 Hz (fast_hot)
   * - G4
     - A failed operating point silently becomes a transient one, and TOhm nodes keep their guess
     - high
     - every deck checks gp, gn and out against vref and x against 0.27 to 0.33, resets before each
       analysis, compares the analysis's tail current with the checked point, and prints no figure
       when a check fails
     - the check in every channel deck
     - every run passes the check, mismatch samples included
   * - G5
     - A divider with a diode replica and k = 1/3 puts vref at 0.22 V at slow_cold and clips the
       output
     - high
     - k = 1/2 with the replica at the bottom of the divider
     - every deck prints vref; tone prints the tail and folding-node voltages and the output range
     - vref 0.363 / 0.449 / 0.540 V; output swing 0.265 to 0.461 V at slow_cold
   * - G6
     - Input capacitance of the pair against Cin sets the noise gain
     - medium
     - thick-oxide pair (less gate capacitance); Cin 30 pF after the pseudo-resistor change (D2)
     - noise bench prints the pair's gate capacitance at each corner
     - 4.2 pF a side at tt, noise gain about 1.15
   * - G7
     - Recycling-mirror flicker had no budget
     - medium
     - weak-inversion thick-oxide NMOS mirrors of 1600 um2 (M3b) and 4800 um2 (M3a) a side
     - noise row at every corner
     - 2.19 / 2.08 / 2.76 uVrms (tt / slow_cold / fast_hot)
   * - D1
     - Thin-oxide NMOS recycling mirrors: Vgs 0.06 V at fast_hot lies below the folding node, and in
       moderate inversion the mirrors sit in triode; open-loop gain 56 to 59 dB
     - high
     - mirrors in sg13_hv_nmos, Vgs 0.44 to 0.61 V
     - ac and tone benches (gain rows)
     - midband gain 39.74 dB at worst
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
     - 30 of 30 samples converge, worst CMRR 76.5 dB
   * - S1
     - At slow_cold the pseudo-resistor time constant is hundreds of seconds, so after power-up or
       a 300 mV electrode step the output clips for minutes, and no row sees it
     - high
     - none built yet; a corner-tracking pseudo-resistor or a fast-settling path at power-up and
       overload, with a bench that gates the recovery time at every corner
     - ac bench (small-signal time constant 1/(2 pi f_hp)); make recovery, a 300 mV step, recorded
       in doc/records.md and gating nothing yet
     - 240 s and 0.37 s small-signal at slow_cold and fast_hot; 19 s after the step the output is
       still clipped at tt and 122 mV low at fast_hot; slow_cold does not simulate (pending)
