.subckt trfc_ota vdd vss inp inn out vbp vcn vcp vbn
* TAIL
xm0 t vbp vdd vdd sg13_lv_pmos w=160u l=4u ng=16 ; 5 uA, 5x the bias diode, saturated at 0.14 V Vsd at slow_cold

* FLOATING VOLTAGE SOURCE
xmbr fg fg t t sg13_lv_pmos w=4u l=2u ng=1 ; 0.2 uA diode riding on t, sets MB's gate
xmbs fg vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 ; one vbn unit, 0.2 uA
xmb s fg t t sg13_lv_pmos w=60u l=2u ng=15 ; 15 units of MBR, in triode at 20 mV: x = 0.30 at every corner

* INNER PAIR
xm1a x1 inp t t sg13_hv_pmos w=1400u l=1u ng=140 ; thick oxide, no gate current, 1400 um2 for flicker
xm2a x2 inn t t sg13_hv_pmos w=1400u l=1u ng=140 ; W/L 1400 keeps Vsg at 0.58 V at slow_cold

* OUTER PAIR
xm1b d4 inp s t sg13_hv_pmos w=1400u l=1u ng=140 ; same as inner, well on t: one well for the common centroid
xm2b d3 inn s t sg13_hv_pmos w=1400u l=1u ng=140

* RECYCLING MIRRORS 3:1
xm11 e3 vcn d3 vss sg13_lv_nmos w=40u l=10u ng=4 ; density of M5, holds M3b's drain at x1
xm3b e3 d3 vss vss sg13_hv_nmos w=160u l=10u ng=16 ; thick oxide: Vgs 0.44 V at fast_hot clears x1 plus M11
xm3a1 x1 d3 vss vss sg13_hv_nmos w=160u l=10u ng=16 ; three units of M3b, weak inversion
xm3a2 x1 d3 vss vss sg13_hv_nmos w=160u l=10u ng=16
xm3a3 x1 d3 vss vss sg13_hv_nmos w=160u l=10u ng=16
xm12 e4 vcn d4 vss sg13_lv_nmos w=40u l=10u ng=4
xm4b e4 d4 vss vss sg13_hv_nmos w=160u l=10u ng=16
xm4a1 x2 d4 vss vss sg13_hv_nmos w=160u l=10u ng=16
xm4a2 x2 d4 vss vss sg13_hv_nmos w=160u l=10u ng=16
xm4a3 x2 d4 vss vss sg13_hv_nmos w=160u l=10u ng=16

* FOLDED CASCODES
xm5 y1 vcn x1 vss sg13_lv_nmos w=20u l=10u ng=2 ; long L, gm ro near 50
xm6 out vcn x2 vss sg13_lv_nmos w=20u l=10u ng=2
xm7 y1 vcp p1 vdd sg13_lv_pmos w=4u l=2u ng=1 ; 0.45 uA branch
xm8 out vcp p2 vdd sg13_lv_pmos w=4u l=2u ng=1

* OUTPUT MIRROR
xm9 p1 y1 vdd vdd sg13_lv_pmos w=30u l=10u ng=3 ; 300 um2 for flicker, gm/Id 23
xm10 p2 y1 vdd vdd sg13_lv_pmos w=30u l=10u ng=3
.ends
