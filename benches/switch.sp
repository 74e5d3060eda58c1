Ascivo switch: on-resistance of the closed restore switch S1 at its worst bias
.include fixture.spice

* SUPPLY, GROUND NEAR VREF
* As in operating_point.spice; with ground at vss the block's operating point at slow_cold
* falls back to a transient one.
.param vshift={0.449 + 0.74*(vdd - 1.2)}
vss vss 0 {-vshift}
vdd vdd vss {vdd}
xbias ibias vss bias_source
xcbias vdd vss ibias vbp vcn vcp vbn cascode_bias
xcref vdd vss vbn vref ref_follower

* RESTORE HELD BY AN OUTPUT AT 20 MV
* Out sits under the low overload threshold, so the restore stays active and the switches
* closed. S1 then has its source at vref and 1 mV across it, as it has at the end of a pulse,
* and gn sits at out, so that S2 carries nothing.
eref vcopy vss vref vss 1
vout shutout vss dc 20m
vgp shutgp vcopy dc -1m
vgn shutgn shutout dc 0
xshut vdd vss vbn vcopy shutout shutgp shutgn fast_restore

.control
op
let supply = v(vdd) - v(vss)
let gate_v = v(xshut.switch_gate) - v(vss)
let closed = (gate_v lt 0.5 * supply) and (v(xshut.bridge) - v(vss) gt 0.9 * supply)
let ron = 1e-6 * 1m / abs(i(vgp))
let ron_cin = 1e3 * ron * 1e6 * 30p
echo "gate_v = $&gate_v"
if closed
  echo "ron_mohm = $&ron"
  echo "ron_cin_ms = $&ron_cin"
else
  echo "restore not held by the low output"
end
.endc
.end
