.subckt level_shift vdd vss vbn in out
* FOLLOWER
* The follower sits in an isolated p-well tied to its source: with the bulk on vss its body
* effect gave a gain of 0.89 and 35 to 40 mV of tracking error over the 0.6 V output swing.
* What remains, about 5 mV at either end of the swing, is the follower's DIBL: its drain is vdd.
xmf vdd in out out sg13_lv_nmos w=2.2u l=8u ; 11 to 12 nA, gm/ID 27 to 33/V, vds 0.7 V; shift 0.18, 0.12, 0.04 V at slow_cold, tt, fast_hot
* The ring and buried layer sit on out as well. With the ring on vdd, the kit's diode between
* p-well and ring (a breakdown branch with nbv = 0.1) let Newton settle on false points with out
* a volt below vss: from a vdd ramp at zero, and in a deck with ground on vss at fast_hot.
xiso out out vss isolbox w=8u l=14u ; p-well, ring and buried layer on out, which stays above vss

* SINK
xms1 out vbn sink_1 vss sg13_lv_nmos w=1u l=10u ; 1/40 of the vbn unit in four devices: 11 to 12 nA
xms2 sink_1 vbn sink_2 vss sg13_lv_nmos w=1u l=10u ; stacked for output resistance, 1 mV of the tracking slope
xms3 sink_2 vbn sink_3 vss sg13_lv_nmos w=1u l=10u
xms4 sink_3 vbn vss vss sg13_lv_nmos w=1u l=10u ; 88 % of its current at 70 mV, the slow_cold trough
.ends level_shift
