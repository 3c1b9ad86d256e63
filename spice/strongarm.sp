* strongarm: StrongARM latch with RS latch and signed offset trim
.subckt strongarm inp inn clk pre trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
* junction areas from w and ng in the kit model (as, ad = 0)

* clocked tail, as wide as one input device; twice that gains only 8 ps
* at ss and doubles the clk load
xmt tail clk vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* input pair, inp pulls dp
* 16u is where the ss decision time stops improving with size
xm1 dp inp tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xm2 dn inn tail vss sg13_lv_nmos w=16u l=0.13u ng=8
* dummies at both ends of the pair, off
xmd tail vss tail vss sg13_lv_nmos w=4u l=0.13u ng=2

* regenerative pair, op falls when inp > inn
* 6u: op and on are the slow nodes; 8u loaded them more than it gained
xm3 op on dp vss sg13_lv_nmos w=6u l=0.13u ng=2
xm4 on op dn vss sg13_lv_nmos w=6u l=0.13u ng=2
xm5 op on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xm6 on op vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* reset while clk is low
xmr1 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmr2 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmr3 dp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmr4 dn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* offset trim: charge pushed into one held node as its integration starts
* a selected bit's kick node is low while the integrator precharges, where
* its nmos capacitor (gate on the held node) inverts; it rises just after
* pre does, the channel empties, and the held node rises by that charge over
* its capacitance and carries the step through the integration and the
* decision; the charge grows with the capacitor's width alone, so the
* transfer is linear in code, and the held common mode can only rise
* a positive code kicks inn (threshold up), a negative one inp
* unselected kick nodes stay at vdd, where the capacitors cannot invert and
* load the held node with their overlap only
* held-node kick by code, schematic (hand run on 010d0b5, smaller gates and
* pull-ups): +-76.9 mV at tt, +-66.1 at ss, +-89.4 at ff, every step within
* 2% of the mean; extracted, the kick nodes carry 27 to 44 fF of wire and
* the kick driver does not finish a large code before the strobe: the
* transfer compresses at the carry into bit 4 (design notes, Drawn slicer)

* precharge phase: pre inverted, one strong stage, since a chain drawn with
* its wires (22 to 36 fF a net) ended the kick after the strobe; the stage
* and the nand still put the kick past the precharge devices' turn-off
xdn1 idle pre vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdp1 idle pre vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1

* kick drivers: low in precharge for the side the sign picks
* rising pmos 2 x 8u: at code 15 it drives four kick nodes of about 45 fF of
* wire each, and one 8u device left that code's kick unfinished at the strobe
xkpn1 kick_p idle kp vss sg13_lv_nmos w=4u l=0.13u ng=1
xkpn2 kp trim5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xkpp1 kick_p idle vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=2
xkpp2 kick_p trim5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xknn1 kick_n idle kn vss sg13_lv_nmos w=4u l=0.13u ng=1
xknn2 kn trim5_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xknp1 kick_n idle vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=2
xknp2 kick_n trim5_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1

* sign and magnitude bit inverters
xin5 trim5_b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip5 trim5_b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin0 trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip0 trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin1 trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip1 trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin2 trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip2 trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin3 trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip3 trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xin4 trim4_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip4 trim4_b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* per bit and side: transmission gate from the kick driver, pull-up when off;
* capacitor units 0.15u/0.13u, bit k of 2^k units
* gates 2.4u/4.8u for bits 0 to 3: each kick node carries about 40 fF of
* guarded wire, which 0.6u gates did not swing before the strobe
* pull-ups 2u: the idle side's kick driver toggles at code 0 and bumps the
* unselected kick nodes through the gates' overlap; a 0.3u pull-up left 1.5 mV
* of that in the held node at the strobe (extracted, tt)
xtpn0 kick_p trim0 xp0 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xtpp0 kick_p trim0_b xp0 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xup0 xp0 trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcp0 xp0 inp xp0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtnn0 kick_n trim0 xn0 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xtnp0 kick_n trim0_b xn0 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xun0 xn0 trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcn0 xn0 inn xn0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtpn1 kick_p trim1 xp1 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xtpp1 kick_p trim1_b xp1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xup1 xp1 trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcp1 xp1 inp xp1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
xtnn1 kick_n trim1 xn1 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xtnp1 kick_n trim1_b xn1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xun1 xn1 trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcn1 xn1 inn xn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
xtpn2 kick_p trim2 xp2 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xtpp2 kick_p trim2_b xp2 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xup2 xp2 trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcp2 xp2 inp xp2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
xtnn2 kick_n trim2 xn2 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xtnp2 kick_n trim2_b xn2 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xun2 xn2 trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcn2 xn2 inn xn2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
xtpn3 kick_p trim3 xp3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xtpp3 kick_p trim3_b xp3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xup3 xp3 trim3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcp3 xp3 inp xp3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
xtnn3 kick_n trim3 xn3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xtnp3 kick_n trim3_b xn3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xun3 xn3 trim3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcn3 xn3 inn xn3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
xtpn4 kick_p trim4 xp4 vss sg13_lv_nmos w=4.8u l=0.13u ng=1
xtpp4 kick_p trim4_b xp4 vdd sg13_lv_pmos w=9.6u l=0.13u ng=1
xup4 xp4 trim4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcp4 xp4 inp xp4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xtnn4 kick_n trim4 xn4 vss sg13_lv_nmos w=4.8u l=0.13u ng=1
xtnp4 kick_n trim4_b xn4 vdd sg13_lv_pmos w=9.6u l=0.13u ng=1
xun4 xn4 trim4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcn4 xn4 inn xn4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16

* output latch, q set by op low
* op and on drive the lower nmos, whose gate load does not depend on the
* latch state; on the upper one a 5 mV input followed the previous decision
* q falls one gate after qb rises, and only once the winning side's op has
* come back up: 3u stacks and a 0.3u keeper make that gate 50 ps faster at ss
xna1p q op vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xna2p q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xna1n q qb na vss sg13_lv_nmos w=3u l=0.13u ng=1
xna2n na op vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xnb1p qb on vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xnb2p qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnb1n qb q nb vss sg13_lv_nmos w=3u l=0.13u ng=1
xnb2n nb on vss vss sg13_lv_nmos w=3u l=0.13u ng=1

.ends strongarm
