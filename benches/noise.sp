Ascivo noise: input-referred noise from 10 mHz to 100 kHz, electrode resistors noiseless
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

vbody body vss {vdd/2}
vsp skp body dc 0.15 ac 1
vsn skn body dc -0.15
xep skp inp electrode_quiet
xen skn inn electrode_quiet
xbias ibias vss bias_source
xdut vdd vss inp inn out ibias ecg_channel
xload out vss sampling_load

.control
* one electrode is the input source, so inoise is the differential input-referred density
noise v(out) vsp dec 20 10m 100k
let tail_drift = abs(@n.xdut.xota.xm0.nsg13_lv_pmos[ids] / $tail_op - 1)
if tail_drift gt 0.01
  unset op_good
end
let cgate = 1e12 * (@n.xdut.xota.xm1a.nsg13_hv_pmos[cgg] + @n.xdut.xota.xm1b.nsg13_hv_pmos[cgg])
echo "input_gate_pf = $&cgate"
setplot previous
if $?op_good
  wrdata noise_spectrum.txt inoise_spectrum
else
  echo "operating point off: gp, gn or out more than 50 mV from vref, or x outside 0.27 to 0.33"
end
.endc
.end
