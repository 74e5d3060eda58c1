.subckt ref_follower vdd vss vbn vref
* DIVIDER, R1 = R2 = 4 UNITS, K = 1/2
xr1a vdd n1 vss rppd w=0.5u l=20u b=41 ; 442 kOhm unit, 42 legs, min width
xr1b n1 n2 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr1c n2 n3 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr1d n3 g vss rppd w=0.5u l=20u b=41 ; R1 = 1.77 MOhm
xr2a g n4 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr2b n4 n5 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr2c n5 n6 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr2d n6 d vss rppd w=0.5u l=20u b=41 ; R2 = R1, 0.28 uA at tt
* REPLICA DIODE
xmr d d vss vss sg13_lv_nmos w=2.5u l=4u ng=1 ; 0.28 uA, follower density
* FOLLOWER
xmf vdd g vref vss sg13_lv_nmos w=2u l=4u ng=1 ; 0.23 uA, weak inversion, bulk vss
xms vref vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 ; one bias unit, 0.2 uA
.ends ref_follower
