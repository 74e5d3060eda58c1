.subckt pseudo_res a b well_a well_b
* BACK-TO-BACK PAIR, EACH WELL AT ITS OWN END
* Each device's well sits at the potential of its outer end, so the pair is symmetric about m
* and its I-V is odd: with both wells on b, a 0.27 V, 10 Hz swing across the pair moved its DC
* by 170 to 210 mV. The well of the device on a high-impedance end (gn, gp) is tied to vcm, the
* low-impedance node at that end's potential, so that no well junction leaks into gn or gp
* and no junction there swings with the signal.
xma a m m well_a sg13_hv_pmos w=0.15u l=10u ; thick oxide, narrowest and longest: 0.7 TOhm a device at fast_hot
xmb b m m well_b sg13_hv_pmos w=0.15u l=10u ; twin about m
.ends
