* rx_timing: integrator and StrongARM phases from i and q
.subckt rx_timing i q int_a pre_a clk_a int_b pre_b clk_b vdd vss

* Every output is two gates behind a splitter. int and clk are a NAND2 and an
* inverter, with the input that switches the output high at the top of the
* stack. pre_a and pre_b are two inverters skewed for a fast rise: the
* precharge lets go 18 to 32 ps before the aperture opens and starts after
* the StrongARM clock falls.
* Junction areas are computed by the kit model from w and ng (as, ad = 0).

* i splitter: an inverter against an always-on transmission gate, then equal
* inverters, so that the true and complement phases leave with equal edges
xsi1p ix i vdd vdd sg13_lv_pmos w=1u l=0.13u
xsi1n ix i vss vss sg13_lv_nmos w=0.6u l=0.13u
* 0.4 um, not 0.5 um: int_b then starts one UI after int_a within 1 ps (3 to
* 6 ps short with 0.5 um), since this gate passes i's fall to ic
xsi2n iy vdd i vss sg13_lv_nmos w=0.4u l=0.13u
xsi2p iy vss i vdd sg13_lv_pmos w=0.85u l=0.13u
xsi3p it ix vdd vdd sg13_lv_pmos w=2u l=0.13u
xsi3n it ix vss vss sg13_lv_nmos w=1.2u l=0.13u
xsi4p ic iy vdd vdd sg13_lv_pmos w=2u l=0.13u
xsi4n ic iy vss vss sg13_lv_nmos w=1.2u l=0.13u
xki1p it ic vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xki1n it ic vss vss sg13_lv_nmos w=0.22u l=0.13u
xki2p ic it vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xki2n ic it vss vss sg13_lv_nmos w=0.22u l=0.13u

* q splitter
xsq1p qx q vdd vdd sg13_lv_pmos w=1u l=0.13u
xsq1n qx q vss vss sg13_lv_nmos w=0.6u l=0.13u
* 0.4 um: clk_b rises one UI after clk_a within 3.4 ps, as the gate passes
* q's fall (up to 6 ps early with 0.5 um)
xsq2n qy vdd q vss sg13_lv_nmos w=0.4u l=0.13u
* 1 um: int_b ends one UI after int_a within 2 ps, as the gate passes q's
* rise into the clk gates' load on qc (about 4 ps short at ss, -40 C with 0.9 um)
xsq2p qy vss q vdd sg13_lv_pmos w=1u l=0.13u
xsq3p qt qx vdd vdd sg13_lv_pmos w=2u l=0.13u
xsq3n qt qx vss vss sg13_lv_nmos w=1.2u l=0.13u
xsq4p qc qy vdd vdd sg13_lv_pmos w=2u l=0.13u
xsq4n qc qy vss vss sg13_lv_nmos w=1.2u l=0.13u
xkq1p qt qc vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xkq1n qt qc vss vss sg13_lv_nmos w=0.22u l=0.13u
xkq2p qc qt vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xkq2n qc qt vss vss sg13_lv_nmos w=0.22u l=0.13u

* third gate load on the q phases, the precharge inverter's input on the i
* phases, so the aperture keeps its width
xdq1p dq1 qt vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xdq1n dq1 qt vss vss sg13_lv_nmos w=2u l=0.13u
xdq2p dq2 qc vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xdq2n dq2 qc vss vss sg13_lv_nmos w=2u l=0.13u

* int_a = i & !q
xna1 na it vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xna2 na qc vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xna3 na it sa vss sg13_lv_nmos w=1.2u l=0.13u
xna4 sa qc vss vss sg13_lv_nmos w=1.2u l=0.13u
xia1 int_a na vdd vdd sg13_lv_pmos w=2.6u l=0.13u
xia2 int_a na vss vss sg13_lv_nmos w=1.75u l=0.13u

* clk_a = i & q
* 3.6 um turns the driver off fast: pre_a falls 16 to 41 ps after clk_a
xnc1 nc qt vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
xnc2 nc it vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
* 2.4 um: clk_a at 50 % 10 to 19 ps after int_a falls there; 2.8 um gains
* 3 ps of rise and moves clk_a 10 ps sooner
xnc3 nc qt sc vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xnc4 sc it vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
* 12 um into the StrongARM's 22 um of clk gates and 10 fF of wire: 47 ps
* rise (20-80 %) at ss (137 ps with 2.6 um); 14 and 16 um gain 1 ps
xic1 clk_a nc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xic2 clk_a nc vss vss sg13_lv_nmos w=3u l=0.13u ng=4

* pre_a = i, active low
* unstacked 2 um pulls np down fast; 0.9 um pulls it up late, so the
* precharge starts after clk_a falls
xnp1 np it vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xnp3 np it vss vss sg13_lv_nmos w=2u l=0.13u
* 5 um against the 10 um of precharge gates: pre_a at 80 % 9 to 19 ps
* before int_a at 50 %, 5 to 11 ps with 5 fF more wire
xip1 pre_a np vdd vdd sg13_lv_pmos w=5u l=0.13u
xip2 pre_a np vss vss sg13_lv_nmos w=1.5u l=0.13u

* int_b = !i & q
xnb1 nb ic vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xnb2 nb qt vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xnb3 nb ic sb vss sg13_lv_nmos w=1.2u l=0.13u
xnb4 sb qt vss vss sg13_lv_nmos w=1.2u l=0.13u
xib1 int_b nb vdd vdd sg13_lv_pmos w=2.6u l=0.13u
xib2 int_b nb vss vss sg13_lv_nmos w=1.75u l=0.13u

* clk_b = !i & !q
* sized as clk_a
xnd1 nd qc vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
xnd2 nd ic vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
xnd3 nd qc sd vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xnd4 sd ic vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xid1 clk_b nd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xid2 clk_b nd vss vss sg13_lv_nmos w=3u l=0.13u ng=4

* pre_b = !i, active low, sized as pre_a
xne1 ne ic vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xne3 ne ic vss vss sg13_lv_nmos w=2u l=0.13u
xie1 pre_b ne vdd vdd sg13_lv_pmos w=5u l=0.13u
xie2 pre_b ne vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends rx_timing
