.subckt ecg_channel vdd vss inp inn out ibias
xbias vdd vss ibias vbp vcn vcp vbn cascode_bias
xref vdd vss vbn vref ref_follower
xcaps inp inn gp gn out vref coupling_caps
xprp gp vref pseudo_res
xprn gn out pseudo_res
xota vdd vss gp gn out vbp vcn vcp vbn trfc_ota
xrestore vdd vss vbn vref out out gp gn fast_restore

* WIRE LOADS
xcwp gp vss cparasitic c=200f ; route from Cin to the OTA gates, bottom plates of Cin
xcwn gn vss cparasitic c=200f
.ends
