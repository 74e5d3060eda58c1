Ascivo swing: 3 mV, 10 Hz differential input, the largest in-range signal, 5 pF load
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

vbody body vss {vdd/2}
vsp skp body dc 0.15 sin(0.15 1.5m 10)
vsn skn body dc -0.15 sin(-0.15 -1.5m 10)
xep skp inp electrode
xen skn inn electrode
xbias ibias vss bias_source
xdut vdd vss inp inn out vref ibias ecg_channel
xload out vss sampling_load

.options method=gear
.control
* four cycles from the DC point; 10 us steps at most, as the restore needs
save v(out) v(vss) v(xdut.gp) v(xdut.gn) v(xdut.vcm) v(vref) v(xdut.xrestore.switch_gate)
tran 0.1m 0.4 0 10u
let start_off = abs(v(xdut.gp)[0] - v(xdut.vcm)[0]) + abs(v(xdut.gn)[0] - v(xdut.vcm)[0])
if start_off gt 0.05
  unset op_good
end
let out_abs = v(out) - v(vss)
meas tran out_low min out_abs from=0.2 to=0.4
meas tran out_high max out_abs from=0.2 to=0.4
echo "out_min_v = $&out_low"
echo "out_max_v = $&out_high"

* RESTORE PULSES, AN ACTIVE START COUNTED AS ONE
let closed = (v(xdut.xrestore.switch_gate) - v(vss)) lt ($vdd_v / 2)
let points = length(closed)
let pulses = closed[0] + mean(closed[1,points-1] gt closed[0,points-2]) * (points - 1)
if $?op_good
  echo "restore_pulses = $&pulses"
else
  echo "operating point off: gp or gn more than 50 mV from vcm or out from vref, in the operating point or during the analysis, or the restore not released"
end
.endc
.end
