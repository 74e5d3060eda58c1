Ascivo ota: FVS split and the lesser output-branch current at vref and vref +- 50 mV, input leakage
.include fixture.spice

vdd vdd 0 {vdd}
xbias ibias 0 bias_source
xcbias vdd 0 ibias vbp vcn vcp vbn cascode_bias
xcref vdd 0 vbn vref ref_follower

* OTA IN UNITY GAIN, INPUT AT VREF PLUS VCM
vcm inp vref dc 0
vfb out inn dc 0
xota vdd 0 inp inn out vbp vcn vcp vbn trfc_ota
xload out 0 sampling_load

* PSEUDO-RESISTOR AT ZERO BIAS, ITS HIGH-IMPEDANCE END HELD BY A SOURCE
vpr pra vref dc 0
xpr pra vref pseudo_res

* FAST-RESTORE SWITCHES, OPEN
* The block sees a copy of vref and rests released with out there.
eref vcopy 0 vref 0 1
vopenout openout vcopy dc 0
vopengp opengp vcopy dc 0
vopengn opengn vcopy dc 0
xopen vdd 0 vbn vcopy openout openout opengp opengn fast_restore

.control
* device roles from ota_devices.py, which finds them in the netlist in use
save all $tail_saves $fvs_diode_saves $fvs_saves $branch_saves $output_branch_saves
dc vcm -0.05 0.05 0.05
let ix = ($fvs_ids) / ($tail_ids - ($fvs_diode_ids))
let branch = 1e9 * ($branch_ids)
let output_branch = 1e9 * ($output_branch_ids)
let follow = abs(v(out) - v(inp))
let x_min = vecmin(ix)
let x_max = vecmax(ix)
let branch_min = vecmin(branch)
if vecmin(output_branch) lt branch_min
  let branch_min = vecmin(output_branch)
end
let branch_max = vecmax(branch)
let follow_max = 1e3 * vecmax(follow)
let x_mid = ix[1]
let branch_mid = branch[1]
let vref_mid = v(vref)[1]
let tail_mid = v(xota.t)[1]
let folding_mid = v(xota.x1)[1]
echo "vref_v = $&vref_mid"
echo "tail_v = $&tail_mid"
echo "folding_v = $&folding_mid"
echo "x = $&x_mid"
echo "x_min = $&x_min"
echo "x_max = $&x_max"
echo "branch_na = $&branch_mid"
echo "branch_max_na = $&branch_max"
echo "follow_error_mv = $&follow_max"
if follow_max lt 5
  echo "branch_min_na = $&branch_min"
else
  echo "OTA output does not follow its input within 5 mV"
end

* LEAKAGE INTO THE INPUT NODES AT VREF
op
let states = (v(xopen.switch_gate) gt 0.9 * v(vdd)) and (v(xopen.bridge) lt 0.1 * v(vdd))
let gate_leak = 1e15 * abs(i(vcm))
let pr_leak = 1e15 * abs(i(vpr))
let s1_leak = 1e15 * abs(i(vopengp))
let s2_leak = 1e15 * abs(i(vopengn))
let switch_leak = (s1_leak + s2_leak + abs(s1_leak - s2_leak)) / 2
let gp_leak = gate_leak + pr_leak + switch_leak
echo "gate_leak_fa = $&gate_leak"
echo "pseudo_res_leak_fa = $&pr_leak"
echo "s1_leak_fa = $&s1_leak"
echo "s2_leak_fa = $&s2_leak"
let s1_zero = i(vopengp)
set s1_zero_value = $&s1_zero
if states
  echo "leak_fa = $&gp_leak"
else
  echo "restore switches not in their open and closed states"
end
let cgate = 1e12 * ($inner_cgg + $outer_cgg)
echo "input_gate_pf = $&cgate"

* OPEN SWITCH CONDUCTANCE, 1 MV ACROSS S1
alter vopengp dc = 1m
op
let s1_roff = 1e-12 * 1m / abs(i(vopengp) - $s1_zero_value)
echo "switch_roff_tohm = $&s1_roff"
.endc
.end
