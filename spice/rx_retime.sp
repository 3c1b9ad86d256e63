* rx_retime: both slicer bits onto the falling edge of i
.subckt rx_retime qa qb i d0 d1 vdd vss

* Each bit is taken half a period of i after its StrongARM clock falls: qa on the
* rising edge of the local clock ck, qb on its falling edge. clk_a rises one
* rx_timing delay after q rises and clk_b after q falls, and ck is i through a
* copy of that delay and two inverters, so both captures fall 937.5 ps plus
* two gates after their slicer clock rises: 757 to 834 ps after the decision
* and 356 to 375 ps before the next one over corner. A latch open while ck is
* low then hands both bits out together: d0 and d1 change just after ck falls
* (230 to 535 ps after i falls over corner) and hold for one period of i.
* d0 is integrator A's bit (the earlier UI of the pair), d1 that of the
* UI after it, from integrator B.
* Clocked-inverter latches, each node dynamic for at most 625 ps.
* Junction areas are computed by the kit model from w and ng (as, ad = 0).

* local clock: a copy of one rx_timing path (two splitter stages, NAND2 and
* driver with 20 fF), so that ck follows the slicer clocks over corner
xr1p r1 i vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1n r1 i vss vss sg13_lv_nmos w=0.6u l=0.13u
xr2p r2 r1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xr2n r2 r1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xr3p r3 r2 vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xr4p r3 vdd vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xr3n r3 r2 r5 vss sg13_lv_nmos w=1.2u l=0.13u
xr4n r5 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u
xr6p r6 r3 vdd vdd sg13_lv_pmos w=2.6u l=0.13u
xr6n r6 r3 vss vss sg13_lv_nmos w=1.75u l=0.13u
xrc r6 vss cap_cmim w=3.6u l=3.6u

* clock phases: each drives five latch gates (about 3 unit inputs) and
* ckb also the ck inverter; 1.4 unit inverters keep the edges near 60 ps (tt)
xckbp ckb r6 vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xckbn ckb r6 vss vss sg13_lv_nmos w=0.7u l=0.13u
xckp ck ckb vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xckn ck ckb vss vss sg13_lv_nmos w=0.7u l=0.13u

* d0 from qa: open on ck low (capture on ck rising), open on ck high, open on
* ck low; qa sees a unit inverter's gate, the StrongARM's rated load
* stacked unit devices drive one latch input in about two unit delays
xa1 a1p qa vdd vdd sg13_lv_pmos w=1u l=0.13u
xa2 a1 ck a1p vdd sg13_lv_pmos w=1u l=0.13u
xa3 a1 ckb a1n vss sg13_lv_nmos w=0.5u l=0.13u
xa4 a1n qa vss vss sg13_lv_nmos w=0.5u l=0.13u
xa5 a2p a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xa6 a2 ckb a2p vdd sg13_lv_pmos w=1u l=0.13u
xa7 a2 ck a2n vss sg13_lv_nmos w=0.5u l=0.13u
xa8 a2n a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xa9 a3p a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xa10 a3 ck a3p vdd sg13_lv_pmos w=1u l=0.13u
xa11 a3 ckb a3n vss sg13_lv_nmos w=0.5u l=0.13u
xa12 a3n a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* output, 1.4 units into the next stage's input and wire
xa13 d0 a3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xa14 d0 a3 vss vss sg13_lv_nmos w=0.7u l=0.13u

* d1 from qb: unit input inverter (the rated load), open on ck high
* (capture on ck falling), open on ck low
xb1 bb qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2 bb qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xb3 b1p bb vdd vdd sg13_lv_pmos w=1u l=0.13u
xb4 b1 ckb b1p vdd sg13_lv_pmos w=1u l=0.13u
xb5 b1 ck b1n vss sg13_lv_nmos w=0.5u l=0.13u
xb6 b1n bb vss vss sg13_lv_nmos w=0.5u l=0.13u
xb7 b2p b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb8 b2 ck b2p vdd sg13_lv_pmos w=1u l=0.13u
xb9 b2 ckb b2n vss sg13_lv_nmos w=0.5u l=0.13u
xb10 b2n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb11 d1 b2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xb12 d1 b2 vss vss sg13_lv_nmos w=0.7u l=0.13u

* wire loads
xwck ck vss cparasitic c=3f
xwckb ckb vss cparasitic c=3f
xwd0 d0 vss cparasitic c=4f
xwd1 d1 vss cparasitic c=4f
.ends rx_retime
