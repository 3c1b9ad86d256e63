* clk_rx_amp: clock coil receiver, coil spikes to a full-swing 1.6 GHz clock
.subckt clk_rx_amp rx_p rx_n ck ckb vbn vcm vdd vss

* The clock coil current reverses every 312.5 ps, so the receive coil shows a
* spike of alternating sign at each reversal. A degenerated preamplifier keeps
* the spike and its ring in proportion, a CML latch with hysteresis flips on
* each spike and ignores the ring that follows, and two mirror-loaded pairs with
* cross-coupled buffers give ck and ckb. ck rises on a positive spike
* (rx_p above rx_n). Tails are units of the rx_bias diode (w=4u l=0.26u ng=2,
* about 100 uA each). Junction areas are computed by the kit model (as, ad = 0).

* input common mode, 2 kohm each side
xrbp vcm rx_p vss rhigh w=1u l=1.5u b=0
xrbn vcm rx_n vss rhigh w=1u l=1.5u b=0
* coil damping, about 190 ohm: the coil and port capacitance ring near 10 GHz
* and without it the ring after each spike is half the spike
xrd rx_p rx_n vss rppd w=2u l=1.2u b=0

* preamplifier, 1 kohm degeneration: gain about 2, linear to about 0.5 V, so
* the ring after a fast spike stays in proportion
xm1 p1n rx_p t1 vss sg13_lv_nmos w=10u l=0.13u ng=4
xm2 p1p rx_n t2 vss sg13_lv_nmos w=10u l=0.13u ng=4
xrs1 t1 t2 vss rppd w=1u l=3.8u b=0
xm3 t1 vbn vss vss sg13_lv_nmos w=12u l=0.26u ng=6
xm4 t2 vbn vss vss sg13_lv_nmos w=12u l=0.26u ng=6
* loads 1.5 kohm, common mode near 0.75 V
xr1 vdd p1p vss rppd w=2u l=11.5u b=0
xr2 vdd p1n vss rppd w=2u l=11.5u b=0

* hysteresis latch: a degenerated input pair (2 x 300 uA, 1 kohm) against a
* cross-coupled pair (400 uA), so it flips near 0.4 V at p1 and holds 0.3 V
xm5 o2n p1p s5 vss sg13_lv_nmos w=8u l=0.13u ng=2
xm6 o2p p1n s6 vss sg13_lv_nmos w=8u l=0.13u ng=2
xrs2 s5 s6 vss rppd w=1u l=3.8u b=0
xm7 s5 vbn vss vss sg13_lv_nmos w=12u l=0.26u ng=6
xm8 s6 vbn vss vss sg13_lv_nmos w=12u l=0.26u ng=6
xm9 o2n o2p t3 vss sg13_lv_nmos w=8u l=0.13u ng=2
xm10 o2p o2n t3 vss sg13_lv_nmos w=8u l=0.13u ng=2
xm11 t3 vbn vss vss sg13_lv_nmos w=16u l=0.26u ng=8
xr3 vdd o2p vss rppd w=2u l=7.7u b=0
xr4 vdd o2n vss rppd w=2u l=7.7u b=0

* to CMOS, one mirror-loaded pair for each polarity, 200 uA each
xm12 x1d o2n t4 vss sg13_lv_nmos w=2u l=0.13u
xm13 x1 o2p t4 vss sg13_lv_nmos w=2u l=0.13u
xm14 x1d x1d vdd vdd sg13_lv_pmos w=2u l=0.13u
xm15 x1 x1d vdd vdd sg13_lv_pmos w=2u l=0.13u
xm16 t4 vbn vss vss sg13_lv_nmos w=8u l=0.26u ng=4
xm17 x2d o2p t5 vss sg13_lv_nmos w=2u l=0.13u
xm18 x2 o2n t5 vss sg13_lv_nmos w=2u l=0.13u
xm19 x2d x2d vdd vdd sg13_lv_pmos w=2u l=0.13u
xm20 x2 x2d vdd vdd sg13_lv_pmos w=2u l=0.13u
xm21 t5 vbn vss vss sg13_lv_nmos w=8u l=0.26u ng=4

* buffers, each level cross-coupled so that ck and ckb cross together and the
* rise of one and the fall of the other come from the same spike
xb1p y1 x1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1n y1 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xb2p y2 x2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n y2 x2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xk1p y1 y2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xk1n y1 y2 vss vss sg13_lv_nmos w=0.2u l=0.13u
xk2p y2 y1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xk2n y2 y1 vss vss sg13_lv_nmos w=0.2u l=0.13u
xb3p z1 y1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xb3n z1 y1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xb4p z2 y2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xb4n z2 y2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xk3p z1 z2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xk3n z1 z2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xk4p z2 z1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xk4n z2 z1 vss vss sg13_lv_nmos w=0.4u l=0.13u
* outputs sized for the spine input (about 12 fF)
xb5p ckb z1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xb5n ckb z1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xb6p ck z2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xb6n ck z2 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
* ckb feeds no block: a copy of the spine's input stage keeps ck and ckb
* equally loaded
xdbp ckd ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xdbn ckd ckb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
.ends clk_rx_amp
