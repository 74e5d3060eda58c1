Ascivo recovery: 300 mV electrode step from the settled point, 19 s of recording after it
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

vbody body vss {vdd/2}
vsp skp body dc 0.15 pwl(0 0.15 1 0.15 1.01 -0.15)
vsn skn body -0.15
xep skp inp electrode
xen skn inn electrode
xbias ibias vss bias_source
xdut vdd vss inp inn out ibias ecg_channel
xload out vss sampling_load

.options method=gear
.control
* e+ falls 300 mV at 1 s, as when an electrode is attached
tran 1m 20 0 1m
let error = abs(v(out) - v(xdut.vref))
let out_abs = v(out) - v(vss)
meas tran out_floor min out_abs from=1 to=20
meas tran out_end find out_abs at=20
meas tran error_end find error at=20
let settle = 0
meas tran settle when error=0.01 fall=last
echo "out_floor_v = $&out_floor"
echo "out_end_v = $&out_end"
if $?op_good
  if error_end lt 0.01
    let recovery = settle - 1
    echo "recovery_s = $&recovery"
  else
    echo "output not back within 10 mV of vref 19 s after the step"
  end
else
  echo "operating point off: gp, gn or out more than 50 mV from vref, in the operating point or during the analysis"
end
.endc
.end
