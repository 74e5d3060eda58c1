Ascivo linearity: 10 Hz differential inputs of rising amplitude through the electrodes, 5 pF load
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

.param amplitude_mv=1
vbody body vss {vdd/2}
vsp skp body dc 0.15 sin(0.15 {amplitude_mv*0.5m} 10)
vsn skn body dc -0.15 sin(-0.15 {-amplitude_mv*0.5m} 10)
xep skp inp electrode
xen skn inn electrode
xbias ibias vss bias_source
xdut vdd vss inp inn out vref ibias ecg_channel
xload out vss sampling_load

.options method=gear
.control
* Peak differential amplitudes in mV. benches/thd.py reads one file an amplitude and takes the
* same list from its command line in sweeps/ascivo.toml, so the two lists must change together.
* Twenty cycles from the DC point a run, the last two analysed: the pseudo-resistors rectify the
* signal, and at fast_hot (high-pass corner 0.43 Hz) the output's level takes about 2 s to settle.
* 10 us steps at most, as the restore needs.
foreach millivolts 1.0 1.9 2.1 2.3 2.5 2.75 3.0 3.3 3.6 4.0 4.4 4.8 5.3 5.8
  alterparam amplitude_mv = $millivolts
  reset
  save v(out) v(vss) v(xdut.gp) v(xdut.gn) v(xdut.vcm) v(vref) v(xdut.xrestore.switch_gate)
  tran 0.1m 2 0 10u
  let start_off = abs(v(xdut.gp)[0] - v(xdut.vcm)[0]) + abs(v(xdut.gn)[0] - v(xdut.vcm)[0])

  * RESTORE PULSES, AN ACTIVE START COUNTED AS ONE
  let closed = (v(xdut.xrestore.switch_gate) - v(vss)) lt ($vdd_v / 2)
  let points = length(closed)
  let pulses = closed[0] + mean(closed[1,points-1] gt closed[0,points-2]) * (points - 1)

  * OUTPUT WAVEFORM
  * A run that did not start from the checked operating point writes no file, so the THD script
  * fails on it.
  let out_abs = v(out) - v(vss)
  if $?op_good and start_off lt 0.05
    wrdata linearity_{$millivolts}.txt out_abs
    echo "{$millivolts} mV: $&pulses restore pulses"
  else
    echo "{$millivolts} mV: operating point off, gp or gn more than 50 mV from vcm at the start of the run"
  end
end
.endc
.end
