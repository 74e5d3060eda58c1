Ascivo recovery: 300 mV electrode steps of both signs from the settled point
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

.param step=-0.3
vbody body vss {vdd/2}
vsp skp body dc 0.15 pwl(0 0.15 0.1 0.15 0.11 {0.15 + step})
vsn skn body -0.15
xep skp inp electrode
xen skn inn electrode
xbias ibias vss bias_source
xdut vdd vss inp inn out vref ibias ecg_channel
xload out vss sampling_load

* chgtol 1e-16 C (default 1e-14): at ff, 1.32 V, 0 C the rising step stopped with "timestep too
* small" at inp 3.8 ms into the edge, as the restore closed; with it the run completes
.options method=gear chgtol=1e-16
.control
* e+ steps at 0.1 s with a 10 ms edge, falling in the first run and rising in the second.
* The fast-restore block needs timesteps of at most 10 us (ip/fast_restore.spice).
set settle_value = 0
set release_value = 0
foreach size -0.3 0.3
  if $size gt 0
    set sign = rise
  else
    set sign = fall
  end
  alterparam step = $size
  reset
  save v(out) v(vref) v(xdut.xrestore.switch_gate) v(xdut.xrestore.bridge) v(vss)
  tran 1m 1.6 0 10u
  if off_window(0.05)
    unset op_good
  end

  * SETTLING
  let error = abs(v(out) - v(vref))
  meas tran error_end find error at=1.6
  meas tran back when error=0.02 cross=last
  let settle = back - 0.1
  if error_end gt 0.02
    let settle = 10
  end

  * RESTORE PULSES AND RELEASE STEP
  let gate = v(xdut.xrestore.switch_gate) - v(vss)
  let bridge = v(xdut.xrestore.bridge) - v(vss)
  let closed = gate lt $vdd_v/2
  let points = length(closed)
  let onsets = mean(closed[1,points-1] gt closed[0,points-2]) * (points - 1)
  meas tran opened when gate=$vdd_v/2 rise=last
  meas tran bridged when bridge=$vdd_v/2 fall=last
  meas tran onset when gate=$vdd_v/2 fall=last
  let before = bridged - 1m
  let after = opened + 5m
  let out_abs = v(out) - v(vss)
  meas tran out_before find out_abs at=before
  meas tran out_after find out_abs at=after
  let release = 1e3 * abs(out_after - out_before)
  let restore_ms = 1e3 * (opened - onset)
  echo "pulses_$sign = $&onsets"
  echo "restore_ms_$sign = $&restore_ms"
  echo "release_mv_$sign = $&release"
  echo "settle_s_$sign = $&settle"
  if settle gt $settle_value
    set settle_value = $&settle
  end
  if release gt $release_value
    set release_value = $&release
  end
end

if $?op_good
  if $settle_value lt 10
    echo "settle_s = $settle_value"
  else
    echo "output not back within 20 mV of vref 1.5 s after a step"
  end
  echo "release_mv = $release_value"
else
  echo "operating point off: gp or gn more than 50 mV from vcm or out from vref, in the operating point or during the analysis, or the restore not released"
end
.endc
.end
