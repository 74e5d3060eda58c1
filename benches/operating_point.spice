* SUPPLY, GROUND NEAR VREF
* SPICE ground sits vshift above vss, from the reference's simulated tracking of vdd, so that the
* TOhm input nodes sit near 0 V (fixture.spice, convergence).
.param vshift={0.449 + 0.74*(vdd - 1.2)}
.param ramp=0
vss vss 0 {-vshift}
* With ramp=1 vdd rises from zero in 1 ms (benches/startup.sp). The breakpoints every 50 us keep
* the step short while the bias network and the OTA wake up; with one segment the ramp stopped
* with "timestep too small" at slow_cold.
vdd vdd vss dc {vdd} pwl(0u {vdd*(1 - ramp*1.00)} 50u {vdd*(1 - ramp*0.95)} 100u {vdd*(1 - ramp*0.90)} 150u {vdd*(1 - ramp*0.85)} 200u {vdd*(1 - ramp*0.80)} 250u {vdd*(1 - ramp*0.75)} 300u {vdd*(1 - ramp*0.70)} 350u {vdd*(1 - ramp*0.65)} 400u {vdd*(1 - ramp*0.60)} 450u {vdd*(1 - ramp*0.55)} 500u {vdd*(1 - ramp*0.50)} 550u {vdd*(1 - ramp*0.45)} 600u {vdd*(1 - ramp*0.40)} 650u {vdd*(1 - ramp*0.35)} 700u {vdd*(1 - ramp*0.30)} 750u {vdd*(1 - ramp*0.25)} 800u {vdd*(1 - ramp*0.20)} 850u {vdd*(1 - ramp*0.15)} 900u {vdd*(1 - ramp*0.10)} 950u {vdd*(1 - ramp*0.05)} 1m {vdd})

* OPERATING-POINT CHECK
* Runs before the deck's own control block. A deck prints its row figure only when op_good is
* set. The OTA may be an extracted netlist with renumbered devices, so the check reads nodes and
* the pseudo-resistors beside the input nodes, never a device inside the OTA.
* After each analysis a deck calls off_window(0.05), which holds the analysis's own operating point
* to the same window. The PSP model reports vds as a magnitude, so the voltage across a
* pseudo-resistor is bounded by the sum of its two devices' vds, not read as their difference.
.control
define off_window(limit) (abs(@n.xdut.xprp.xma.nsg13_hv_pmos[vds]) + abs(@n.xdut.xprp.xmb.nsg13_hv_pmos[vds]) gt limit) or (abs(@n.xdut.xprn.xma.nsg13_hv_pmos[vds]) + abs(@n.xdut.xprn.xmb.nsg13_hv_pmos[vds]) gt limit)

op
let vref = v(xdut.vref)
let vref_v = vref - v(vss)
let tail_v = v(xdut.xota.t) - v(vss)
let supply = v(vdd) - v(vss)
let released = (v(xdut.xrestore.switch_gate) - v(vss) gt 0.9 * supply) and (v(xdut.xrestore.bridge) - v(vss) lt 0.1 * supply)
let opok = (abs(v(xdut.gp) - vref) lt 0.05) and (abs(v(xdut.gn) - vref) lt 0.05) and (abs(v(out) - vref) lt 0.05) and released
echo "vref_v = $&vref_v"
echo "tail_v = $&tail_v"
set vdd_v = $&supply
if opok
  set op_good
end
reset
.endc
