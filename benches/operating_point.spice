* SUPPLY, GROUND NEAR VCM
* SPICE ground sits vshift above vss, at vcm as simulated at the three corners (0.353, 0.458 and
* 0.579 V), so that the TOhm input nodes sit near 0 V (fixture.spice, convergence).
.param vshift={0.46 + 0.94*(vdd - 1.2)}
.param ramp=0
vss vss 0 {-vshift}
* RELEASED RESTORE AS THE FIRST GUESS
* The restore block's logic nodes sit at a rail in the released state. Gmin stepping from mid-
* supply reached that state at some corners and lost it at others, with no pattern, and every
* miss costs the 0.4 s transient fallback below; a first guess at the rails lets Newton start
* there. The operating-point check still holds the point it lands on.
.nodeset v(xdut.xrestore.timer)={vdd - vshift} v(xdut.xrestore.delay_1)={vdd - vshift} v(xdut.xrestore.clamp)={vdd - vshift} v(xdut.xrestore.switch_gate)={vdd - vshift} v(xdut.xrestore.bridge_bar)={vdd - vshift} v(xdut.xrestore.overload_none)={vdd - vshift} v(xdut.xrestore.release_edge)={vdd - vshift}
.nodeset v(xdut.xrestore.request)={-vshift} v(xdut.xrestore.delay_2)={-vshift} v(xdut.xrestore.late)={-vshift} v(xdut.xrestore.late_delayed)={-vshift} v(xdut.xrestore.bridge)={-vshift} v(xdut.xrestore.overload)={-vshift} v(xdut.xrestore.low_overload)={-vshift} v(xdut.xrestore.high_overload)={-vshift} v(xdut.xrestore.supply_low)={-vshift} v(xdut.xrestore.onset_kick)={-vshift} v(xdut.xrestore.release_kick)={-vshift}

* With ramp=1 vdd rises from zero in 1 ms (benches/startup.sp). The breakpoints every 50 us keep
* the step short while the bias network and the OTA wake up; with one segment the ramp stopped
* with "timestep too small" at slow_cold.
vdd vdd vss dc {vdd} pwl(0u {vdd*(1 - ramp*1.00)} 50u {vdd*(1 - ramp*0.95)} 100u {vdd*(1 - ramp*0.90)} 150u {vdd*(1 - ramp*0.85)} 200u {vdd*(1 - ramp*0.80)} 250u {vdd*(1 - ramp*0.75)} 300u {vdd*(1 - ramp*0.70)} 350u {vdd*(1 - ramp*0.65)} 400u {vdd*(1 - ramp*0.60)} 450u {vdd*(1 - ramp*0.55)} 500u {vdd*(1 - ramp*0.50)} 550u {vdd*(1 - ramp*0.45)} 600u {vdd*(1 - ramp*0.40)} 650u {vdd*(1 - ramp*0.35)} 700u {vdd*(1 - ramp*0.30)} 750u {vdd*(1 - ramp*0.25)} 800u {vdd*(1 - ramp*0.20)} 850u {vdd*(1 - ramp*0.15)} 900u {vdd*(1 - ramp*0.10)} 950u {vdd*(1 - ramp*0.05)} 1m {vdd})

* OPERATING-POINT CHECK
* Runs before the deck's own control block. A deck prints its row figure only when op_good is
* set. The OTA may be an extracted netlist with renumbered devices, so the check reads nodes and
* the pseudo-resistors beside the input nodes, never a device inside the OTA.
* A point that fails the check is sought again with the other gmin step factors (fixture.spice).
* Where every factor fails, ngspice's last fallback, a transient from zero with the sources on
* (optran), is stretched from its default 10 us to 0.4 s in 5 us steps (10 us steps stopped at
* inp in one sample), so that the power-on restore runs out and the input nodes settle; that
* point is checked like the others, and the deck's analysis then runs with the same settings.
* In 5 of 30 fast_hot mismatch samples of the offset and cmrr decks no gmin factor found the
* point (out ran to vdd in the 10 us fallback). Nodesets from a settled transient let Newton
* converge at once but failed when rounded to 50 mV, so they give no general first guess. The
* 0.4 s point is not the DC point: in fast_hot sample 9 it puts gn 0.46 mV from out where the
* DC point (found there from those nodesets) puts it 0.12 mV, and gp 0.06 mV from vref against
* 0.00001 mV. signoff notes every run whose point came from the fallback.
* After each analysis a deck calls off_window(0.05), which holds the analysis's own operating point
* to the same window. The PSP model reports vds as a magnitude, so the voltage across a
* pseudo-resistor is bounded by the sum of its two devices' vds, not read as their difference.
.control
define off_window(limit) (abs(@n.xdut.xprp.xma.nsg13_hv_pmos[vds]) + abs(@n.xdut.xprp.xmb.nsg13_hv_pmos[vds]) gt limit) or (abs(@n.xdut.xprn.xma.nsg13_hv_pmos[vds]) + abs(@n.xdut.xprn.xmb.nsg13_hv_pmos[vds]) gt limit)

optran 1 1 1 100n 10u 0
foreach factor 3 2 10 5 0
  if $?op_good
  else
    if $factor eq 0
      optran 1 1 1 5u 0.4 0
    else
      alterparam gminstep = $factor
    end
    reset
    op
    let vref_now = v(vref) - v(vss)
    let vcm_now = v(xdut.vcm) - v(vss)
    let tail_now = v(xdut.xota.t) - v(vss)
    let supply = v(vdd) - v(vss)
    let released = (v(xdut.xrestore.switch_gate) - v(vss) gt 0.9 * supply) and (v(xdut.xrestore.bridge) - v(vss) lt 0.1 * supply)
    let inputs_ok = (abs(v(xdut.gp) - v(xdut.vcm)) lt 0.05) and (abs(v(xdut.gn) - v(xdut.vcm)) lt 0.05)
    let opok = inputs_ok and (abs(v(out) - v(vref)) lt 0.05) and released
    set vref_value = $&vref_now
    set vcm_value = $&vcm_now
    set tail_value = $&tail_now
    set vdd_v = $&supply
    if opok
      set op_good
    end
  end
end
echo "vref_v = $vref_value"
echo "vcm_v = $vcm_value"
echo "tail_v = $tail_value"
reset
.endc
