.subckt level_shift vdd vss vbn in out
* FOLLOWER
* Bulk on vss: body effect takes the gain to 0.89. The same follower in an isolated p-well tied
* to its source followed within 5 mV, but the buried layer's diode to the substrate stopped the
* channel's operating point at fast_hot. The width sets vcm near the top of the OTA's input
* window at slow_cold (0.35 V), where S1 pulls gp back up after an overload: at 2.2 um vcm sat
* 30 mV lower and S1 left gp 12 mV short when the restore ended, a 75 mV release step.
xmf vdd in out vss sg13_lv_nmos w=4.4u l=8u ; 11 to 12 nA, gm/ID 26 to 30/V; shift 0.19, 0.14, 0.08 V at slow_cold, tt, fast_hot

* SINK
xms1 out vbn sink_1 vss sg13_lv_nmos w=1u l=10u ; 1/40 of the vbn unit in four devices: 11 to 12 nA
xms2 sink_1 vbn sink_2 vss sg13_lv_nmos w=1u l=10u ; stacked for output resistance
xms3 sink_2 vbn sink_3 vss sg13_lv_nmos w=1u l=10u
xms4 sink_3 vbn vss vss sg13_lv_nmos w=1u l=10u ; 88 % of its current at 70 mV, the slow_cold trough
.ends level_shift
