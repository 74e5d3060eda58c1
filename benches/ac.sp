Ascivo ac: differential gain, high-pass and low-pass corners, supply rejection at 50 Hz
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

vbody body vss {vdd/2}
vsp skp body dc 0.15 ac 0.5
vsn skn body dc -0.15 ac 0.5 180
xep skp inp electrode
xen skn inn electrode
xbias ibias vss bias_source
xdut vdd vss inp inn out vref ibias ecg_channel
xload out vss sampling_load

.control
ac dec 20 10u 1meg
if off_window(0.05)
  unset op_good
end
let gain = db(v(out) / (v(skp) - v(skn)))
meas ac g10 find gain at=10
let g3 = g10 - 3
let f_hp = 0
let f_lp = 0
meas ac f_hp when gain=$&g3 rise=1
meas ac f_lp when gain=$&g3 fall=last
if $?op_good
  wrdata gain_curve.txt gain
  echo "gain_db = $&g10"
  if f_hp gt 0
    echo "f_hp_hz = $&f_hp"
  else
    echo "high-pass corner below 10 uHz, outside the sweep"
  end
  if f_lp gt 0
    echo "f_lp_hz = $&f_lp"
  else
    echo "low-pass corner above 1 MHz, outside the sweep"
  end
else
  echo "operating point off: gp or gn more than 50 mV from vcm or out from vref, in the operating point or during the analysis, or the restore not released"
end

* SUPPLY REJECTION AT 50 HZ
* The differential gain over the gain from vdd, stepped against vss, as the cmrr bench takes the
* common mode: to out less vref, what a sampler referred to vref sees, and to out alone, what one
* referred to vss sees. The supply's gain to out less vref is printed as well.
ac lin 1 50 50
let gain_50 = abs(v(out) / (v(skp) - v(skn)))
set gain_50_value = $&gain_50
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 50 50
if off_window(0.05)
  unset op_good
end
let supply_out = abs(v(out) - v(vref))
let psrr = 20 * log10($gain_50_value / supply_out)
let psrr_vss = 20 * log10($gain_50_value / abs(v(out)))
let supply_gain = 20 * log10(supply_out)
let vref_supply = db(v(vref))
echo "supply_gain_db = $&supply_gain"
echo "psrr_vss_db = $&psrr_vss"
echo "vref_supply_db = $&vref_supply"
if $?op_good
  echo "psrr_db = $&psrr"
end
.endc
.end
