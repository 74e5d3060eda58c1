* SUPPLY, GROUND NEAR VREF
* SPICE ground sits vshift above vss, from the reference's simulated tracking of vdd, so that the
* TOhm input nodes sit near 0 V (fixture.spice, convergence).
.param vshift={0.449 + 0.74*(vdd - 1.2)}
vss vss 0 {-vshift}
vdd vdd vss {vdd}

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
let opok = (abs(v(xdut.gp) - vref) lt 0.05) and (abs(v(xdut.gn) - vref) lt 0.05) and (abs(v(out) - vref) lt 0.05)
echo "vref_v = $&vref_v"
echo "tail_v = $&tail_v"
if opok
  set op_good
end
reset
.endc
