.subckt pseudo_res a b
* BACK-TO-BACK PAIR, WELLS ON B
xma a m m b sg13_hv_pmos w=0.15u l=10u ; thick oxide, narrowest and longest: 0.8 TOhm a device at fast_hot
xmb b m m b sg13_hv_pmos w=0.15u l=10u ; twin about m
.ends
