.subckt pseudo_res a b
* BACK-TO-BACK PAIR, WELLS ON M
* Both wells sit on the middle node, so the pair is symmetric about m and its I-V is odd: with
* the wells on b a 10 Hz output swing was rectified into a level shift of over 150 mV.
xma a m m m sg13_hv_pmos w=0.15u l=10u ; thick oxide, narrowest and longest: 0.7 TOhm a device at fast_hot
xmb b m m m sg13_hv_pmos w=0.15u l=10u ; twin about m
.ends
