.subckt level_shift vdd vss vbn in out
* FOLLOWER
xmf vdd in out vss sg13_lv_nmos w=1u l=1u ; provisional
* SINK, 1/40 OF A VBN UNIT
xms1 out vbn sink vss sg13_lv_nmos w=0.5u l=10u
xms2 sink vbn vss vss sg13_lv_nmos w=0.5u l=10u
.ends
