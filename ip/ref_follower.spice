.subckt ref_follower vdd vss vbn vref
* DIVIDER, R1 = R2 = 4 UNITS
* With two replica diodes under equal halves, g sits one diode drop above vdd/2 and the
* follower takes that drop off again.
xr1a vdd n1 vss rppd w=0.5u l=20u b=41 ; 442 kOhm unit, 42 legs, min width
xr1b n1 n2 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr1c n2 n3 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr1d n3 g vss rppd w=0.5u l=20u b=41 ; R1 = 1.77 MOhm
xr2a g n4 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr2b n4 n5 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr2c n5 n6 vss rppd w=0.5u l=20u b=41 ; equal units, ratio match
xr2d n6 d vss rppd w=0.5u l=20u b=41 ; R2 = R1, 0.11 to 0.26 uA over corners

* REPLICA DIODES
xmr1 d d dm vss sg13_lv_nmos w=0.75u l=4u ng=1 ; 2.3 times the follower's density: makes up its body effect at vsb = vref
xmr2 dm dm vss vss sg13_lv_nmos w=0.75u l=4u ng=1 ; follower length, so that the thresholds track over corners

* FOLLOWER
* The sink copies the divider current rather than a vbn unit, so that the follower's density
* follows the replicas' over supply, resistor corner and temperature; with a vbn unit vref
* moved from 13 mV under vdd/2 at slow_cold to 13 mV over at fast_hot. The sink's width is
* the one ratio that sets vref under vdd/2: 1 um puts it 11 to 12 mV lower at every corner.
* vbn stays a port of the block and is not used.
xmf vdd g vref vss sg13_lv_nmos w=2u l=4u ng=1 ; 0.12 to 0.30 uA, gm/ID 19 to 28/V, bulk vss
xms vref dm vss vss sg13_lv_nmos w=0.75u l=4u ng=1 ; copies xmr2, 12 to 15 % more for its higher vds
.ends ref_follower
