* three fingers of one device, one drawn mirrored, beside a finger of another length and gate
.subckt pair vdd vss a b g
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=10u l=1u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u
+ l=1u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X4 b a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
Cw0 a b 1.5e-15
.ends pair
