* SUPPLY, GROUND NEAR VREF
* SPICE ground sits vshift above vss, from the reference's simulated tracking of vdd, so that the
* TOhm input nodes sit near 0 V (fixture.spice, convergence).
.param vshift={0.449 + 0.74*(vdd - 1.2)}
.param ramp=0
vss vss 0 {-vshift}
vdd vdd vss dc {vdd} pwl(0 {vdd*(1 - ramp)} 1m {vdd})

* OPERATING-POINT CHECK
* Runs before the deck's own control block. A deck prints its row figure only when op_good is
* set. The OTA may be an extracted netlist with renumbered devices, so the check reads nodes and
* the pseudo-resistors beside the input nodes, never a device inside the OTA. After each analysis
* a deck calls moved() on the offsets kept here, which catches an analysis whose own operating
* point differs from the checked one.
.control
define moved(p, n) abs(@n.xdut.xprp.xma.nsg13_hv_pmos[vds] - @n.xdut.xprp.xmb.nsg13_hv_pmos[vds] - p) + abs(@n.xdut.xprn.xma.nsg13_hv_pmos[vds] - @n.xdut.xprn.xmb.nsg13_hv_pmos[vds] - n) gt 1e-3

op
let vref = v(xdut.vref)
let vref_v = vref - v(vss)
let tail_v = v(xdut.xota.t) - v(vss)
let supply = v(vdd) - v(vss)
let released = (v(xdut.xrestore.switch_gate) - v(vss) gt 0.9 * supply) and (v(xdut.xrestore.bridge) - v(vss) lt 0.1 * supply)
let opok = (abs(v(xdut.gp) - vref) lt 0.05) and (abs(v(xdut.gn) - vref) lt 0.05) and (abs(v(out) - vref) lt 0.05) and released
let gp_offset = v(xdut.gp) - vref
let gn_offset = v(xdut.gn) - v(out)
set gp_offset_op = $&gp_offset
set gn_offset_op = $&gn_offset
echo "vref_v = $&vref_v"
echo "tail_v = $&tail_v"
set vdd_v = $&supply
if opok
  set op_good
end
reset
.endc
