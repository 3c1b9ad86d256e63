* rx_demux: 2:8 demultiplexer of the retimed pairs to the 200 MHz lane word
.subckt rx_demux d0 d1 i q7 q6 q5 q4 q3 q2 q1 q0 clk200 vdd vss

* The mirror of ser_tree: d0 and d1 (one pair each period of i, d0 the earlier
* bit) are split 1:2 at 400 MHz into four streams, and those 1:2 at 200 MHz into
* the word. q0 holds the earliest bit and q7 the latest; the word changes just
* after clk200 falls and is taken on the rising edge of clk200.
* c4 toggles on rising i. d0 and d1 change one rx_timing delay and four gates
* after i falls (230 to 535 ps over corner), so the first stage takes them
* after the divider's delay past rising i, about half a period from either change.
* c2 toggles on falling c4, half a c4 period after the first stage changes.
* The dividers have no reset; the logic finds the word boundary.
* Every latch is static: a clocked inverter, an inverter and a clocked keeper
* (0.3u/0.15u, off while the latch is open). Unit stacks (1u/0.5u) drive one
* latch input in about two unit delays (tables/delay_ss.csv: 67 to 71 ps a
* unit at fan-out 1), against 625 ps half periods at 800 MHz.
* Junction areas are computed by the kit model from w and ng (as, ad = 0).

* i as c8 and its complement; a unit input on i, the load rx_retime also puts there
xi1p c8b i vdd vdd sg13_lv_pmos w=1u l=0.13u
xi1n c8b i vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p c8 c8b vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n c8 c8b vss vss sg13_lv_nmos w=0.5u l=0.13u

* 400 MHz divider: flip-flop on rising c8, fed its own complement (the slave's
* held node)
* latch v4m: open while c8 is low; stack, output 1u/0.5u, keeper
xv4m1 v4m_a v4s_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xv4m2 v4m_s c8 v4m_a vdd sg13_lv_pmos w=1u l=0.13u
xv4m3 v4m_s c8b v4m_b vss sg13_lv_nmos w=0.5u l=0.13u
xv4m4 v4m_b v4s_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xv4m5 v4m v4m_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xv4m6 v4m v4m_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xv4m7 v4m_c v4m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xv4m8 v4m_s c8b v4m_c vdd sg13_lv_pmos w=0.3u l=0.13u
xv4m9 v4m_s c8 v4m_d vss sg13_lv_nmos w=0.15u l=0.13u
xv4m10 v4m_d v4m vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch v4s: open while c8 is high; stack, output 1u/0.5u, keeper
xv4s1 v4s_a v4m vdd vdd sg13_lv_pmos w=1u l=0.13u
xv4s2 v4s_s c8b v4s_a vdd sg13_lv_pmos w=1u l=0.13u
xv4s3 v4s_s c8 v4s_b vss sg13_lv_nmos w=0.5u l=0.13u
xv4s4 v4s_b v4m vss vss sg13_lv_nmos w=0.5u l=0.13u
xv4s5 t4 v4s_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xv4s6 t4 v4s_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xv4s7 v4s_c t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xv4s8 v4s_s c8 v4s_c vdd sg13_lv_pmos w=0.3u l=0.13u
xv4s9 v4s_s c8b v4s_d vss sg13_lv_nmos w=0.15u l=0.13u
xv4s10 v4s_d t4 vss vss sg13_lv_nmos w=0.15u l=0.13u
* c4 phases: twelve latches on each (about 8 unit inputs), 2 units a side
xc4bp c4b t4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xc4bn c4b t4 vss vss sg13_lv_nmos w=1u l=0.13u
xc4p c4 c4b vdd vdd sg13_lv_pmos w=2u l=0.13u
xc4n c4 c4b vss vss sg13_lv_nmos w=1u l=0.13u

* 200 MHz divider: flip-flop on falling c4
* latch v2m: open while c4 is high; stack, output 1u/0.5u, keeper
xv2m1 v2m_a v2s_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xv2m2 v2m_s c4b v2m_a vdd sg13_lv_pmos w=1u l=0.13u
xv2m3 v2m_s c4 v2m_b vss sg13_lv_nmos w=0.5u l=0.13u
xv2m4 v2m_b v2s_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xv2m5 v2m v2m_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xv2m6 v2m v2m_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xv2m7 v2m_c v2m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xv2m8 v2m_s c4 v2m_c vdd sg13_lv_pmos w=0.3u l=0.13u
xv2m9 v2m_s c4b v2m_d vss sg13_lv_nmos w=0.15u l=0.13u
xv2m10 v2m_d v2m vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch v2s: open while c4 is low; stack, output 1u/0.5u, keeper
xv2s1 v2s_a v2m vdd vdd sg13_lv_pmos w=1u l=0.13u
xv2s2 v2s_s c4 v2s_a vdd sg13_lv_pmos w=1u l=0.13u
xv2s3 v2s_s c4b v2s_b vss sg13_lv_nmos w=0.5u l=0.13u
xv2s4 v2s_b v2m vss vss sg13_lv_nmos w=0.5u l=0.13u
xv2s5 t2 v2s_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xv2s6 t2 v2s_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xv2s7 v2s_c t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xv2s8 v2s_s c4b v2s_c vdd sg13_lv_pmos w=0.3u l=0.13u
xv2s9 v2s_s c4 v2s_d vss sg13_lv_nmos w=0.15u l=0.13u
xv2s10 v2s_d t2 vss vss sg13_lv_nmos w=0.15u l=0.13u
* c2 phases: twenty latches and the clk200 driver on each (about 14 unit
* inputs), 3 units a side
xc2bp c2b t2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xc2bn c2b t2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xc2p c2 c2b vdd vdd sg13_lv_pmos w=3u l=0.13u
xc2n c2 c2b vss vss sg13_lv_nmos w=1.5u l=0.13u
* clk200 rises as c2 falls, 2.5 ns after the word changes; 2 units into
* the logic's clock input and wire
xckp clk200 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xckn clk200 c2 vss vss sg13_lv_nmos w=1u l=0.13u

* 2:4 at 400 MHz: each input taken on rising c4 (even) and on falling c4
* (odd, then carried to the rising edge), so both change as c4 rises and
* the odd stream holds the earlier bit
* d0, even
* latch ed0a: open while c4 is low; stack, output 1u/0.5u, keeper
xed0a1 ed0a_a d0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0a2 ed0a_s c4 ed0a_a vdd sg13_lv_pmos w=1u l=0.13u
xed0a3 ed0a_s c4b ed0a_b vss sg13_lv_nmos w=0.5u l=0.13u
xed0a4 ed0a_b d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0a5 ed0a ed0a_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0a6 ed0a ed0a_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0a7 ed0a_c ed0a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed0a8 ed0a_s c4b ed0a_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed0a9 ed0a_s c4 ed0a_d vss sg13_lv_nmos w=0.15u l=0.13u
xed0a10 ed0a_d ed0a vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch ed0b: open while c4 is high; stack, output 1u/0.5u, keeper
xed0b1 ed0b_a ed0a vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0b2 ed0b_s c4b ed0b_a vdd sg13_lv_pmos w=1u l=0.13u
xed0b3 ed0b_s c4 ed0b_b vss sg13_lv_nmos w=0.5u l=0.13u
xed0b4 ed0b_b ed0a vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0b5 d0e ed0b_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0b6 d0e ed0b_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0b7 ed0b_c d0e vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed0b8 ed0b_s c4 ed0b_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed0b9 ed0b_s c4b ed0b_d vss sg13_lv_nmos w=0.15u l=0.13u
xed0b10 ed0b_d d0e vss vss sg13_lv_nmos w=0.15u l=0.13u
* d0, odd
* latch od0a: open while c4 is high; stack, output 1u/0.5u, keeper
xod0a1 od0a_a d0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0a2 od0a_s c4b od0a_a vdd sg13_lv_pmos w=1u l=0.13u
xod0a3 od0a_s c4 od0a_b vss sg13_lv_nmos w=0.5u l=0.13u
xod0a4 od0a_b d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0a5 od0a od0a_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0a6 od0a od0a_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0a7 od0a_c od0a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod0a8 od0a_s c4 od0a_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod0a9 od0a_s c4b od0a_d vss sg13_lv_nmos w=0.15u l=0.13u
xod0a10 od0a_d od0a vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od0b: open while c4 is low; stack, output 1u/0.5u, keeper
xod0b1 od0b_a od0a vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0b2 od0b_s c4 od0b_a vdd sg13_lv_pmos w=1u l=0.13u
xod0b3 od0b_s c4b od0b_b vss sg13_lv_nmos w=0.5u l=0.13u
xod0b4 od0b_b od0a vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0b5 od0b od0b_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0b6 od0b od0b_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0b7 od0b_c od0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod0b8 od0b_s c4b od0b_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod0b9 od0b_s c4 od0b_d vss sg13_lv_nmos w=0.15u l=0.13u
xod0b10 od0b_d od0b vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od0c: open while c4 is high; stack, output 1u/0.5u, keeper
xod0c1 od0c_a od0b vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0c2 od0c_s c4b od0c_a vdd sg13_lv_pmos w=1u l=0.13u
xod0c3 od0c_s c4 od0c_b vss sg13_lv_nmos w=0.5u l=0.13u
xod0c4 od0c_b od0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0c5 d0o od0c_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0c6 d0o od0c_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0c7 od0c_c d0o vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod0c8 od0c_s c4 od0c_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod0c9 od0c_s c4b od0c_d vss sg13_lv_nmos w=0.15u l=0.13u
xod0c10 od0c_d d0o vss vss sg13_lv_nmos w=0.15u l=0.13u
* d1, even
* latch ed1a: open while c4 is low; stack, output 1u/0.5u, keeper
xed1a1 ed1a_a d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1a2 ed1a_s c4 ed1a_a vdd sg13_lv_pmos w=1u l=0.13u
xed1a3 ed1a_s c4b ed1a_b vss sg13_lv_nmos w=0.5u l=0.13u
xed1a4 ed1a_b d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1a5 ed1a ed1a_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1a6 ed1a ed1a_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1a7 ed1a_c ed1a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed1a8 ed1a_s c4b ed1a_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed1a9 ed1a_s c4 ed1a_d vss sg13_lv_nmos w=0.15u l=0.13u
xed1a10 ed1a_d ed1a vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch ed1b: open while c4 is high; stack, output 1u/0.5u, keeper
xed1b1 ed1b_a ed1a vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1b2 ed1b_s c4b ed1b_a vdd sg13_lv_pmos w=1u l=0.13u
xed1b3 ed1b_s c4 ed1b_b vss sg13_lv_nmos w=0.5u l=0.13u
xed1b4 ed1b_b ed1a vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1b5 d1e ed1b_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1b6 d1e ed1b_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1b7 ed1b_c d1e vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed1b8 ed1b_s c4 ed1b_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed1b9 ed1b_s c4b ed1b_d vss sg13_lv_nmos w=0.15u l=0.13u
xed1b10 ed1b_d d1e vss vss sg13_lv_nmos w=0.15u l=0.13u
* d1, odd
* latch od1a: open while c4 is high; stack, output 1u/0.5u, keeper
xod1a1 od1a_a d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1a2 od1a_s c4b od1a_a vdd sg13_lv_pmos w=1u l=0.13u
xod1a3 od1a_s c4 od1a_b vss sg13_lv_nmos w=0.5u l=0.13u
xod1a4 od1a_b d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1a5 od1a od1a_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1a6 od1a od1a_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1a7 od1a_c od1a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod1a8 od1a_s c4 od1a_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod1a9 od1a_s c4b od1a_d vss sg13_lv_nmos w=0.15u l=0.13u
xod1a10 od1a_d od1a vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od1b: open while c4 is low; stack, output 1u/0.5u, keeper
xod1b1 od1b_a od1a vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1b2 od1b_s c4 od1b_a vdd sg13_lv_pmos w=1u l=0.13u
xod1b3 od1b_s c4b od1b_b vss sg13_lv_nmos w=0.5u l=0.13u
xod1b4 od1b_b od1a vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1b5 od1b od1b_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1b6 od1b od1b_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1b7 od1b_c od1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod1b8 od1b_s c4b od1b_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod1b9 od1b_s c4 od1b_d vss sg13_lv_nmos w=0.15u l=0.13u
xod1b10 od1b_d od1b vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od1c: open while c4 is high; stack, output 1u/0.5u, keeper
xod1c1 od1c_a od1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1c2 od1c_s c4b od1c_a vdd sg13_lv_pmos w=1u l=0.13u
xod1c3 od1c_s c4 od1c_b vss sg13_lv_nmos w=0.5u l=0.13u
xod1c4 od1c_b od1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1c5 d1o od1c_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1c6 d1o od1c_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1c7 od1c_c d1o vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod1c8 od1c_s c4 od1c_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod1c9 od1c_s c4b od1c_d vss sg13_lv_nmos w=0.15u l=0.13u
xod1c10 od1c_d d1o vss vss sg13_lv_nmos w=0.15u l=0.13u

* 4:8 at 200 MHz, the same split on c2: the odd halves hold the earlier
* four bits (q0 to q3), the even halves the later four (q4 to q7)
* stream order in time: d0o, d1o, d0e, d1e
* d0o, even to q4
* latch ed0oa: open while c2 is low; stack, output 1u/0.5u, keeper
xed0oa1 ed0oa_a d0o vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0oa2 ed0oa_s c2 ed0oa_a vdd sg13_lv_pmos w=1u l=0.13u
xed0oa3 ed0oa_s c2b ed0oa_b vss sg13_lv_nmos w=0.5u l=0.13u
xed0oa4 ed0oa_b d0o vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0oa5 ed0oa ed0oa_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0oa6 ed0oa ed0oa_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0oa7 ed0oa_c ed0oa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed0oa8 ed0oa_s c2b ed0oa_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed0oa9 ed0oa_s c2 ed0oa_d vss sg13_lv_nmos w=0.15u l=0.13u
xed0oa10 ed0oa_d ed0oa vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch ed0ob: open while c2 is high; stack, output 1.4u/0.7u, keeper
xed0ob1 ed0ob_a ed0oa vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0ob2 ed0ob_s c2b ed0ob_a vdd sg13_lv_pmos w=1u l=0.13u
xed0ob3 ed0ob_s c2 ed0ob_b vss sg13_lv_nmos w=0.5u l=0.13u
xed0ob4 ed0ob_b ed0oa vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0ob5 q4 ed0ob_s vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xed0ob6 q4 ed0ob_s vss vss sg13_lv_nmos w=0.7u l=0.13u
xed0ob7 ed0ob_c q4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed0ob8 ed0ob_s c2 ed0ob_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed0ob9 ed0ob_s c2b ed0ob_d vss sg13_lv_nmos w=0.15u l=0.13u
xed0ob10 ed0ob_d q4 vss vss sg13_lv_nmos w=0.15u l=0.13u
* d0o, odd to q0
* latch od0oa: open while c2 is high; stack, output 1u/0.5u, keeper
xod0oa1 od0oa_a d0o vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0oa2 od0oa_s c2b od0oa_a vdd sg13_lv_pmos w=1u l=0.13u
xod0oa3 od0oa_s c2 od0oa_b vss sg13_lv_nmos w=0.5u l=0.13u
xod0oa4 od0oa_b d0o vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0oa5 od0oa od0oa_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0oa6 od0oa od0oa_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0oa7 od0oa_c od0oa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod0oa8 od0oa_s c2 od0oa_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod0oa9 od0oa_s c2b od0oa_d vss sg13_lv_nmos w=0.15u l=0.13u
xod0oa10 od0oa_d od0oa vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od0ob: open while c2 is low; stack, output 1u/0.5u, keeper
xod0ob1 od0ob_a od0oa vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0ob2 od0ob_s c2 od0ob_a vdd sg13_lv_pmos w=1u l=0.13u
xod0ob3 od0ob_s c2b od0ob_b vss sg13_lv_nmos w=0.5u l=0.13u
xod0ob4 od0ob_b od0oa vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0ob5 od0ob od0ob_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0ob6 od0ob od0ob_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0ob7 od0ob_c od0ob vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod0ob8 od0ob_s c2b od0ob_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod0ob9 od0ob_s c2 od0ob_d vss sg13_lv_nmos w=0.15u l=0.13u
xod0ob10 od0ob_d od0ob vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od0oc: open while c2 is high; stack, output 1.4u/0.7u, keeper
xod0oc1 od0oc_a od0ob vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0oc2 od0oc_s c2b od0oc_a vdd sg13_lv_pmos w=1u l=0.13u
xod0oc3 od0oc_s c2 od0oc_b vss sg13_lv_nmos w=0.5u l=0.13u
xod0oc4 od0oc_b od0ob vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0oc5 q0 od0oc_s vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xod0oc6 q0 od0oc_s vss vss sg13_lv_nmos w=0.7u l=0.13u
xod0oc7 od0oc_c q0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod0oc8 od0oc_s c2 od0oc_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod0oc9 od0oc_s c2b od0oc_d vss sg13_lv_nmos w=0.15u l=0.13u
xod0oc10 od0oc_d q0 vss vss sg13_lv_nmos w=0.15u l=0.13u
* d1o, even to q5
* latch ed1oa: open while c2 is low; stack, output 1u/0.5u, keeper
xed1oa1 ed1oa_a d1o vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1oa2 ed1oa_s c2 ed1oa_a vdd sg13_lv_pmos w=1u l=0.13u
xed1oa3 ed1oa_s c2b ed1oa_b vss sg13_lv_nmos w=0.5u l=0.13u
xed1oa4 ed1oa_b d1o vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1oa5 ed1oa ed1oa_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1oa6 ed1oa ed1oa_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1oa7 ed1oa_c ed1oa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed1oa8 ed1oa_s c2b ed1oa_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed1oa9 ed1oa_s c2 ed1oa_d vss sg13_lv_nmos w=0.15u l=0.13u
xed1oa10 ed1oa_d ed1oa vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch ed1ob: open while c2 is high; stack, output 1.4u/0.7u, keeper
xed1ob1 ed1ob_a ed1oa vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1ob2 ed1ob_s c2b ed1ob_a vdd sg13_lv_pmos w=1u l=0.13u
xed1ob3 ed1ob_s c2 ed1ob_b vss sg13_lv_nmos w=0.5u l=0.13u
xed1ob4 ed1ob_b ed1oa vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1ob5 q5 ed1ob_s vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xed1ob6 q5 ed1ob_s vss vss sg13_lv_nmos w=0.7u l=0.13u
xed1ob7 ed1ob_c q5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed1ob8 ed1ob_s c2 ed1ob_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed1ob9 ed1ob_s c2b ed1ob_d vss sg13_lv_nmos w=0.15u l=0.13u
xed1ob10 ed1ob_d q5 vss vss sg13_lv_nmos w=0.15u l=0.13u
* d1o, odd to q1
* latch od1oa: open while c2 is high; stack, output 1u/0.5u, keeper
xod1oa1 od1oa_a d1o vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1oa2 od1oa_s c2b od1oa_a vdd sg13_lv_pmos w=1u l=0.13u
xod1oa3 od1oa_s c2 od1oa_b vss sg13_lv_nmos w=0.5u l=0.13u
xod1oa4 od1oa_b d1o vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1oa5 od1oa od1oa_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1oa6 od1oa od1oa_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1oa7 od1oa_c od1oa vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod1oa8 od1oa_s c2 od1oa_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod1oa9 od1oa_s c2b od1oa_d vss sg13_lv_nmos w=0.15u l=0.13u
xod1oa10 od1oa_d od1oa vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od1ob: open while c2 is low; stack, output 1u/0.5u, keeper
xod1ob1 od1ob_a od1oa vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1ob2 od1ob_s c2 od1ob_a vdd sg13_lv_pmos w=1u l=0.13u
xod1ob3 od1ob_s c2b od1ob_b vss sg13_lv_nmos w=0.5u l=0.13u
xod1ob4 od1ob_b od1oa vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1ob5 od1ob od1ob_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1ob6 od1ob od1ob_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1ob7 od1ob_c od1ob vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod1ob8 od1ob_s c2b od1ob_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod1ob9 od1ob_s c2 od1ob_d vss sg13_lv_nmos w=0.15u l=0.13u
xod1ob10 od1ob_d od1ob vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od1oc: open while c2 is high; stack, output 1.4u/0.7u, keeper
xod1oc1 od1oc_a od1ob vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1oc2 od1oc_s c2b od1oc_a vdd sg13_lv_pmos w=1u l=0.13u
xod1oc3 od1oc_s c2 od1oc_b vss sg13_lv_nmos w=0.5u l=0.13u
xod1oc4 od1oc_b od1ob vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1oc5 q1 od1oc_s vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xod1oc6 q1 od1oc_s vss vss sg13_lv_nmos w=0.7u l=0.13u
xod1oc7 od1oc_c q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod1oc8 od1oc_s c2 od1oc_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod1oc9 od1oc_s c2b od1oc_d vss sg13_lv_nmos w=0.15u l=0.13u
xod1oc10 od1oc_d q1 vss vss sg13_lv_nmos w=0.15u l=0.13u
* d0e, even to q6
* latch ed0ea: open while c2 is low; stack, output 1u/0.5u, keeper
xed0ea1 ed0ea_a d0e vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0ea2 ed0ea_s c2 ed0ea_a vdd sg13_lv_pmos w=1u l=0.13u
xed0ea3 ed0ea_s c2b ed0ea_b vss sg13_lv_nmos w=0.5u l=0.13u
xed0ea4 ed0ea_b d0e vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0ea5 ed0ea ed0ea_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0ea6 ed0ea ed0ea_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0ea7 ed0ea_c ed0ea vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed0ea8 ed0ea_s c2b ed0ea_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed0ea9 ed0ea_s c2 ed0ea_d vss sg13_lv_nmos w=0.15u l=0.13u
xed0ea10 ed0ea_d ed0ea vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch ed0eb: open while c2 is high; stack, output 1.4u/0.7u, keeper
xed0eb1 ed0eb_a ed0ea vdd vdd sg13_lv_pmos w=1u l=0.13u
xed0eb2 ed0eb_s c2b ed0eb_a vdd sg13_lv_pmos w=1u l=0.13u
xed0eb3 ed0eb_s c2 ed0eb_b vss sg13_lv_nmos w=0.5u l=0.13u
xed0eb4 ed0eb_b ed0ea vss vss sg13_lv_nmos w=0.5u l=0.13u
xed0eb5 q6 ed0eb_s vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xed0eb6 q6 ed0eb_s vss vss sg13_lv_nmos w=0.7u l=0.13u
xed0eb7 ed0eb_c q6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed0eb8 ed0eb_s c2 ed0eb_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed0eb9 ed0eb_s c2b ed0eb_d vss sg13_lv_nmos w=0.15u l=0.13u
xed0eb10 ed0eb_d q6 vss vss sg13_lv_nmos w=0.15u l=0.13u
* d0e, odd to q2
* latch od0ea: open while c2 is high; stack, output 1u/0.5u, keeper
xod0ea1 od0ea_a d0e vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0ea2 od0ea_s c2b od0ea_a vdd sg13_lv_pmos w=1u l=0.13u
xod0ea3 od0ea_s c2 od0ea_b vss sg13_lv_nmos w=0.5u l=0.13u
xod0ea4 od0ea_b d0e vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0ea5 od0ea od0ea_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0ea6 od0ea od0ea_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0ea7 od0ea_c od0ea vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod0ea8 od0ea_s c2 od0ea_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod0ea9 od0ea_s c2b od0ea_d vss sg13_lv_nmos w=0.15u l=0.13u
xod0ea10 od0ea_d od0ea vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od0eb: open while c2 is low; stack, output 1u/0.5u, keeper
xod0eb1 od0eb_a od0ea vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0eb2 od0eb_s c2 od0eb_a vdd sg13_lv_pmos w=1u l=0.13u
xod0eb3 od0eb_s c2b od0eb_b vss sg13_lv_nmos w=0.5u l=0.13u
xod0eb4 od0eb_b od0ea vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0eb5 od0eb od0eb_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0eb6 od0eb od0eb_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0eb7 od0eb_c od0eb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod0eb8 od0eb_s c2b od0eb_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod0eb9 od0eb_s c2 od0eb_d vss sg13_lv_nmos w=0.15u l=0.13u
xod0eb10 od0eb_d od0eb vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od0ec: open while c2 is high; stack, output 1.4u/0.7u, keeper
xod0ec1 od0ec_a od0eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xod0ec2 od0ec_s c2b od0ec_a vdd sg13_lv_pmos w=1u l=0.13u
xod0ec3 od0ec_s c2 od0ec_b vss sg13_lv_nmos w=0.5u l=0.13u
xod0ec4 od0ec_b od0eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xod0ec5 q2 od0ec_s vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xod0ec6 q2 od0ec_s vss vss sg13_lv_nmos w=0.7u l=0.13u
xod0ec7 od0ec_c q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod0ec8 od0ec_s c2 od0ec_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod0ec9 od0ec_s c2b od0ec_d vss sg13_lv_nmos w=0.15u l=0.13u
xod0ec10 od0ec_d q2 vss vss sg13_lv_nmos w=0.15u l=0.13u
* d1e, even to q7
* latch ed1ea: open while c2 is low; stack, output 1u/0.5u, keeper
xed1ea1 ed1ea_a d1e vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1ea2 ed1ea_s c2 ed1ea_a vdd sg13_lv_pmos w=1u l=0.13u
xed1ea3 ed1ea_s c2b ed1ea_b vss sg13_lv_nmos w=0.5u l=0.13u
xed1ea4 ed1ea_b d1e vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1ea5 ed1ea ed1ea_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1ea6 ed1ea ed1ea_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1ea7 ed1ea_c ed1ea vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed1ea8 ed1ea_s c2b ed1ea_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed1ea9 ed1ea_s c2 ed1ea_d vss sg13_lv_nmos w=0.15u l=0.13u
xed1ea10 ed1ea_d ed1ea vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch ed1eb: open while c2 is high; stack, output 1.4u/0.7u, keeper
xed1eb1 ed1eb_a ed1ea vdd vdd sg13_lv_pmos w=1u l=0.13u
xed1eb2 ed1eb_s c2b ed1eb_a vdd sg13_lv_pmos w=1u l=0.13u
xed1eb3 ed1eb_s c2 ed1eb_b vss sg13_lv_nmos w=0.5u l=0.13u
xed1eb4 ed1eb_b ed1ea vss vss sg13_lv_nmos w=0.5u l=0.13u
xed1eb5 q7 ed1eb_s vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xed1eb6 q7 ed1eb_s vss vss sg13_lv_nmos w=0.7u l=0.13u
xed1eb7 ed1eb_c q7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xed1eb8 ed1eb_s c2 ed1eb_c vdd sg13_lv_pmos w=0.3u l=0.13u
xed1eb9 ed1eb_s c2b ed1eb_d vss sg13_lv_nmos w=0.15u l=0.13u
xed1eb10 ed1eb_d q7 vss vss sg13_lv_nmos w=0.15u l=0.13u
* d1e, odd to q3
* latch od1ea: open while c2 is high; stack, output 1u/0.5u, keeper
xod1ea1 od1ea_a d1e vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1ea2 od1ea_s c2b od1ea_a vdd sg13_lv_pmos w=1u l=0.13u
xod1ea3 od1ea_s c2 od1ea_b vss sg13_lv_nmos w=0.5u l=0.13u
xod1ea4 od1ea_b d1e vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1ea5 od1ea od1ea_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1ea6 od1ea od1ea_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1ea7 od1ea_c od1ea vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod1ea8 od1ea_s c2 od1ea_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod1ea9 od1ea_s c2b od1ea_d vss sg13_lv_nmos w=0.15u l=0.13u
xod1ea10 od1ea_d od1ea vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od1eb: open while c2 is low; stack, output 1u/0.5u, keeper
xod1eb1 od1eb_a od1ea vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1eb2 od1eb_s c2 od1eb_a vdd sg13_lv_pmos w=1u l=0.13u
xod1eb3 od1eb_s c2b od1eb_b vss sg13_lv_nmos w=0.5u l=0.13u
xod1eb4 od1eb_b od1ea vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1eb5 od1eb od1eb_s vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1eb6 od1eb od1eb_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1eb7 od1eb_c od1eb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod1eb8 od1eb_s c2b od1eb_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod1eb9 od1eb_s c2 od1eb_d vss sg13_lv_nmos w=0.15u l=0.13u
xod1eb10 od1eb_d od1eb vss vss sg13_lv_nmos w=0.15u l=0.13u
* latch od1ec: open while c2 is high; stack, output 1.4u/0.7u, keeper
xod1ec1 od1ec_a od1eb vdd vdd sg13_lv_pmos w=1u l=0.13u
xod1ec2 od1ec_s c2b od1ec_a vdd sg13_lv_pmos w=1u l=0.13u
xod1ec3 od1ec_s c2 od1ec_b vss sg13_lv_nmos w=0.5u l=0.13u
xod1ec4 od1ec_b od1eb vss vss sg13_lv_nmos w=0.5u l=0.13u
xod1ec5 q3 od1ec_s vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xod1ec6 q3 od1ec_s vss vss sg13_lv_nmos w=0.7u l=0.13u
xod1ec7 od1ec_c q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xod1ec8 od1ec_s c2 od1ec_c vdd sg13_lv_pmos w=0.3u l=0.13u
xod1ec9 od1ec_s c2b od1ec_d vss sg13_lv_nmos w=0.15u l=0.13u
xod1ec10 od1ec_d q3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire loads
xwc4 c4 vss cparasitic c=6f
xwc4b c4b vss cparasitic c=6f
xwc2 c2 vss cparasitic c=10f
xwc2b c2b vss cparasitic c=10f
xwd0o d0o vss cparasitic c=3f
xwd1o d1o vss cparasitic c=3f
xwd0e d0e vss cparasitic c=3f
xwd1e d1e vss cparasitic c=3f
.ends rx_demux
