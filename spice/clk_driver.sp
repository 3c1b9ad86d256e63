* clk_driver: H-bridge for the forwarded clock coil
.subckt clk_driver ck0 ck90 coil_p coil_n vdd vss
* junction areas from w and ng in the kit model (as, ad = 0)

* clock phase splitters: a buffer, then two branches that mirror each other
* True phase: two inverters. Complement: a pass gate and an inverter. Each rail edge
* that switches a gate comes through a pmos in both branches (or an nmos in both), as
* the pass gate's pmos passes what the first inverter's pmos makes, and both branches
* end in the same inverter on the same load. So the reversal after a rising and after
* a falling input edge match at every corner, whatever the nmos to pmos strength.
* No cross-coupled pair: it fought the edges and is not needed to match them.
* ck0 input stage, 5u of gate on ck0
xsi0n ck0_i ck0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xsi0p ck0_i ck0 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
* ck0 buffer, two stages of like delay so its rise and fall match
xsj0n ck0_b ck0_i vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xsj0p ck0_b ck0_i vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1
* true branch, first inverter, sized to the pass gate's delay
xsa0n ck0_m ck0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsa0p ck0_m ck0_b vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1
* complement branch pass gate, about the inverter's n to p ratio
xsg0n ck0_b vdd ck0_d vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xsg0p ck0_b vss ck0_d vdd sg13_lv_pmos w=3.1u l=0.13u ng=1
* rail drivers, one each branch, equal, for six 3u gates
xsb0n ck0_p ck0_m vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb0p ck0_p ck0_m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xse0n ck0_n ck0_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xse0p ck0_n ck0_d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* ck90 input stage, 5u of gate on ck90
xsi9n ck90_i ck90 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xsi9p ck90_i ck90 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
* ck90 buffer, two stages of like delay so its rise and fall match
xsj9n ck90_b ck90_i vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xsj9p ck90_b ck90_i vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1
* true branch, first inverter, sized to the pass gate's delay
xsa9n ck90_m ck90_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsa9p ck90_m ck90_b vdd vdd sg13_lv_pmos w=3.7u l=0.13u ng=1
* complement branch pass gate, about the inverter's n to p ratio
xsg9n ck90_b vdd ck90_d vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xsg9p ck90_b vss ck90_d vdd sg13_lv_pmos w=3.1u l=0.13u ng=1
* rail drivers, one each branch, equal, for six 3u gates
xsb9n ck90_p ck90_m vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb9p ck90_p ck90_m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xse9n ck90_n ck90_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xse9p ck90_n ck90_d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* current direction, XOR and XNOR of ck0 and ck90, one for each bridge half
* Both gates rise through a mirrored pull-up and fall through a bottom nmos, so any
* rise-fall difference, theirs or the predrivers', moves the two halves in opposite
* directions and cancels in the coil voltage.
* forward = not (ck0 ck90 + ck0_n ck90_n)
xfa1 forward ck0_p fa_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xfa2 fa_1 ck90_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xfa3 forward ck0_n fa_2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xfa4 fa_2 ck90_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xfa5 fa_3 ck0_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xfa6 fa_3 ck90_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xfa7 forward ck0_n fa_3 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xfa8 forward ck90_n fa_3 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xfa9 fa_4 ck0_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xfa10 fa_4 ck90_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xfa11 forward ck0_p fa_4 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xfa12 forward ck90_p fa_4 vdd sg13_lv_pmos w=3u l=0.13u ng=1
* reverse = not (ck90_n ck0 + ck90 ck0_n)
* ck0 edges pull reverse down, so ck0 sits at the bottom of each stack, as ck90 does in forward.
xra1 reverse ck90_n ra_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xra2 ra_1 ck0_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xra3 reverse ck90_p ra_2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xra4 ra_2 ck0_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xra5 ra_3 ck0_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xra6 ra_3 ck90_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xra7 reverse ck0_n ra_3 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xra8 reverse ck90_p ra_3 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xra9 ra_4 ck0_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xra10 ra_4 ck90_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xra11 reverse ck0_p ra_4 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xra12 reverse ck90_n ra_4 vdd sg13_lv_pmos w=3u l=0.13u ng=1

* predrivers, fan-out about 4
xpp1 reverse_1 reverse vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpp2 reverse_1 reverse vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xpp3 gate_p reverse_1 vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xpp4 gate_p reverse_1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4
xpn1 forward_1 forward vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpn2 forward_1 forward vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xpn3 gate_n forward_1 vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xpn4 gate_n forward_1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4

* bridge, bridge_p follows forward
* About 35 ohm pmos and 25 ohm nmos at tt with 0.25 V across (tables/ron_tt.csv).
* The series resistors set the rest of the 150 ohm, so the drain of an off switch
* stays within one switch drop of its rail while the coil current reverses.
xmpp bridge_p gate_p vdd vdd sg13_lv_pmos w=68u l=0.13u ng=24
xmnp bridge_p gate_p vss vss sg13_lv_nmos w=30u l=0.13u ng=10
xmpn bridge_n gate_n vdd vdd sg13_lv_pmos w=68u l=0.13u ng=24
xmnn bridge_n gate_n vss vss sg13_lv_nmos w=30u l=0.13u ng=10

* series resistors, 2 x 31 ohm
xrsp bridge_p coil_p vss rppd w=15u l=1.7u b=0
xrsn bridge_n coil_n vss rppd w=15u l=1.7u b=0

* wire loads
xwbp bridge_p vss cparasitic c=20f
xwbn bridge_n vss cparasitic c=20f
xwcp coil_p vss cparasitic c=10f
xwcn coil_n vss cparasitic c=10f
xwgp gate_p vss cparasitic c=5f
xwgn gate_n vss cparasitic c=5f
xwf forward vss cparasitic c=3f
xwr reverse vss cparasitic c=3f
* phase rails to both gates, equal so the branches stay matched
xw0p ck0_p vss cparasitic c=2f
xw0n ck0_n vss cparasitic c=2f
xw9p ck90_p vss cparasitic c=2f
xw9n ck90_n vss cparasitic c=2f
.ends clk_driver
