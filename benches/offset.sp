Ascivo offset: DC shift of the input nodes with the restore switches open, output offset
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

.control
* gp against vcm and gn against fb, at the operating point that operating_point.spice checked
op
if off_window(0.05)
  unset op_good
end
let gp_shift = 1e3 * abs(v(xdut.gp) - v(xdut.vcm))
let gn_shift = 1e3 * abs(v(xdut.gn) - v(xdut.fb))
let shift = (gp_shift + gn_shift + abs(gp_shift - gn_shift)) / 2
let out_offset = 1e3 * abs(v(out) - v(vref))
echo "gp_shift_mv = $&gp_shift"
echo "gn_shift_mv = $&gn_shift"
if $?op_good
  echo "shift_mv = $&shift"
  echo "out_offset_mv = $&out_offset"
else
  echo "operating point off: gp or gn more than 50 mV from vcm or out from vref, in the operating point or during the analysis, or the restore not released"
end
.endc
.end
