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
let gate_leak = 1e15 * abs(i(vcm))
let pr_leak = 1e15 * abs(i(vpr))
let gp_leak = gate_leak + pr_leak
echo "gate_leak_fa = $&gate_leak"
echo "pseudo_res_leak_fa = $&pr_leak"
echo "leak_fa = $&gp_leak"
let cgate = 1e12 * ($inner_cgg + $outer_cgg)
echo "input_gate_pf = $&cgate"
.endc
.end
