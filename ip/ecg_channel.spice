.subckt ecg_channel vdd vss inp inn out vref ibias
xbias vdd vss ibias vbp vcn vcp vbn cascode_bias
xref vdd vss vbn vref ref_follower
xcaps inp inn gp gn out vref coupling_caps
xota vdd vss gp gn out vbp vcn vcp vbn trfc_ota
xrestore vdd vss vbn vcm out fb gp gn fast_restore

* DC FEEDBACK THROUGH MATCHED LEVEL SHIFTS
* The OTA's inputs sit at vcm, a shift below vref, for the PMOS pair's headroom, while the
* output rests at vref; the two shifts' mismatch is the output's offset.
xshiftout vdd vss vbn out fb level_shift
xshiftref vdd vss vbn vref vcm level_shift
xprp gp vcm vcm vcm pseudo_res
xprn gn fb vcm fb pseudo_res

* WIRE LOADS
xcwp gp vss cparasitic c=200f ; route from Cin to the OTA gates, bottom plates of Cin
xcwn gn vss cparasitic c=200f
.ends
