* SUPPLY, GROUND NEAR VREF
* SPICE ground sits vshift above vss, from the reference's simulated tracking of vdd, so that the
* TOhm input nodes sit near 0 V (fixture.spice, convergence).
.param vshift={0.449 + 0.74*(vdd - 1.2)}
vss vss 0 {-vshift}
vdd vdd vss {vdd}

* OPERATING-POINT CHECK
* Runs before the deck's own control block. A deck prints its row figure only when op_good is
* set, and after each analysis it compares the tail current with tail_op.
.control
op
let vref = v(xdut.vref)
let vref_v = vref - v(vss)
let ix = @n.xdut.xota.xmb.nsg13_lv_pmos[ids] / (@n.xdut.xota.xm0.nsg13_lv_pmos[ids] - @n.xdut.xota.xmbr.nsg13_lv_pmos[ids])
let opok = (abs(v(xdut.gp) - vref) lt 0.05) and (abs(v(xdut.gn) - vref) lt 0.05) and (abs(v(out) - vref) lt 0.05) and (ix gt 0.27) and (ix lt 0.33)
let tail = @n.xdut.xota.xm0.nsg13_lv_pmos[ids]
set tail_op = $&tail
echo "vref_v = $&vref_v"
echo "x = $&ix"
if opok
  set op_good
end
reset
.endc
