.subckt pseudo_res a b
* BACK-TO-BACK PAIR, WELLS ON THE MIDDLE
* Both wells sit on m, so the pair's I-V is odd and a large signal across it rectifies nothing.
* With the wells on b, a 0.24 V, 10 Hz swing moved the DC across the pair by 146 mV at fast_hot.
xma a m m m sg13_hv_pmos w=0.15u l=10u ; thick oxide, narrowest and longest: 0.8 TOhm a device at fast_hot
xmb b m m m sg13_hv_pmos w=0.15u l=10u ; twin about m
.ends
