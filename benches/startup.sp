Ascivo startup: 1 ms vdd ramp from zero with the 300 mV electrode offset applied
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

vbody body vss {vdd/2}
vsp skp body 0.15
vsn skn body -0.15
xep skp inp electrode
xen skn inn electrode
xbias ibias vss bias_source
xdut vdd vss inp inn out vref ibias ecg_channel
xload out vss sampling_load

.options method=gear
.control
* TAIL CURRENT AT THE OPERATING POINT
* M0's instances come from ota_devices.py, which finds them in the netlist in use
op
let tail_value = $tail_ids
set tail_op = $&tail_value
reset

* RAMP
* The fast-restore block needs timesteps of at most 10 us (ip/fast_restore.spice).
alterparam ramp = 1
reset
save v(out) v(vref) v(xdut.xrestore.switch_gate) v(vss) $tail_saves
tran 0.1m 1.5 0 10u
let tail_error = abs(($tail_ids) / $tail_op - 1) / 0.01
let out_error = abs(v(out) - v(vref)) / 0.02
let error = (tail_error + out_error + abs(tail_error - out_error)) / 2
meas tran error_end find error at=1.5
meas tran settle when error=1 cross=last

* RESET DELAY AFTER THE RAMP
let opened = v(xdut.xrestore.switch_gate) - v(vss)
meas tran release when opened=$vdd_v/2 rise=last
let reset_ms = 1e3 * (release - 1m)
let settle_ms = 1e3 * (settle - 1m)
if settle_ms lt 0
  let settle_ms = 0
end
echo "reset_ms = $&reset_ms"
if $?op_good
  if error_end lt 1
    echo "settle_ms = $&settle_ms"
  else
    echo "tail current or output not settled at the end of the run"
  end
else
  echo "operating point off: gp or gn more than 50 mV from vcm or out from vref, in the operating point or during the analysis, or the restore not released"
end
.endc
.end
