Ascivo noise: input-referred noise from 10 mHz to 1 MHz and the output's own, electrode resistors noiseless
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

vbody body vss {vdd/2}
vsp skp body dc 0.15 ac 1
vsn skn body dc -0.15
xep skp inp electrode_quiet
xen skn inn electrode_quiet
xbias ibias vss bias_source
xdut vdd vss inp inn out vref ibias ecg_channel
xload out vss sampling_load

.control
* one electrode is the input source, so inoise is the differential input-referred density
* to 1 MHz, past the second pole, so that the output's noise over its whole band can be summed
noise v(out) vsp dec 20 10m 1meg
if off_window(0.05)
  unset op_good
end
setplot previous
if $?op_good
  wrdata noise_spectrum.txt inoise_spectrum
  wrdata noise_output.txt onoise_spectrum
else
  echo "operating point off: gp or gn more than 50 mV from vcm or out from vref, in the operating point or during the analysis, or the restore not released"
end
.endc
.end
