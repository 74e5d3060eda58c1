Ascivo linear: 3 mV, 10 Hz differential input with a step of the output's level, 5 pF load
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

* INPUT
* benches/linear.py sets level_step, far_end, well_node and rest_node in a control block of its
* own that runs first. The level step enters on the inn side alone, so that gp and gn keep their charge
* and out moves by Cin/Cf times the step at once: the state that the rectified pseudo-resistor
* current would reach in minutes.
.param level_step=0
vbody body vss {vdd/2}
vsp skp body dc 0.15 sin(0.15 1.5m 10)
vsn skn step dc -0.15 sin(-0.15 -1.5m 10)
vstep step body dc 0 pwl(0 0 1m {-level_step})
xep skp inp electrode
xen skn inn electrode
xbias ibias vss bias_source
xdut vdd vss inp inn out vref ibias ecg_channel
xload out vss sampling_load

.options method=gear
.control
* four cycles from the DC point; 10 us steps at most, as the restore needs
save v(out) v(vss) v(xdut.gp) v(xdut.gn) v(xdut.vcm) v($far_end) v($well_node) v($rest_node) v(xdut.xrestore.switch_gate)
tran 0.1m 0.4 0 10u
let start_off = abs(v(xdut.gp)[0] - v(xdut.vcm)[0]) + abs(v(xdut.gn)[0] - v(xdut.vcm)[0])

* RESTORE PULSES, AN ACTIVE START COUNTED AS ONE
let closed = (v(xdut.xrestore.switch_gate) - v(vss)) lt ($vdd_v / 2)
let points = length(closed)
let pulses = closed[0] + mean(closed[1,points-1] gt closed[0,points-2]) * (points - 1)

* WAVEFORMS
* The pseudo-resistor depends on its two ends and its near well alone, so these are written against
* SPICE ground, which sits near vcm; out and the resting level against vss.
let out_abs = v(out) - v(vss)
let rest_abs = v($rest_node) - v(vss)
let near = v(xdut.gn)
let far = v($far_end)
let well = v($well_node)
if $?op_good and start_off lt 0.05
  wrdata linear_out.txt out_abs
  wrdata linear_rest.txt rest_abs
  wrdata linear_near.txt near
  wrdata linear_far.txt far
  wrdata linear_well.txt well
  echo "restore_pulses = $&pulses"
else
  echo "operating point off: gp or gn more than 50 mV from vcm at the start of the run"
end
.endc
.end
