.subckt cascode_bias vdd vss ibias vbp vcn vcp vbn
* INPUT MIRROR
xmr a vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 ; 1 uA at tail density
xmrc ibias vcp a vdd sg13_lv_pmos w=16u l=2u ng=2 ; holds xmr vsd near tail vsd
xrl ibias vbp vss rppd w=0.5u l=2u b=0 ; 1 kOhm gate tie
* UNIT REFERENCE, I(XMA) + I(XMZ) = I(XMPN)
xmpn an vbp vdd vdd sg13_lv_pmos w=10.45u l=4u ng=1 ; 0.33 uA, trims units to 0.2 uA
xmpnc vbn vcp an vdd sg13_lv_pmos w=4.8u l=2u ng=1 ; xmrc density, same vsd as xmr
xmst vbn vbp an vdd sg13_lv_pmos w=0.3u l=10u ng=1 ; start-up path, off in op
xma vbn vbn vss vss sg13_lv_nmos w=1.5u l=4u ng=1 ; unit length, 35 % weight at low vds
xmz1 vbn vcn z1 vss sg13_lv_nmos w=1.56u l=10u ng=1 ; returns xmb current
xmz2 z1 vcn vss vss sg13_lv_nmos w=1.56u l=10u ng=1 ; matches xmnc stack
* VCP
xmb vcp vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 ; one unit, vds near load drains
xmpp1 vcp vcp p1 vdd sg13_lv_pmos w=2.4u l=10u ng=1 ; low W/L diode, mirror vsd 0.14 V
xmpp2 p1 vcp vdd vdd sg13_lv_pmos w=2.4u l=10u ng=1 ; stacked for matching
* VCN
xmq1 vcn vcp q1 vdd sg13_lv_pmos w=2.4u l=10u ng=1 ; copies xmpp current
xmq2 q1 vcp vdd vdd sg13_lv_pmos w=2.4u l=10u ng=1 ; matches xmpp stack
xmnc1 vcn vcn n1 vss sg13_lv_nmos w=1.56u l=10u ng=1 ; low W/L diode, x1 near 0.12 V
xmnc2 n1 vcn vss vss sg13_lv_nmos w=1.56u l=10u ng=1 ; stacked for matching
.ends
