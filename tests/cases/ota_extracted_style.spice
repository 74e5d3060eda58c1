* trfc_ota as an extraction writes it: renumbered devices, unnamed inner nets, segments, a dummy
.subckt trfc_ota vdd vss inp inn out vbp vcn vcp vbn
X0 a_10_20# vbp vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=80u l=4u
X1 vdd vbp a_10_20# vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=80u l=4u
X2 a_30_40# a_30_40# a_10_20# a_10_20# sg13_lv_pmos w=4u l=2u
X3 a_30_40# vbn vss vss sg13_lv_nmos w=2u l=4u
X4 a_50_60# a_30_40# a_10_20# a_10_20# sg13_lv_pmos w=60u l=2u
X5 a_70_80# inp a_10_20# a_10_20# sg13_hv_pmos w=700u l=1u
X6 a_10_20# inp a_70_80# a_10_20# sg13_hv_pmos w=700u l=1u
X7 a_90_10# inn a_10_20# a_10_20# sg13_hv_pmos w=1400u l=1u
X8 a_11_12# inp a_50_60# a_10_20# sg13_hv_pmos w=1400u l=1u
X9 a_13_14# inn a_50_60# a_10_20# sg13_hv_pmos w=1400u l=1u
X10 a_10_20# a_10_20# a_10_20# a_10_20# sg13_hv_pmos w=10u l=1u
X11 a_15_16# vcn a_13_14# vss sg13_lv_nmos w=40u l=10u
X12 a_15_16# a_13_14# vss vss sg13_hv_nmos w=160u l=10u
X13 a_70_80# a_13_14# vss vss sg13_hv_nmos w=480u l=10u
X14 a_17_18# vcn a_11_12# vss sg13_lv_nmos w=40u l=10u
X15 a_17_18# a_11_12# vss vss sg13_hv_nmos w=160u l=10u
X16 a_90_10# a_11_12# vss vss sg13_hv_nmos w=480u l=10u
X17 a_19_20# vcn a_70_80# vss sg13_lv_nmos w=20u l=10u
X18 a_90_10# vcn out vss sg13_lv_nmos w=20u l=10u
X19 a_19_20# vcp a_21_22# vdd sg13_lv_pmos w=4u l=2u
X20 out vcp a_23_24# vdd sg13_lv_pmos w=4u l=2u
X21 a_21_22# a_19_20# vdd vdd sg13_lv_pmos w=30u
+ l=10u
X22 a_23_24# a_19_20# vdd vdd sg13_lv_pmos w=30u l=10u
C0 a_10_20# vss 12.5f
C1 out vss 3.1f
.ends
