Ascivo switch: on-resistance of the closed restore switch S1 against the restore pulse, block current
.include fixture.spice

* SUPPLY, GROUND NEAR VCM
* As in operating_point.spice; with ground at vss the block's operating point at slow_cold
* falls back to a transient one.
.param vshift={0.46 + 0.94*(vdd - 1.2)}
vss vss 0 {-vshift}
vdd vdd vss {vdd}
xbias ibias vss bias_source
xcbias vdd vss ibias vbp vcn vcp vbn cascode_bias
xcref vdd vss vbn vref ref_follower

* LEVELS OF THE CHANNEL
* vcm comes from the channel's replica level shift, so that S1's source sits where it does in the
* channel. fb is out less the same shift, floored at vss as a source follower's output is, through
* 3 MOhm, the follower's output resistance at 10 nA; a follower driven by the stepping out source
* stopped the transient at fast_hot.
xshiftref vdd vss vbn vref shutvcm level_shift
bfb fbideal vss v = max(v(shutout, vss) - v(vref, shutvcm), 0)
rfb fbideal shutfb 3meg

* ONE RESTORE PULSE FROM AN OVERLOAD
* Out rests at vref and falls to 20 mV above vss from 0.4 to 0.41 s, under the low overload
* threshold, so the detector starts one restore, which then runs out on its timer. The first
* 0.4 s let a power-on restore run out where the block's operating point is not the released
* one (fast_hot, where ngspice falls back to a transient operating point); the last closing
* and opening of the switches are the overload's pulse. During the pulse S1 has its source at vcm
* and 1 mV across it, as it has at the end of a pulse (its worst bias, design review R3), and
* gn sits at fb, so that S2 carries nothing. The out and fb sources are bench elements; the block
* itself has none.
bout shutout vss v = (time > 0.4) && (time < 0.41) ? 20m : v(vref, vss)
vgp shutgp shutvcm dc -1m
vgn shutgn shutfb dc 0
* The block has a supply source of its own, so that its current reads apart from the bias
* network's and the reference's.
vddr vddr vss {vdd}
xshut vddr vss vbn shutvcm shutout shutfb shutgp shutgn fast_restore

.control
save v(xshut.switch_gate) v(vss) v(vdd) i(vgp) i(vddr)
tran 0.1m 1 0 10u
let supply_v = v(vdd)[0] - v(vss)[0]
let gate = v(xshut.switch_gate) - v(vss)
let half = supply_v / 2
meas tran t_close when gate=half fall=last
meas tran t_open when gate=half rise=last
meas tran gate_end find gate at=1
meas tran idd_block avg i(vddr) from=0.9 to=1
let restore_ua = -1e6 * idd_block
let pulse_ms = 1e3 * (t_open - t_close)
* R_on from S1's settled current, averaged over the second half of the pulse less its last tenth,
* away from the gate's edges, whose charge the peak of the current would count as conduction
let i_s1 = abs(i(vgp))
let settled_from = t_close + 0.5 * (t_open - t_close)
let settled_to = t_open - 0.1 * (t_open - t_close)
meas tran i_closed avg i_s1 from=$&settled_from to=$&settled_to
let ron = 1e-6 * 1m / i_closed
let ron_cin_ms = 1e3 * ron * 1e6 * 30p
let settle_pct = 100 * ron_cin_ms / pulse_ms
echo "pulse_ms = $&pulse_ms"
if (t_close gt 0.4) and (t_open gt t_close) and (gate_end gt 0.9 * supply_v)
  echo "ron_mohm = $&ron"
  echo "ron_cin_ms = $&ron_cin_ms"
  echo "settle_pct = $&settle_pct"
  echo "restore_ua = $&restore_ua"
else
  echo "no restore pulse after the overload at 0.4 s, or the restore not released at the end"
end
.endc
.end
