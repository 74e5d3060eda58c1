Ascivo loop: loop gain of the closed channel at the OTA output, Tian's two runs
.include ../ip/ecg_channel.spice
.include fixture.spice
.include operating_point.spice

.param vinj=1 iinj=0
vbody body vss {vdd/2}
vsp skp body 0.15
vsn skn body -0.15
xep skp inp electrode
xen skn inn electrode
xbias ibias vss bias_source
xdut vdd vss inp inn out ibias ecg_channel_probed
xload out vss sampling_load

* CHANNEL WITH THE LOOP OPENED AT THE OTA OUTPUT, WIRED AS ECG_CHANNEL
.subckt ecg_channel_probed vdd vss inp inn out ibias
xbias vdd vss ibias vbp vcn vcp vbn cascode_bias
xref vdd vss vbn vref ref_follower
xcaps inp inn gp gn fb vref coupling_caps
xprp gp vref pseudo_res
xprn gn fb pseudo_res
xota vdd vss gp gn out vbp vcn vcp vbn trfc_ota
xrestore vdd vss vbn vref fb fb gp gn fast_restore
xcwp gp vss cparasitic c=200f
xcwn gn vss cparasitic c=200f
vprobe out fb dc 0 ac {vinj}
iprobe vss fb dc 0 ac {iinj}
.ends

.control
* voltage injection: Tv = -v(out) / v(xdut.fb)
ac dec 20 1 10meg
if off_window(0.05)
  unset op_good
end
let tv = -v(out) / v(xdut.fb)
set tv_plot = $curplot

* current injection: Ti = -i(v.xdut.vprobe) / (1 + i(v.xdut.vprobe))
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 1 10meg
if off_window(0.05)
  unset op_good
end
let ti = -i(v.xdut.vprobe) / (1 + i(v.xdut.vprobe))

let t = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
let tmag = db(t)
let tphase = 180 / pi * cph(t)
meas ac f_cross when tmag=0 fall=1
meas ac phase_cross find tphase when tmag=0 fall=1
let pm = 180 + phase_cross
meas ac t10_db find tmag at=10
if $?op_good
  echo "crossover_hz = $&f_cross"
  echo "pm_deg = $&pm"
else
  echo "operating point off: gp, gn or out more than 50 mV from vref in the operating point or during the analysis, or the restore not released"
end
.endc
.end
