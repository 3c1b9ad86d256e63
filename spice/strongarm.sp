* strongarm: StrongARM latch with RS latch and signed offset trim
.subckt strongarm inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd vss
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
* dp and dn carry the trim capacitors; 2u resets them fully at ss,
* where 1u left the trimmed side low and folded the top codes back
xmr1 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmr2 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmr3 dp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmr4 dn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* trim sign
* the active bank has its capacitor channels held at vss; the idle bank is
* held at vdd, where its capacitors cannot invert and load dp or dn little
xmsi sign_b trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp sign_b trim5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmbp bank_p sign_b vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xmhp bank_p sign_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmbn bank_n trim5 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xmhn bank_n trim5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* magnitude bit inverters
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

* trim magnitude: mos capacitors switched onto dp and dn
* pmos switches pass dp from vdd down to |vtp|, the part of its fall that
* sets the decision
* a bit's shift shrinks as its side slows (input pair range, about 0.4 V)
* switch and capacitor scale together, since the switch limits the charge
* drawn, dp carries 20.9 fF of wire (Magic, d589cf7), which took the range
* from +-67 to +-50 mV at tt on the same bank: the bank is 1.5 times its
* schematic size, and bit 4 1.2 times more, since the wires also pulled it
* under code 15
* two fingers a switch and capacitor, as drawn; off, the switches cost 2 ps
* of decision at ss
xap0 dp trim0_b cp0 vdd sg13_lv_pmos w=0.85u l=0.13u ng=1
xap1 dp trim1_b cp1 vdd sg13_lv_pmos w=1.53u l=0.13u ng=2
xap2 dp trim2_b cp2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xap3 dp trim3_b cp3 vdd sg13_lv_pmos w=5.52u l=0.13u ng=2
xap4 dp trim4_b cp4 vdd sg13_lv_pmos w=12.98u l=0.13u ng=2
* capacitors, each sized with its switch
xcp0 bank_p cp0 bank_p vss sg13_lv_nmos w=1.9u l=0.3u ng=2
xcp1 bank_p cp1 bank_p vss sg13_lv_nmos w=2.63u l=0.3u ng=2
xcp2 bank_p cp2 bank_p vss sg13_lv_nmos w=4.11u l=0.3u ng=2
xcp3 bank_p cp3 bank_p vss sg13_lv_nmos w=6.68u l=0.3u ng=2
xcp4 bank_p cp4 bank_p vss sg13_lv_nmos w=13.17u l=0.3u ng=2
* dn side, the same as dp
xan0 dn trim0_b cn0 vdd sg13_lv_pmos w=0.85u l=0.13u ng=1
xan1 dn trim1_b cn1 vdd sg13_lv_pmos w=1.53u l=0.13u ng=2
xan2 dn trim2_b cn2 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xan3 dn trim3_b cn3 vdd sg13_lv_pmos w=5.52u l=0.13u ng=2
xan4 dn trim4_b cn4 vdd sg13_lv_pmos w=12.98u l=0.13u ng=2
xcn0 bank_n cn0 bank_n vss sg13_lv_nmos w=1.9u l=0.3u ng=2
xcn1 bank_n cn1 bank_n vss sg13_lv_nmos w=2.63u l=0.3u ng=2
xcn2 bank_n cn2 bank_n vss sg13_lv_nmos w=4.11u l=0.3u ng=2
xcn3 bank_n cn3 bank_n vss sg13_lv_nmos w=6.68u l=0.3u ng=2
xcn4 bank_n cn4 bank_n vss sg13_lv_nmos w=13.17u l=0.3u ng=2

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
