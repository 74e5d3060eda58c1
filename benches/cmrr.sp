Ascivo cmrr: differential and common-mode gain at 50 Hz
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

.param dm=1 cm=0
vbody body vss dc {vdd/2} ac {cm}
vsp skp body dc 0.15 ac {dm/2}
vsn skn body dc -0.15 ac {dm/2} 180
xep skp inp electrode
xen skn inn electrode
xbias ibias vss bias_source
xdut vdd vss inp inn out vref ibias ecg_channel
xload out vss sampling_load

.control
* differential run, 1 V between the electrodes
ac lin 1 50 50
if off_window(0.05)
  unset op_good
end
let gain = abs(v(out))
set dm_gain = $&gain

* common-mode run, 1 V on the body
alterparam dm = 0
alterparam cm = 1
reset
ac lin 1 50 50
if off_window(0.05)
  unset op_good
end
let cm_gain = abs(v(out))
let ratio = 20 * log10($dm_gain / cm_gain)
let dm_db = 20 * log10($dm_gain)
let cm_db = 20 * log10(cm_gain)
echo "dm_gain_db = $&dm_db"
echo "cm_gain_db = $&cm_db"
if $?op_good
  echo "cmrr_db = $&ratio"
else
  echo "operating point off: gp or gn more than 50 mV from vcm or out from vref, in the operating point or during the analysis, or the restore not released"
end
.endc
.end
