Ascivo supply: mean supply current, bias current included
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
tran 0.1m 20m 0 0.1m
let gp_start = abs(v(xdut.gp)[0] - v(xdut.vcm)[0])
if gp_start gt 0.05
  unset op_good
end
let isupply = -i(vdd) * 1e6
meas tran idd_mean avg isupply from=10m to=20m
if $?op_good
  echo "idd_ua = $&idd_mean"
else
  echo "operating point off: gp or gn more than 50 mV from vcm or out from vref, in the operating point or during the analysis, or the restore not released"
end
.endc
.end
