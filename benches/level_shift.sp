Ascivo level shift: vref, vcm and the two shifts, fb over the output swing, supply, noise and start-up
.include fixture.spice

* SUPPLY, GROUND NEAR VREF
.param vshift={vdd/2}
.param ramp=0
vss vss 0 {-vshift}
vdd vdd vss dc {vdd} ac 0 pwl(0 {vdd*(1 - ramp)} 1m {vdd})

* BIAS AND REFERENCE
xbias ibias vss bias_source
xcbias vdd vss ibias vbp vcn vcp vbn cascode_bias
vsupplyref vdd supply_ref dc 0
xref supply_ref vss vbn vref ref_follower

* LEVEL SHIFTS
* out rests at vref, as in the channel, and vstep moves it over the output swing.
eout out_rest 0 vref 0 1
vstep out out_rest dc 0
vsupplyshift vdd supply_shift dc 0
xshiftout supply_shift vss vbn out fb level_shift
xshiftref supply_shift vss vbn vref vcm level_shift

* The vdd ramp stopped with "timestep too small" in the isolated wells' diodes under the default
* trapezoidal rule, in 18 of 90 mismatch samples; gear integration passes them all.
.options method=gear

.control
* OPERATING POINT
op
let supply = v(vdd) - v(vss)
let vref_now = v(vref) - v(vss)
let vcm_now = v(vcm) - v(vss)
let vref_offset = 1e3 * (vref_now - supply / 2)
let shift_ref = v(vref) - v(vcm)
let shift_out = v(out) - v(fb)
let difference = 1e3 * abs(shift_out - shift_ref)
let shift_current = 1e9 * abs(i(vsupplyshift))
let ref_current = 1e6 * abs(i(vsupplyref))
let vbn_now = v(vbn) - v(vss)
set shift_out_value = $&shift_out
set shift_ref_value = $&shift_ref
let fb_node = v(fb)
let vcm_node = v(vcm)
set fb_value = $&fb_node
set vcm_node_value = $&vcm_node
set supply_value = $&supply
let opok = (vref_now gt 0.3 * supply) and (vref_now lt 0.7 * supply) and (shift_ref gt -0.1) and (shift_ref lt 0.4) and (abs(v(fb) - v(vcm)) lt 0.05)
if opok
  set op_good
end
echo "vbn_v = $&vbn_now"
echo "vref_v = $&vref_now"
echo "vref_offset_mv = $&vref_offset"
echo "vcm_v = $&vcm_now"
echo "shift_v = $&shift_ref"
echo "shift_out_v = $&shift_out"
echo "shift_supply_na = $&shift_current"
echo "ref_supply_ua = $&ref_current"
if $?op_good
  echo "shift_difference_mv = $&difference"
else
  echo "operating point off: vref outside 0.3 to 0.7 of vdd, or fb more than 50 mV from vcm"
end
reset

* TRACKING OVER THE OUTPUT SWING
dc vstep -0.3 0.3 0.01
let error = 1e3 * ((v(out) - v(fb)) - $shift_out_value)
let tracking = vecmax(abs(error))
let tracking_low = error[0]
let tracking_high = error[60]
let trough = v(fb)[0] - v(vss)[0]
echo "fb_trough_v = $&trough"
echo "tracking_low_mv = $&tracking_low"
echo "tracking_high_mv = $&tracking_high"
if $?op_good
  echo "tracking_error_mv = $&tracking"
end
reset

* SUPPLY AT 50 HZ
alter vdd acmag=1
ac lin 1 50 50
let vref_gain = mag(v(vref))
let vcm_gain = mag(v(vcm))
let shift_gain = mag(v(fb) - v(out))
let pair_gain = mag(v(fb) - v(vcm))
let shift_gain_db = db(shift_gain)
let pair_gain_uv = 1e6 * pair_gain
echo "vref_supply_ratio = $&vref_gain"
echo "vcm_supply_ratio = $&vcm_gain"
echo "shift_supply_db = $&shift_gain_db"
* The two shifts are one circuit, so without mismatch their difference rejects vdd exactly.
echo "offset_supply_uv_per_v = $&pair_gain_uv"
* Below 1e-9 the difference is roundoff.
if pair_gain gt 1e-9
  let pair_gain_db = db(pair_gain)
  echo "offset_supply_db = $&pair_gain_db"
end
alter vdd acmag=0
reset

* NOISE
* Each shift's density is read across it, so that vref's noise, on its input and its output
* alike, drops out.
noise v(fb, out) vdd lin 10 1 10
setplot previous
let fb_noise_1 = 1e9 * onoise_spectrum[0]
let fb_noise_10 = 1e9 * onoise_spectrum[9]
echo "shift_out_noise_1hz_nv = $&fb_noise_1"
echo "shift_out_noise_10hz_nv = $&fb_noise_10"
reset
noise v(vcm, vref) vdd lin 10 1 10
setplot previous
let vcm_noise_1 = 1e9 * onoise_spectrum[0]
let vcm_noise_10 = 1e9 * onoise_spectrum[9]
echo "shift_ref_noise_1hz_nv = $&vcm_noise_1"
echo "shift_ref_noise_10hz_nv = $&vcm_noise_10"
reset
noise v(vref) vdd lin 10 1 10
setplot previous
let vref_noise_1 = 1e9 * onoise_spectrum[0]
let vref_noise_10 = 1e9 * onoise_spectrum[9]
echo "vref_noise_1hz_nv = $&vref_noise_1"
echo "vref_noise_10hz_nv = $&vref_noise_10"
reset

* INPUT-REFERRED ESTIMATE, 0.5 TO 250 HZ
* Through the pseudo-resistor a shift's noise reaches the output under a high-pass corner
* (0.43 Hz at fast_hot, the highest) and the input a gain of 100 below. Both shifts count: the
* first figure is sqrt(2) times one shift, the second the difference fb - vcm itself.
noise v(fb, out) vdd dec 100 0.5 250
setplot previous
let corner_hz = 0.43
let weight = (corner_hz / frequency)^2 / (1 + (corner_hz / frequency)^2) / 100^2
let power = onoise_spectrum^2 * weight
let points = length(power)
let band = mean((power[0,points-2] + power[1,points-1]) / 2 * (frequency[1,points-1] - frequency[0,points-2])) * (points - 1)
let shift_input = 1e6 * sqrt(2 * band)
echo "shift_input_noise_uvrms = $&shift_input"
reset
noise v(fb, vcm) vdd dec 100 0.5 250
setplot previous
let corner_hz = 0.43
let weight = (corner_hz / frequency)^2 / (1 + (corner_hz / frequency)^2) / 100^2
let power = onoise_spectrum^2 * weight
let points = length(power)
let band = mean((power[0,points-2] + power[1,points-1]) / 2 * (frequency[1,points-1] - frequency[0,points-2])) * (points - 1)
let pair_input = 1e6 * sqrt(band)
echo "pair_input_noise_uvrms = $&pair_input"
reset

* START-UP
* vdd rises from zero in 1 ms. startup_settle_ms runs from the end of the ramp until fb and vcm
* stay within 2 mV of their operating point; startup_alive_vdd_v is the supply from which both
* shifts hold their drop within 10 mV.
alterparam ramp = 1
reset
save v(vcm) v(fb) v(vref) v(out) v(vbn) v(vss) v(vdd)
tran 10u 4m 0 10u
let vcm_error = abs(v(vcm) - $vcm_node_value)
let fb_error = abs(v(fb) - $fb_value)
let follow = (vcm_error + fb_error + abs(vcm_error - fb_error)) / 2 / 2e-3
meas tran follow_end find follow at=4m
meas tran settle when follow=1 cross=last
let settle_ms = 1e3 * (settle - 1m)
if settle_ms lt 0
  let settle_ms = 0
end
let start_error = 2 * follow_end
let shift_ref_error = abs((v(vref) - v(vcm)) - $shift_ref_value)
let shift_out_error = abs((v(out) - v(fb)) - $shift_out_value)
let shift_error = (shift_ref_error + shift_out_error + abs(shift_ref_error - shift_out_error)) / 2
meas tran alive when shift_error=0.01 cross=last
let alive_vdd = $supply_value * alive / 1m
echo "startup_alive_vdd_v = $&alive_vdd"
echo "startup_error_mv = $&start_error"
if follow_end lt 1
  echo "startup_settle_ms = $&settle_ms"
else
  echo "shifts not within 2 mV of their operating point 3 ms after the ramp"
end
.endc
.end
