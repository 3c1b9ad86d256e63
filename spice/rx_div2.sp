* rx_div2: quadrature divider of the deskewed 1.6 GHz clock
.subckt rx_div2 ck i q vdd vss

* Two differential clocked-inverter latches in a loop with one crossing. The
* latch open on high ck drives i, the one open on low ck drives q, so q lags i by
* the high time of ck. No reset: the loop toggles from any state.

* clock splitter, complement one stage, true two stages
* first-stage ratios trade rise against fall so that both i-to-q spacings match
xs1p ckc ck vdd vdd sg13_lv_pmos w=0.77u l=0.13u
xs1n ckc ck vss vss sg13_lv_nmos w=0.4u l=0.13u
xs2p cki ck vdd vdd sg13_lv_pmos w=0.94u l=0.13u
xs2n cki ck vss vss sg13_lv_nmos w=0.55u l=0.13u
xs3p ckt cki vdd vdd sg13_lv_pmos w=1.36u l=0.13u
xs3n ckt cki vss vss sg13_lv_nmos w=0.8u l=0.13u
* crossing aligner
xk1p ckt ckc vdd vdd sg13_lv_pmos w=0.26u l=0.13u
xk1n ckt ckc vss vss sg13_lv_nmos w=0.15u l=0.13u
xk2p ckc ckt vdd vdd sg13_lv_pmos w=0.26u l=0.13u
xk2n ckc ckt vss vss sg13_lv_nmos w=0.15u l=0.13u

* latch open while ck is high
* nmos 0.415 um against pmos 1 um: a latch node falls about as fast as it rises
xa1 a1 wb vdd vdd sg13_lv_pmos w=1u l=0.13u
xa2 y ckc a1 vdd sg13_lv_pmos w=1u l=0.13u
xa3 y ckt a2 vss sg13_lv_nmos w=0.415u l=0.13u
xa4 a2 wb vss vss sg13_lv_nmos w=0.415u l=0.13u
xa5 a3 w vdd vdd sg13_lv_pmos w=1u l=0.13u
xa6 yb ckc a3 vdd sg13_lv_pmos w=1u l=0.13u
xa7 yb ckt a4 vss sg13_lv_nmos w=0.415u l=0.13u
xa8 a4 w vss vss sg13_lv_nmos w=0.415u l=0.13u
* keeper, long channel so the clocked stages win
xa9 y yb vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xa10 y yb vss vss sg13_lv_nmos w=0.15u l=0.3u
xa11 yb y vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xa12 yb y vss vss sg13_lv_nmos w=0.15u l=0.3u

* latch open while ck is low
xb1 b1 y vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2 w ckt b1 vdd sg13_lv_pmos w=1u l=0.13u
xb3 w ckc b2 vss sg13_lv_nmos w=0.415u l=0.13u
xb4 b2 y vss vss sg13_lv_nmos w=0.415u l=0.13u
xb5 b3 yb vdd vdd sg13_lv_pmos w=1u l=0.13u
xb6 wb ckt b3 vdd sg13_lv_pmos w=1u l=0.13u
xb7 wb ckc b4 vss sg13_lv_nmos w=0.415u l=0.13u
xb8 b4 yb vss vss sg13_lv_nmos w=0.415u l=0.13u
xb9 w wb vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xb10 w wb vss vss sg13_lv_nmos w=0.15u l=0.3u
xb11 wb w vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xb12 wb w vss vss sg13_lv_nmos w=0.15u l=0.3u

* outputs, with dummies so every latch node sees the same load
xo1p i yb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xo1n i yb vss vss sg13_lv_nmos w=0.7u l=0.13u
xo2p q w vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xo2n q w vss vss sg13_lv_nmos w=0.7u l=0.13u
xo3p iy y vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xo3n iy y vss vss sg13_lv_nmos w=0.7u l=0.13u
xo4p qy wb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xo4n qy wb vss vss sg13_lv_nmos w=0.7u l=0.13u
* i against iy and q against qy, cross-coupled: each output edge then comes
* from both latch nodes, one rising and one falling, so i and q stay high for
* one ck period within 1 ps at every corner on a clean clock (649 ps without)
xx1p i iy vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xx1n i iy vss vss sg13_lv_nmos w=0.44u l=0.13u
xx2p iy i vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xx2n iy i vss vss sg13_lv_nmos w=0.44u l=0.13u
xx3p q qy vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xx3n q qy vss vss sg13_lv_nmos w=0.44u l=0.13u
xx4p qy q vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xx4n qy q vss vss sg13_lv_nmos w=0.44u l=0.13u
.ends rx_div2
