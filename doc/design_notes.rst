Design notes
=====

Channel
-------

The first coil_clamp used the kit's antenna diodes sized to 90 fF of junction capacitance. Their models scale the series resistance with area as well, so every size carries about 170 ps (n) and 116 ps (p) of RC, and the pair read 51 fF at 1 GHz and a 1.5 kohm shunt at 10 GHz in a .ac run. The clamp now uses the kit's pad diode pair (diodevss_2kv and diodevdd_2kv, 51.9 fF flat to 10 GHz) and 48 fF of pad metal, 99.9 fF at 0.6 V at tt.

The first mixed-mode conversion paired ports 0 with 2 and 1 with 3, and its Sdd21 differed from a direct differential drive of the same network by 137%. scikit-rf pairs neighbouring ports, so the ports stay in the order tx_p, tx_n, rx_p, rx_n, and every channel run checks Sdd21 against the direct drive (agreement within 1e-12 now).

Receiver clock path
-------------------

The forwarded clock arrives as a train of coil spikes, one at every reversal of the clock coil current, with alternating sign. clk_rx_amp turns them back into the 1.6 GHz clock, clk_spine carries it 3 mm to the sixteen lanes, and each lane delays it in its own deskew_line, divides it into i and q in rx_div2 and decodes the integrator and StrongARM phases in rx_timing. rx_retime takes each slicer bit half a period after its own StrongARM clock and hands both out on one edge, and rx_demux makes the 200 MHz lane word.

.. list-table:: Ports
   :header-rows: 1

   * - block
     - ports
     - notes
   * - clk_rx_amp
     - rx_p rx_n ck ckb vbn vcm vdd vss
     - ck falls on a positive spike (rx_p above rx_n) and rises on a negative one; 190 ohm across the inputs, 2 kohm rhigh from each input to vcm; 20 tail units of the rx_bias diode; ckb is loaded inside the block by a copy of the spine's input stage
   * - clk_spine
     - in out vdd vss
     - five 0.6 mm segments at 0.2 fF/um (120 fF each), the sixteen lane inputs sit on out
   * - deskew_line
     - in out code6 .. code0 vdd vss
     - code 0 is the shortest delay; input is one inverter (0.95/0.5 um); code bits are static CMOS levels
   * - rx_div2
     - ck i q vdd vss
     - i toggles on rising ck, q on falling ck; no reset
   * - rx_timing
     - i q int_a pre_a clk_a int_b pre_b clk_b vdd vss
     - all outputs true high except pre_a and pre_b (precharge while low); sized for 20 fF each
   * - rx_retime
     - qa qb i d0 d1 vdd vss
     - qa taken on the rising edge of the local clock ck, qb on its falling edge, both 937.5 ps plus two gates after their StrongARM clock rises; d0 (integrator A, the earlier UI) and d1 (B, the UI after it) change together one rx_timing delay and four gates (two clock inverters, the last latch and the output inverter) after i falls (231 to 262 ps ff, 326 to 373 ps tt, 466 to 533 ps ss) and hold for one period of i
   * - rx_demux
     - d0 d1 i q7 q6 q5 q4 q3 q2 q1 q0 clk200 vdd vss
     - 2:8 from the retimed pairs to the 200 MHz word; q0 holds the earliest bit (d0 of the oldest pair), q7 the latest (d1 of the newest); the word changes just after clk200 falls and is taken on the rising edge of clk200; dividers without reset, the logic finds the word boundary

Receiver
~~~~~~~~

A resistively loaded NMOS pair with 1 kohm of source degeneration (gain about 2) feeds a CML latch whose degenerated input pair (2 x 300 uA) works against a cross-coupled pair (400 uA). The latch flips near 0.4 V at its input and holds 0.3 V between spikes, so the ring that follows each spike (a third of it with the 190 ohm damping) does not flip it. Two mirror-loaded pairs, one per polarity, and cross-coupled buffers give ck and ckb, so that the rise of one and the fall of the other come from the same spike.

The first receiver had no damping across the coil. The coil and its port capacitance ring near 10 GHz, and the lobe after each spike was half the spike (0.65 V after 1.2 V at tt), which nearly flipped the latch. 190 ohm of rppd across the inputs brings the ring to a third of a 0.92 V spike.

The first preamplifier had no degeneration and clipped at 0.5 V, so the ring after a spike reached the latch at 58% of the spike and the latch held only 50 mV of margin between spikes. With 2 kohm of degeneration (gain 1.2) the margin grew to 0.11 V (ss) to 0.22 V (ff) on the bench source, but the clk_driver's own spikes, 0.23 V at ss with slower edges, then held only 0.12 V, and a 4 mA clock with 80 ps edges at ss no longer flipped the latch. At 1 kohm the margin on the bench source is 0.12 V (ss) to 0.24 V (ff), on the clk_driver 0.24 V (ss) to 0.38 V (ff), and the weakest clock that still toggles it at ss gives spikes between 0.20 V and 0.27 V (3 mA and 4 mA with 80 ps edges).

Deskew line
~~~~~~~~~~~

The line is 64 inverters (0.95/0.5 um) and a two-stage output buffer. Each node carries at most two units of switched cap_cmim, the capacitor's bottom plate switched to vss by an NMOS. code6 and code5 select three thermometer segments of 32 units (16 nodes each), and code4 down to code0 are binary (16, 8, 4, 2, 1 units). Every bit's units are split evenly between odd and even nodes, which carry opposite edges, so both clock edges see the same step.

The first line carried four units on each of 32 nodes. At ss and high codes a node could not finish its swing within half a 1.6 GHz period and the clock pulses died part way down the line. On a clock of exact 50 % duty, at two units per node the pulses pass at every code and corner, at the cost of twice the stages. A sustained duty error at the line's input narrows the pulses along the line and, when large enough, stops them at the top codes at ss: with ck90 25 ps late the spine's output was high for 286 ps of 625 and the pulses died between nodes 48 and 64 at code 127, while with ck90 15 ps late (300 ps high) the output was still high for 224 ps at code 127, and a 298 ps high time from an ideal source left 261 ps (the line with its input buffer, driven at fixed codes through the clock path from clk_driver or from the ideal source, hand runs). At ss and high codes the line still amplifies small differences, and the rising and falling delays differ by up to 9 ps at some codes.

A line with transmission-gate switches was tried next, since its LSB spreads less over corner (ss/ff 2.2 against 2.6). The gate's resistance leaves a slow tail on every node, and with two units per node the pulse width grew from node to node at ss until pulses vanished. The bottom-plate NMOS switch settles faster and was kept.

An off bottom plate floats. Its first falling edge pulls it about 1 V below ground, the switch then conducts and the plate settles near -0.35 V to 0.9 V, so at power-up (or after a bit turns off) the first pulses are slowed or swallowed, and the divider may start on either phase. The deskew bench therefore measures on the third input edge and looks for each output edge within half a period of the delay at the neighbouring code, instead of counting edges from time zero.

With one-unit and two-unit caps of exactly proportional size the carries into code2 and above (codes 3 to 4, 119 to 120 and so on) came out at 23.6 ps at ss, against a mean step of 18.7 ps. The one-unit caps were worth 3% less than half a two-unit cap, and a carry trades three of them for four units of code2. They are now 3% larger, and the worst step at ss is 22.0 ps. Spacer inverters between the bit groups and split half-units for code0 were also tried and did not lower it, since at ss and high codes the line amplifies small duty differences between codes.

.. list-table:: Deskew bench (benches/deskew.sp, 128 codes, both edges, schematic)
   :header-rows: 1

   * - corner
     - largest step (ps)
     - range (ps)
     - mean LSB (ps)
     - delay at code 0 (ps)
     - CPU (s)
   * - tt
     - 13.8
     - 1503
     - 11.8
     - 1950
     - 515
   * - ss
     - 22.0
     - 2379
     - 18.7
     - 2761
     - 690
   * - ff
     - 8.7
     - 929
     - 7.3
     - 1405
     - 472

The range at ff holds a whole eye (1 UI + 0.45 UI = 906 ps) with 23 ps to spare, short of the 1.09 ns target. The bench runs 128 transients of 4 to 7 ns on the 209-device line and its divider, which is why it takes several minutes rather than half of one (CPU times above are from a shared machine).

A one-code step in the running line swallowed clock edges. The step bench (benches/deskew_step.py, ss, 30 steps up and down across every binary and thermometer carry at random phases, code bits through 100 ohm with 35 ps edges) lost 2 to 4 edges in each group of steps across a carry into code4 or a segment on the first line, and gained one across the carry into code3 (a gap of 1265 ps in the output where 625 ps belonged, 15 to 16 at 8.4 ns), and the divider slipped. At a carry the line switches many units at once: 15 to 16 turns 15 units off in nodes 1 to 8 and 16 on in nodes 9 to 16, and 63 to 64 turns 31 units off in nodes 1 to 16 and 32 on in nodes 33 to 48. A pulse in flight where units turn off loses delay between its two edges and narrows; near 190 ps it died in the loaded nodes behind. Off plates also floated, and a switch that turned on took the plate's charge from a high node at once.

Three fixes failed. Slowing only the turn-on (about 1 ns) left the turn-off fast and the delay fell further before the new units came on (pulses of 148 ps). Slowing each bit's turn-off in proportion to its units (code4 over 10 ns, a segment over 20 ns) kept a lone bit gentle, but at a carry five bits turn off together, and the narrowest pulse was 197 ps (15 to 16) with one lost (63 to 64) until the times were doubled; that line was safe (narrowest 239 ps) but needed up to 12 ns to settle after a step. One shared current limit for all turn-offs let the small controls dump their charge into the shared node at once (narrowest 149 ps).

The line now interleaves its bits: in each eight nodes B S1 S2 S3 S1 B S3 S2 (B a binary node, S1 to S3 the three thermometer segments), and along the binary nodes code4 alternates with the lower bits and code3 with code2 to code0. A carry then turns units on and off in neighbouring nodes, so a pulse in flight gains about as much delay as it loses. Each bit still has half its units on odd and half on even nodes (code0, one unit, on an odd node). Each bottom plate also has a minimum PMOS to its own node on the same control, so an off plate follows its node and holds no charge, and the controls switch over about 0.5 ns so that a turn-on takes the plate's charge through the node's driver. On the step bench at ss the 30 steps lose and add no edge and the divider keeps its phase; the narrowest output pulse is 249 ps (15 to 16), 265 to 296 ps at the other carries (312.5 ps ideal), and the delay settles within 1 ns of a step (262 CPU s). A jump from code 127 to 0 in one step still narrows a pulse to 131 ps; the logic re-aligns words after such a jump anyway.

The hold PMOS add junction capacitance to every node: the line at code 64 is 2764 ps at tt in the clock path (2723 ps before), and the range at ff is 886 ps, 20 ps short of a whole eye (906 ps), where the first line had 929 ps.

At ss, 1.14 V and -40 C the first deskew bench, which started every code from its own operating point with the sparse solver and no starting guess, found none from code 63 down. The off plates were suspected, since a plate-hold PMOS pulls a plate only to about the PMOS threshold and the plate of a low node is then held by neither device. They are not the cause. The line alone (no divider) at code 63 finds no operating point with the sparse solver at -40 C, with the present holds and with a transmission gate from every plate to its node, and it converges at once with KLU or with the bench's starting guess. In the converged point every off plate of a low node sits at its node, 0.000 V at -40 C and 20 mV at 105 C (ss, code 0), held there by leakage. The deskew bench as it now stands (KLU, the starting guess, one running line) gives a largest step of 20.8 ps (codes 63 to 64, rising edge) and a range of 2302 ps at ss and -40 C (`signoff sim`), which the project rows deskew_step_cold and deskew_range_cold now hold.

A transmission-gate hold (a minimum nmos from each plate to its node, gated by the complement of its control taken after the control's driver) was measured and not kept. At ss and -40 C its largest step is 26.0 ps (codes 63 to 64, rising; 23.2 ps at 31 to 32 and 95 to 96), its range 2174 ps and its delay at code 0 3049 ps against 2838 ps. The hold's channel (about 0.3 fF from its gate area, an estimate) sits on its node whenever the hold is on, against about 4.5 fF that a two-unit cap switches, and the thermometer carries no longer match the binary units. On the step bench at ss it lost and added no edge and kept the divider's phase (narrowest pulse 225 ps). A hold that reaches both rails needs the unit caps matched again, at every corner, and the committed model tables rebuilt for the slower line.

.. list-table:: Deskew bench (benches/deskew.sp, 128 codes, both edges, interleaved line, schematic)
   :header-rows: 1

   * - corner
     - largest step (ps)
     - range (ps)
     - mean LSB (ps)
     - delay at code 0 (ps)
     - CPU (s)
   * - tt
     - 14.5
     - 1445
     - 11.4
     - 2060
     - 998
   * - ss
     - 22.9
     - 2294
     - 18.1
     - 2924
     - 1498
   * - ff
     - 8.7
     - 886
     - 7.0
     - 1482
     - 818

The CPU times are from a machine running about nine processes on eight cores; the first line's bench took 515, 690 and 472 s.

That deskew bench still started each of its 128 codes from an operating point. A running line that steps through the codes in one transient needs each code's edges to have left the nodes that the next step switches; with the bits interleaved every step touches the whole line, so each code costs a whole line delay in one transient as well, and the sweep is no cheaper. Keeping bits 0 to 3 interleaved among themselves in the first 16 nodes would let 120 of the 127 steps follow after a 16-node transit (about 330 ns at ss against about 750), at the price of an uninterleaved code4 and segment carry.

In the lane the line is driven by clk_spine, not by an ideal source. At ss the spine's output rises in 91 ps and falls in 79 ps (20 to 80 %) and is high for 320 ps of 625, and the bench had driven the line from a 50 % pulse with 35 ps edges through 100 ohm. Driven from the spine, the line stepped 27.5 ps at ss (deskew bench below on the line before the fix, `python3 -m sikir.spice` by hand), against at most 25 ps. Fixed-code runs by hand at ss put the step at codes 111 to 112, 27.3 ps on the rising edge and 16.2 ps on the falling one, with the line's output high for 305.4 and then 294.4 ps. The same two codes driven from an ideal source of the same 320 ps high time gave 334.4 and 332.6 ps, and from a 50 % source with 150 ps edges 311.9 and 310.5 ps, so the shape of the spine's edges, not its duty, moved the output duty once node 1's code4 cap switched in. An unloaded two-inverter buffer now drives node 1, so the first loaded stage sees a sharp edge whatever the spine's edges are like. In fixed-code runs from the spine over all 128 codes at ss the largest step is then 21.0 ps (codes 95 to 96, rising edge), and codes 111 to 112 step 19.3 and 17.1 ps. Stronger stage inverters (1.2/0.63 and 1.45/0.76 um) also kept the steps under 25 ps at the 18 codes around the carries that were run for them, but cut the LSB and the range at every corner, and a 1.3 um or a 0.8 um stage pmos made the steps larger (25.9 and 38.9 ps at codes 111 to 112). The buffer adds 75 ps at ss (54 ps at tt, 40 ps at ff) to every code's delay, and the committed model tables were rebuilt for it.

The deskew bench now drives the line as the lane does: ck0 and ck90 through 100 ohm with 35 ps edges into clk_driver, the clock coil pair with clamps, clk_rx_amp with its own rx_bias, and clk_spine with the fifteen other lanes' line inputs, and it measures from the spine output. At rest the coil current is steady and ck is held high, so the isolated edges fall, and the grid of the running clock's rising edges is taken from a short run of the running clock, which settles into its phase 80 ps later than the isolated edge predicts at ss.

.. list-table:: Deskew bench driven from the clock spine (benches/deskew.sp, 128 codes, both edges, line with its input buffer, schematic; tt and ff by `python3 -m sikir.spice`, ss and ss at -40 C by `signoff sim`, hand runs)
   :header-rows: 1

   * - corner
     - largest step (ps)
     - range (ps)
     - delay at code 0 from the spine (ps)
     - CPU (s)
   * - tt
     - 13.75
     - 1444
     - 2135
     - 743
   * - ss
     - 21.15
     - 2296
     - 3032
     - about 820
   * - ss, -40 C
     - 20.75
     - 2304
     - 2947
     - about 820
   * - ff
     - 8.90
     - 887
     - 1530
     - 695

The old line under the same bench gave 27.55 ps and 2291 ps at ss. The CPU times are from a machine running about eight simulations on eight cores; the clock path adds about a third to the bench's CPU.

At the segment carry 63 to 64 the falling edge's delay drops while the rising edge's grows: -15.6 and +13.1 ps at ss in the fixed-code runs from the spine, and -15.3 and +14.2 ps from an ideal 50 % source on the line before the buffer. At 63 the binary nodes and segment 1 carry units, at 64 segments 1 and 2, and the order in which loaded odd and even nodes follow each other changes with them. Both edges stay within 25 ps.

Divider and phases
~~~~~~~~~~~~~~~~~~

rx_div2 is two differential clocked-inverter latches in a loop with one crossing. The latch open on high ck drives i and the one open on low ck drives q, so q lags i by the high time of ck whatever the start state. The first divider used two true single-phase flip-flops. At ss the follower had only 60 ps between i changing and the falling clock edge, so q missed its setup and its falling edge came 46 ps late. In the latch loop each latch passes data that settled half a period earlier.

The first splitter (one inverter against two) made the i-to-q spacing on falling edges 6 to 9 ps longer than on rising edges. The complement inverter now has a weaker NMOS, and the two spacings agree within 0.5 ps at every corner.

rx_timing splits i and q into true and complement phases of equal edges (an inverter against an always-on transmission gate, then equal inverters, cross-coupled) and makes each output from one NAND2 and one driver. In the first version the q phases drove two gates and the i phases three, so clk_a and clk_b rose 10 to 17 ps before int_a and int_b fell. A third gate load on the q phases removed the overlap. The NAND pull-up and driver pull-down are sized so that an output falls as fast as it rises, which keeps each integration window within 5 ps of the i-to-q spacing. The precharge gates first had wider NMOS so that pre_a and pre_b ended 7 to 13 ps before their integration started on 20 fF loads; on the slicer's real loads (each pre drives 10 um of precharge gates) they ended 7 to 12 ps after it, through a driver sized for int's 3 um tail switch behind a NAND stack. pre_a and pre_b are now two inverters skewed for a fast rise (unstacked 2u NMOS with a 0.9u PMOS, then a 5u PMOS with a 1.5u NMOS), and the q phases' dummy loads match the new input: the precharge ends 17.6 to 32.1 ps before the aperture opens at tt, ss, ff and both crossings, and starts 11 to 26 ps after the StrongARM clock falls, for 2 to 5 % more rx_timing power (clock bench). The StrongARM clocks then rose in 83 to 109 ps (20-80 %, tt and ss) behind a 2.6u driver into 22 um of clk gates, 99 to 133 ps on the drawn slicer's 10.8 fF of wire, and the drawn slicer took 304 ps at ss to decide 10 mV (slicer bench). clk_a and clk_b now come from a NAND2 of 3.6u pull-ups and 2.4u stacks into a 12u/3u driver: 33, 43 and 26 ps of rise on the schematic (34, 45, 27 ps drawn), and the drawn slicer decides in 265 ps at ss; rx_timing takes 0.1 mW more. The larger NAND2 inputs load the splitters, so the q splitter's pass gate went to 1u PMOS and 0.4u NMOS: clk_b rises one UI after clk_a within 3.4 ps, and the cold row (ss, -40 C) reads 2.26 ps (5.20 ps before the retune). A NAND2 with three inverters, or a NOR2 with two, was 40 to 110 ps late against int. At 50 % clk rises 10 to 19 ps after int falls, and the precharge starts 16 to 41 ps after clk falls (clock bench).

Each StrongARM has its clock for half a UI (clk_a is i and q), and the precharge of its integrator starts as i falls, so a decision slower than about 312 ps is reset before it resolves. A longer clock and a later precharge were tried on the slicer bench with the real bias (drawn slicer, held 10 mV, ss at 1.14 V and -40 C unless stated), and neither was kept:

- clk_a = q and clk_b = its complement (one UI of clock), the precharge from q falling to i rising (pre_a = i | q from a NOR2 and the same skewed driver), dummy loads moved so that every splitter output carries the same gates. The precharge then lasts 224 to 236 ps at tt (552 to 560 ps before), and at the last instant that it is fully on the held nodes lie up to 7.0 mV from vdd and 2.9 mV apart after a large decision of the other sign (1.5 mV and 0.2 mV before). That residue reads as about 3 mV of hysteresis on a 10 mV input, and the held nodes start their aperture 8 mV higher (41 against 33 mV above vdd, after the precharge's release kick). The same rx_timing at ss and -40 C found no operating point in the slicer bench (sparse solver), and it was not pursued.
- clk_a = q with the precharge from i falling as now, so the integrator precharges while its StrongARM still holds its clock. The StrongARM's reset then falls inside the precharge and lifts both held nodes about 40 mV, which the precharge has not removed when it lets go (32 mV above vdd against 2.4 mV), and the decision took 315.5 ps against 295.9 ps with the clock as it is (scratch runs of the slicer bench's deck at fixed sources, 10.0 to 10.1 mV held in both).

The decision at the cold end is not limited by the clock. At ss, 1.14 V and -40 C the StrongARM raises q in 246 ps and lowers it in 295 ps (slicer bench, extracted), because q falls one NAND after qb rises and only once the winning side's op has come back up from the common-mode dip, and a higher common mode on the held nodes deepens that dip: with the same 10.0 mV held, the second variant started the aperture 43 mV higher (73 against 30 mV above vdd) and decided 20 ps later, about 0.5 ps a mV. The clock stays as it was, and the 15 ps that the cold row lacks must come from the StrongARM. Widths scaled by hand in the extracted netlist (junctions left as drawn, so an estimate; 10.3 to 10.6 mV held, 293.6 ps as drawn) gave: the output NANDs 1.5 times, 286.8 ps (2 times, 287.1 ps); the clocked tails 1.5 times, 287.5 ps; both, 280.9 ps; the regenerative PMOS 1.5 times, 296.7 ps. Sizing alone stops short of 280 ps, so the StrongARM needs an output stage that does not wait for op's recovery.

With that clock each precharge runs from i falling to i rising, 525 to 536 ps at ss (pre at half the supply), and lets go 45 ps before the aperture opens. At the last instant that it is fully on, the held nodes lie within 3.4 mV of vdd and 0.3 mV of each other at ss, 2.4 mV and 0.2 mV at ss and -40 C, and 1.5 mV and 0.2 mV at tt (the slicer bench's deck at fixed sources). They sit above vdd there: the StrongARM's reset lifts them about 12 mV as its clock falls, and they settle back with a time constant near 100 ps at ss.

rx_retime first sampled qa and qb together on one edge of i, delayed through a copy of an rx_timing path and four inverters. qa then had about 750 ps of setup, but qb, decided by a StrongARM clocked half a period later, had only what was left of the half period after clk_b: 220 ps at ss on the retime bench, against decisions up to 290 ps after clk_b rises. In the lane at ss, where clk_b rose within 2.4 ps of i, integrator B's falling decisions reached d1 one period late, so rxd1 was the OR of its last two decisions. Each bit is now taken half a period after its own StrongARM clock's edge: the local clock ck (i through the copy of one rx_timing path and two inverters) closes qa's first latch as it rises and qb's as it falls, 937.5 ps plus two gates after clk_a or clk_b rises. A latch open while ck is low then hands both bits out on the falling edge of ck. On the real slicer pair, divider and timing block qa and qb now have 757 ps (ss) to 834 ps (ff) of setup after the StrongARM decides, and 356 to 375 ps before the next decision.

The first retime bench fed qa, qb and i from ideal pulse sources. It now drives rx_retime from the real rx_slicer (with rx_bias and rx_preamp, held PRBS bits from a 100 ohm differential source) and the real rx_div2 and rx_timing (a 1.6 GHz clock through 100 ohm with 40 ps edges), and checks every bit at d0 and d1 at the design's latency. The data edges are placed midway between apertures at each corner (they move 230 ps from ff to ss with the clock path delay), and the bench stops if an integration window comes within 60 ps of a zero crossing of the preamplifier output.

.. list-table:: Retime bench (benches/retime.py, 48 PRBS7 bits of 40 mV held at the preamplifier input, schematic)
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - bit errors at d0 and d1 in 48
     - 0
     - 0
     - 0
   * - StrongARM decision to its capture, worse of qa and qb (ps)
     - 803
     - 757
     - 834
   * - capture to the next decision (ps)
     - 367
     - 375
     - 356
   * - latest decision after clk_a or clk_b rises (ps)
     - 202
     - 290
     - 146
   * - smallest held signal (mV)
     - 166
     - 107
     - 252
   * - i falling to d0 or d1 changing (ps)
     - 326 to 373
     - 466 to 533
     - 231 to 262
   * - rx_retime power (mW)
     - 0.113
     - 0.103
     - 0.123
   * - CPU (s)
     - 65
     - 65
     - 66

The demultiplexer mirrors the serialiser tree. c4 toggles on rising i and takes d0 and d1 on both of its edges, 1:2 each, carrying the bit taken on the falling edge to the rising one, which gives four streams at 400 MHz. c2 toggles on falling c4, half a c4 period after those streams change, and splits each 1:2 again into the word. Every latch is static (clocked inverter, inverter and clocked keeper). Because the pairs change one rx_timing delay after i falls, the first stage's edges at the divider delay after rising i fall near the middle of each pair at every corner: 563 to 606 ps of setup and 623 to 653 ps of hold on the bench.

.. list-table:: Demux bench (benches/demux.py, 144 PRBS7 bits compared, pairs from sources through 500 ohm with 60 ps edges at the retime bench's delay, schematic)
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - bit errors in 144
     - 0
     - 0
     - 0
   * - word setup and hold at rising clk200 (ps)
     - 2519, 2387
     - 2529, 2335
     - 2508, 2424
   * - pair setup and hold at the first stage (ps)
     - 589, 639
     - 563, 653
     - 606, 623
   * - pair change to word change, newest pair (ps)
     - 2234
     - 2361
     - 2152
   * - pair change to the rising clk200 edge that takes it, newest pair (ps)
     - 4758
     - 4896
     - 4663
   * - power (mW)
     - 0.158
     - 0.141
     - 0.177
   * - CPU (s)
     - 142
     - 140
     - 145

The dividers start from whatever state the operating point leaves; the ss bench was also run from three forced start states of the two dividers, with no errors and the same margins.

Latency: the word taken on a rising edge of clk200 holds the four pairs whose last changed at rxd0 and rxd1 4.15 to 5.4 ns before that edge (4.66 ns ff to 4.90 ns ss), and the three before it, oldest first: q0 = rxd0 and q1 = rxd1 of the oldest pair, q6 = rxd0 and q7 = rxd1 of the newest. In periods of i, the newest pair's bits appear at q6 and q7 about 1.8 periods after they appear at rxd0 and rxd1, and the clk200 edge that takes the word comes 3.7 to 3.9 periods after.

.. list-table:: First clock path bench (an ideal 8 mA clock current with 40 ps edges, 20 fF phase loads; since replaced)
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - ck high time at clk_rx_amp (ps, 312.5 ideal)
     - 313.4
     - 318.2
     - 312.5
   * - clk_rx_amp delay from current reversal (ps)
     - 237
     - 316
     - 185
   * - spine delay (ps)
     - 363
     - 539
     - 246
   * - deskew delay at code 0 in the path (ps)
     - 1961
     - 2790
     - 1400
   * - receiver, spine and deskew at code 0 (ps)
     - 2561
     - 3645
     - 1831
   * - i to q, rising and falling, code 0 (ps)
     - 314.0, 314.2
     - 314.1, 313.6
     - 312.3, 312.7
   * - i to q, rising and falling, code 64 (ps)
     - 314.9, 315.1
     - 316.5, 315.9
     - 312.5, 313.0
   * - int_a and int_b windows, code 64 (ps)
     - 315.3, 311.1
     - 316.5, 311.4
     - 311.2, 308.2
   * - pre_a, pre_b ahead of int_a, int_b (ps)
     - 9.3
     - 13.1
     - 6.9

The divider starts from either state in the bench (both runs give the same spacings, with i shifted by one ck period). Driven by the project's clk_driver instead of the bench source, ck high times alternate between 310.5 ps and 316.5 ps at tt (314.5 ps and 320.5 ps at ss), which follows the driver's own quadrature, so int_a and int_b then differ by about 6 ps.

The first ports table had ck rising on a positive spike. The receiver makes ck fall on a positive spike (rx_p above rx_n), and rise on a negative one: the preamplifier inverts, and the mirror-loaded pair that makes ck takes the latch's other side. The clock path bench takes that polarity and fails when ck follows a spike by less than 80 ps or more than 450 ps, which a swapped polarity would give.

ckb fed nothing in the lane. clk_rx_amp now loads it inside the block with a copy of the spine's input stage, so ck and ckb see the same load in every bench and in the lane.

The clock path bench (benches/clock.py) first drove the chain with an ideal 8 mA current with 40 ps edges and loaded the phases with 20 fF each. It now drives it from the project's clk_driver, fed with ck0 and ck90 through 100 ohm with 35 ps edges, through the coil model with a clamp at each port, and loads rx_timing with the lane's rx_slicer (preamplifier quiet) and rx_retime. Two things showed at once. The clock driver's reversals of one sign come alternately from a rising and a falling edge of ck0 (or ck90), and they alternate by 3.7 ps (tt) to 3.6 ps (ss) about the mean: i is then high 3.7 ps longer or shorter than a UI, whichever state the divider started in, and no receiver block can take that out. And with the slicer's real loads (int 3 to 5 fF, pre 9 to 15 fF) pre_a and pre_b end 9.6 ps (tt) and 12.2 ps (ss) after int_a and int_b rise, where the 20 fF loads gave 9.3 ps and 13.1 ps ahead; the precharge then holds the integrator for the first 10 ps of its aperture.

The first clock path bench at -40 C failed its operating point: gmin and source stepping both gave up on the clamp diodes (1e12 ohm of rshunt was enough on typical transistors, not on slow ones). 1e10 ohm of rshunt on every node and a starting guess at the coil ports let it converge at every corner and extreme, and move no figure by more than 0.01 ps at tt.

.. list-table:: Supply power at tt (clock path bench at code 64, retime bench)
   :header-rows: 1

   * - block
     - mW
   * - clk_rx_amp with its rx_bias
     - 2.21
   * - clk_spine with sixteen lane inputs
     - 2.19
   * - deskew_line (code 0 / code 64)
     - 0.78 / 1.08
   * - rx_div2
     - 0.15
   * - rx_timing with 6 x 20 fF
     - 0.40
   * - rx_retime
     - 0.12

i was high 649 ps and low 601 ps at tt (656 and 594 at ss), with a clean clock through 100 ohm and 35 ps edges. Each latch output rose through the two-high NMOS stack of the clocked inverter and fell through the PMOS stack, and i rose 24 ps sooner after its clock edge than it fell. i and q now each face a dummy output (iy, qy) across a cross-coupled inverter pair, so each output edge is driven by both latch nodes, one falling and one rising, and the latch NMOS are 0.415 um instead of 0.6 um. With the same clean clock i is high 625.5, 624.8 and 625.4 ps (tt, ss, ff) and q 625.5, 624.8 and 625.5 ps. The divider is 16 ps slower (ck to i 215 ps at tt). Weakening the NMOS alone (0.45 um) balanced i within 2 ps but left the apertures' spacing 7 to 10 ps off; stronger output PMOS then moved i by 15 ps and balanced it at tt only.

rx_timing then made int_b start 3 to 6 ps less than one UI after int_a (the transmission gate of the i splitter passed i's fall faster than the inverter passed its rise), and end 1 ps short. The gate's NMOS is now 0.4 um (0.5) and the q splitter's PMOS 0.9 um (0.85): on the clean clock int_a to int_b is 625.5, 624.8 and 626.0 ps at the start and 624.7, 624.3 and 625.2 ps at the end of the aperture.

On the clock path bench the clock driver's alternation comes on top (3.7 ps at tt, 4.1 ps at ss, 2.7 to 3.6 ps at ff), and its sign depends on the state the divider started in. The bench traces each aperture edge back through the divider to the line output edge behind it, takes the offset that the divider and rx_timing add, and puts it on the neighbouring clock interval as well, which is the spacing in the other start state; strobe_error_ps is the worst of both states. It is 4.3, 4.2 and 3.9 ps (tt, ss, ff), and i and q are high within 4.2, 4.1 and 4.0 ps of 625 ps. Before the trace the figure read 3.5 ps at tt in the state the run started in and 6.6 ps in the other.

The A-to-B spacing of the StrongARM clocks (clk_a rising to clk_b rising) stays 2 to 5 ps shorter than q's high time in rx_timing, and with the driver's alternation it is 6.7, 9.1 and 1.7 ps off (tt, ss, ff). The StrongARMs only decide what the apertures held, so the row is on the apertures.

.. list-table:: Clock path bench (benches/clock.py: clk_driver through the coil model and clamps, clk_rx_amp, spine with fifteen lanes' inputs, deskew_line at code 64, rx_div2, rx_timing, slicer pair and rx_retime; schematic)
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - clock driver: alternation of same-sign reversals (ps)
     - 3.7
     - 3.6
     - 3.6
   * - i high, i low, q high (ps, 625 ideal)
     - 629.2, 620.8, 622.4
     - 629.1, 621.0, 621.4
     - 622.5, 627.5, 629.0
   * - aperture A to B, worst of both divider states (ps from 625)
     - 4.3
     - 4.2
     - 3.9
   * - aperture start and end offset of divider and rx_timing (ps)
     - +0.6, -0.2
     - -0.4, -0.2
     - +1.1, +0.2
   * - clk_a to clk_b, this state (ps from 625)
     - 6.7
     - 9.1
     - 1.7
   * - pre_a, pre_b ahead of int_a, int_b (ps)
     - -9.6
     - -12.1
     - -7.2
   * - ck high time at clk_rx_amp (ps)
     - 312.9
     - 315.6
     - 313.2
   * - coil reversal to int_a falling, code 64 (ps)
     - 3752
     - 5462
     - 2619
   * - receiver, spine, deskew line, divider and timing (ps)
     - 222, 368, 2764, 399
     - 315, 545, 4045, 557
     - 171, 250, 1911, 289
   * - power: clk_driver, clk_rx_amp with rx_bias, clk_spine (mW)
     - 8.35, 2.17, 2.21
     - 6.25, 1.66, 2.05
     - 11.00, 2.89, 2.35
   * - power: deskew_line, rx_div2, rx_timing (mW)
     - 1.11, 0.19, 0.41
     - 1.02, 0.16, 0.34
     - 1.22, 0.20, 0.48
   * - CPU (s)
     - 52
     - 42
     - 52

The table is from the clock driver before its splitter repair (below, under the clock driver). After it, hand runs of the same bench give a same-sign alternation of 0.58, 0.28 and 0.19 ps, an aperture A-to-B spacing 1.13, 0.97 and 1.29 ps from a UI, clk_a to clk_b 4.12, 5.60 and 1.81 ps from a UI (rx_timing's clock decode, no longer offset by the driver at ss), and clk_driver power 8.49, 6.36 and 11.12 mW (tt, ss, ff).

The deskew bench took 817 and 852 CPU s at tt and ss on a lightly loaded machine (998 to 1498 s under a heavier load). Half of that was the solver. Each code's operating point failed on the direct Newton iteration, on dynamic gmin stepping and on true gmin stepping, and came out of source stepping. Each transient point then cost about twice as much, apparently from the pivot order that the sparse solver chose on that ill-conditioned matrix and kept. Either KLU or a starting guess for the line's nodes (alternately vdd and 0 from the input, low at rest) alone removed it: the first eight codes at ss took 38 to 43 CPU s with either or both, against 85 s with neither. The bench now sets both (`.option klu` and `.nodeset` on n1 to n65 and out); the operating point converges at once. Each code also stops 70 ps after its falling output edge is due at the previous code's delay, where it ran 200 ps or more past it, and runs again 1 ns longer if an edge is missing.

Three other changes were measured and not kept. The first and second input edges do not agree with the third at ss: the first rising edge is 24.2 ps slower and the first falling edge 13.2 ps faster at code 127, and the second is still 2.4 ps (rising) and 1.2 ps (falling) off, since a two-unit node does not finish its swing within half a period at ss. At tt the second edge agrees within 0.24 ps (rising) and 0.32 ps (falling), the first within 2.3 ps and 0.4 ps. A looser time-step cap moves the delays at ss by 11.8 ps (20 ps cap) and 59 ps (40 ps cap) at codes 127 to 120; trtol 1 or 2 changes nothing, as the transient steps are set by the cap alone. Saving only in and out gained 3%.

.. list-table:: Deskew bench before and after (benches/deskew.sp, 128 codes, both edges, third input edge, schematic)
   :header-rows: 1

   * - corner
     - largest step (ps)
     - range (ps)
     - delay at code 0 (ps)
     - worst delay change at any code, rise / fall (ps)
     - CPU before (s)
     - CPU after (s)
   * - tt
     - 14.52 (14.52)
     - 1444.67 (1444.67)
     - 2060.41 (2060.41)
     - 0.01 / 0.01
     - 817
     - 426
   * - ss
     - 22.87 (22.86)
     - 2293.92 (2293.92)
     - 2923.78 (2923.78)
     - 0.02 / 0.01
     - 852
     - 537
   * - ff
     - 8.74 (8.7)
     - 885.93 (886)
     - 1481.53 (1482)
     - not run
     - 818 (load about 9)
     - 476 (load 5)

Figures in brackets are the previous bench's. The old bench (with one echo line a code added) ran at tt and ss together, and the new one twenty minutes later under a similar load; every code's rising and falling delay was compared. The CPU times vary by up to a factor of two with the machine's load: a second run of the new bench at ss took 803 s beside the ff run, and codes 127 to 120 at ss took 118 s (old) against 84 s (new) side by side at 05:53, where they had taken 85 s against 38 s side by side at 05:25. The saving is a factor of 1.4 to 2.2; the bench still takes 7 to 13 CPU minutes a corner, above the 6 that were wanted, and no exact change was found that would take it there: the time step is fixed by the cap, and the third edge by the slow corner.

A run with the stop 400 ps too early (codes 127 to 124, ff) missed every falling edge on the first try and found it on the second. The ff row was not compared code by code with the old bench (no per-code run of the old bench at ff); its three figures agree with the old bench's.

The bench still took 1139, 1420 and 867 CPU s (tt, ss, ff) on a machine running eight simulations, since each of its 128 codes ran a whole line delay from its own operating point and the 10 ps step cap sets the cost of every simulated nanosecond. It is now one transient of a running line that steps the code from 127 down to 0, one code at a time as the logic does, with each code's delays taken on the first rising and falling edges that follow two others at that code. A sweep whose every step waits for the last taken edge to leave the line was only 1.7 times cheaper at tt. Steps that change only code0 to code3 switch capacitors between nodes 6 and 57, so the next code's edges may enter once the last taken edge has passed node 57, which made it 2.4 times cheaper at tt. The bench now took 468, 626 and 517 CPU s under the same load, with no edge swallowed at any step (64 to 63 included), and a missing edge, an edge still in the line at the next step or an output edge count unequal to the input's is bad. Step and range moved by under 0.1 ps at tt and ff (14.59 ps and 1444.64 ps at tt, 8.71 ps and 885.84 ps at ff), every code's delays within 0.8 ps. At ss the largest step reads 21.50 ps against 22.87 ps (codes 95 to 96) and single codes differ by up to 2.0 ps: the old bench's third edge after an operating point had not settled at ss, and codes held for 8 ns in a running line come within 1.4 ps of the old figures and give 21.8 ps for that step. The running line is how the lane uses the deskew line, so its figures are kept; each code is held about 1.5 ns, which leaves up to about 0.8 ps against a line held for 8 ns.

Drift of the clock path
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Clock path delay at deskew code 64, from the clock coil current's reversal to int_a falling (benches/clock.py through `make clock-drift` on the circuits of af010e2: schematic blocks, the drawn slicer's extracted netlist as rx_timing's load; the corner's models with the supply and temperature changed)
   :header-rows: 1

   * - transistors
     - supply (V)
     - temperature (C)
     - path (ps)
     - receiver (ps)
     - spine (ps)
     - deskew line (ps)
   * - typical
     - 1.20
     - 27
     - 3767
     - 222
     - 368
     - 2764
   * - typical
     - 1.14
     - 27
     - 4204
     - 243
     - 408
     - 3092
   * - typical
     - 1.26
     - 27
     - 3419
     - 206
     - 336
     - 2502
   * - typical
     - 1.20
     - -40
     - 3703
     - 217
     - 359
     - 2723
   * - typical
     - 1.20
     - 105
     - 3855
     - 234
     - 379
     - 2817
   * - typical
     - 1.26
     - -40
     - 3328
     - 200
     - 324
     - 2440
   * - typical
     - 1.14
     - 105
     - 4248
     - 254
     - 415
     - 3112
   * - slow
     - 1.14
     - 105
     - 5484
     - 315
     - 545
     - 4045
   * - slow
     - 1.26
     - -40
     - 4145
     - 231
     - 412
     - 3067
   * - fast
     - 1.26
     - -40
     - 2631
     - 171
     - 250
     - 1911
   * - fast
     - 1.14
     - 105
     - 3304
     - 210
     - 315
     - 2401

On typical transistors the path moves 6.5 ps per mV of supply at 27 C (4204 ps at 1.14 V, 3419 ps at 1.26 V) and 1.05 ps per degree at 1.2 V (3703 ps at -40 C, 3855 ps at 105 C; 0.96 ps per degree below 27 C and 1.12 above). From one supply and temperature extreme to the other it moves 920 ps (1.47 UI) on typical, 1339 ps (2.14 UI) on slow and 673 ps (1.08 UI) on fast transistors. The deskew line is three quarters of it. The sweep before the clock driver's splitter repair and rx_timing's faster clk gave 6.5 ps per mV and 1.0 ps per degree as well, with every delay 12 to 22 ps shorter. The margin of some 40 ps over the 0.30 UI row then allows about 6 mV of supply change on the clock path above the re-centring rate. The first lane's figures (2933, 3320 and 3736 ps) ended at the divider input; these end at int_a, through rx_div2 and rx_timing (about 400 ps at tt), and the line now carries the plate-hold devices (41 ps more at code 64 and tt).

Away from the corners the clock driver's alternation grows: the aperture spacing is 4.8 ps off at 1.26 V and -40 C on typical transistors, 7.3 ps on slow transistors at 1.26 V and -40 C, and 11.2 ps on fast transistors at 1.14 V and 105 C, where the driver's reversals alternate by 10 ps.

Lane
----

The first lane deck named the retimer outputs d0 and d1, which are also the names of two of the
serialiser's parallel inputs, so the retimed bits were shorted to the bench data sources. Both integrators
decided every bit correctly, yet the retimed stream showed 37 errors in 112. The lane's outputs are now
rxd0 and rxd1.

The neighbour currents were first written as PWL sources at 5 ps resolution. Every PWL corner is a
time-step breakpoint, and a 12 ns slice of the lane took 239 s against 87 s without them. The fitted
neighbour current is now thinned to the corners that keep it within 0.3 mA of the full sum (about 13 a
bit), which leaves the crosstalk (k = 0.03) unchanged to within 1%.

The bit response of the transmitter was first fitted on a grid of 312 points a UI, 2 ps apart, and laid
end to end, so each later UI of the response slid by 1 ps. Its test against a known pulse caught it; the
grid now carries each point's own time.

The first lane drove both neighbouring coils with other phases of the victim's own PRBS7 and took the
comparison at whichever of the 127 shifts matched best, so a lane that sliced a neighbour, or its own
data some bits late, passed. The neighbours now carry PRBS15 from two seeds, and the comparison takes
only the shift that the lane's latency gives and one bit either side. The latency is built from the
serialiser (bit k leaves d at start_ns + serial_latency_ns() + k UI), the driver (the middle of the
fitted current pulse, 785 ps after the bit's start at d at tt), the aperture (it ends in the eye, 0.02 UI
after the middle of the current at tt) and rx_retime (capture 1.5 UI after the slicer clock, hand-out on
the next fall of ck 1 UI later, middle of the 2 UI valid window 1 UI after that, plus 0.31 UI of hand-out
gates at tt): 3.8 UI to the middle of rxd0's window and 2.8 UI to rxd1's. The first compared pair sits
+0.08 UI from that latency at tt and -0.06 UI at ss (0.31 UI at tt with the gates left out), and the
shift found is the expected one at both.

The signal height was signed by the decisions' own best-matching phase of the pattern, so a lane that
decided a bit wrongly could still show a positive height. Each held value is now signed by the bit sent
whose current's middle lies nearest the end of its aperture, so a wrong decision shows as a negative
height.

rxd was sampled one UI after each rising edge of i, which at ss fell 28 to 36 ps after rxd changed. The
bench now finds the phase of rxd's changes against i (a circular mean over the period of i) and samples
one UI later, in the middle of the 2 UI valid window. The changes lie within 24 ps of their mean at tt
and 40 ps at ss, and rxd is sampled 346 ps (tt) and 501 ps (ss) after i rises.

The probe current of the transmit pulse run is negative for a 1, since it flows from the coil back into
the driver. The middle of the pulse is taken on its larger lobe of either sign. The neighbour currents
built from it carry their PRBS15 with that sign; for data unrelated to the victim's the sign does not
matter.

The lane cost 4 to 7 CPU s a bit. A profile of 22 ns slices of the tt lane deck (rates over 10 to 18 ns,
where data flows) put 87% of the analysis time in the device loads: 929 PSP103 transistors (transmit 356,
clock receive 370 of which the deskew line 209, data receive 174, bench loads 30), about 6 ms a Newton
iteration on a quiet machine and 8 to 11 ms with eight runs on eight cores. The number of steps was set
by the 5 ps cap and by breakpoints, not by a block: 79% of the lane's steps sit at the cap, and taking
out the deskew line or the whole data receive path left 174 time points a bit unchanged. Each corner of a
PWL source is a breakpoint, after which ngspice restarts at a tenth of the step; the two neighbour PWLs
cost 18% of the time points (174 against 142 a bit without them). Written as the same corners in a B
source, which sets no breakpoints, they cost 8% (155). Smoothing those corners through 10 ps of RC gained
nothing more. The bench clocks and parallel data from tx_sources set about 5.5 more breakpoints a UI.
Written as the same corners in B sources (equal to the pulse and PWL sources within 1e-6 V on a 1 ps
grid), they brought a lane slice to 139 time points a bit, but in the transmit pulse run the coil current
left that of the plain sources from 14 ns on (a different bit in the stream of 24), the fitted pulse fell
from 11.9 mA to 6.3 mA, and the lanes run with them made 10 errors at tt and 36 at ss. The cause was not
found, so the bench sources stay pulse and PWL sources. Larger caps were rejected more often: 6 ps gave
170 time points a bit (371 rejected steps in 8 ns, against 84 at 5 ps) and 10 ps gave 179 (556), so the
cap stays at 5 ps. Saving only the 17 vectors the bench reads changed nothing measurable.

The receive clock runs regularly from the first edge of i (5.63 ns at tt), and every held value was
correctly signed from bit 0 on, so the warm-up is now one pair (2 bits) instead of 32 and the run stops
1.5 UI after the last compared bit leaves rxd1, instead of 6 ns after the last bit sent. With 144
compared bits the lane sends 152 bits in 104 ns, against 176 bits in 118 ns. The transmit pulse run steps
at the lane's 5 ps instead of 1 ps and stops 1.5 ns after its last bit (32 CPU s at tt and at ss, against
about 300); its fit reproduces the run's current within 0.16 mA rms (11.9 mA peak).

The lane at tt now costs 700 CPU s for 152 bits in 104 ns (4.6 s a bit sent; 23785 time points, 88400
Newton iterations) and the pulse run 32 s, 12 CPU minutes a corner against about 26 before (1277 s and
about 300 s). These runs shared eight cores with seven other simulations, which raised the cost of an
iteration from about 6 ms to 8 ms; on a quiet machine the same iterations take about 9 CPU minutes.

The lane no longer builds the model tables from its own block runs. It trains on the committed tables
of its corner, which the model bench at the same corner rebuilds and holds within a code and 5%, so a
stale table still fails CI; this took four to eight CPU minutes off each lane.

After the clock driver's splitter repair and the larger trim bank, the ss lane in CI found no operating
point: gmin stepping, source stepping and the transient operating point all failed (the last on a coil
clamp diode), and every slice of the run stopped. The same deck had converged through source stepping
with either the old clock driver or the old StrongARM, so that convergence had been luck. The divider
sat at its metastable middle in those solutions (both latch nodes at 0.81 V), and the deskew line's 65
stages, each an inverter of the last, gave Newton a long chain to settle. The lane deck now guesses
both: the line's nodes alternate from a high spine and the divider starts in one of its two states, as
the model's clock-path runs already set it. The operating point then converges in dynamic gmin
stepping at ss, and took 26 s instead of 61 to 91 s in a short run of the same deck.

Those guesses were .nodeset lines, and ngspice drops a nodeset once gmin stepping starts: from a
diagonal gmin of 1e-2 every symmetric latch sits at its middle, and the stepping follows that branch.
In operating-point runs of the lane decks (each deck's .tran replaced by an operating point: the tt
deck of 744eba9 on Magic's netlist, and both corners' decks of this change on the merged one), dynamic
gmin stepping at ss converged with the divider at its metastable
middle (y at 0.81 V), StrongARM B's output latch at 0.98 V and both driver data latches high, whatever
the guesses said, and at tt every stepping failed and the transient operating point chose the latch
states (117 CPU s, 5734 iterations). Nodesets on all 900 node voltages of that transient operating point
did not make the stepping converge either. It converged at tt with the data driver taken out (28 s) or
the data receive chain (17 s), and failed with the mutual inductances near zero, so no one block was
found to blame. The guesses are now .ic lines, which ngspice holds through the operating point and frees
at the first time step: a high spine with clk_rx_amp's output latches holding ck high, the deskew line
and the divider (the old divider guess, y low with dck high, was no state of the circuit: y follows w
while ck is high), the StrongARMs reset with q low, rx_retime and rx_demux holding zeros with their
dividers as i high gives, and the serialiser and the driver's data latches at the first word. Each is a
state that the circuit holds at t = 0, when every bench clock is low. In a 10 ps transient of the same
decks, dynamic gmin stepping then converged at tt in 578 iterations and at ss in 407 (1050 with the
nodesets), and every guessed node started at its guess.

Each lane ran on after its last compared word, to the word that holds the last bit sent (bit 143). The
first whole word after the warm-up starts in one of the eight bits after it, so the last compared bit is
at most bit 136 (2 + 7 + 127); the run now stops half a UI after the word that holds it is taken, 98.6 ns
instead of 102.9 ns at tt. A test cuts a synthetic lane there with its words at the latest boundary and
a word earlier. The tt and ss lanes on these guesses, the merged slicer and the earlier stop both made
0 errors in 128 bits, with the held signal and energy of the earlier runs (tt 218.5 mV and 9.77 pJ, as
on 744eba9 by hand; ss 117.9 mV and 7.76 pJ against 118 mV and 7.76 pJ in CI on d589cf7). The ff lane,
run after the preamplifier's coarse offset pins came in (tied to code 0), also made 0 errors in 128
(346.2 mV, 12.35 pJ, against 350 mV and 12.12 pJ in CI on d589cf7); its operating point converged in
dynamic gmin stepping.

Transmitter
-----------

The serialiser is a tree of half-rate CMOS 2:1 muxes. Each ser_mux2 passes d0 while its clock is low and d1 while it is high, and d1 goes through a latch that is open while the clock is low, so both inputs stay still while they are selected. Four of them run at 200 MHz (8:4), two at 400 MHz (4:2), and ser_mux2_hs closes the tree at 800 MHz on ck800, which is I. Every stage sends its first input first, so d carries d0, d1, ... d7 of each word in that order. The bench clocks come from sikir/stimulus.py. ck400 lags ck800 by 100 ps and ck200 lags ck400 by another 100 ps, as divider delays would, so a stage's inputs always change well after the edge on which the next stage switches.

ser_mux2_hs makes q and qb from one mux node through an inverter pair and through an inverter with an always-on pass gate, pulled together by a weak cross-coupled pair. This splitter appears throughout the transmitter wherever true and complement must switch together.

tx_driver passes current only in the second half of each UI, while ck0 and ck90 are equal. One XOR gate makes the window, and a splitter gives both polarities to the NMOS and PMOS sides of the bridge. d and db go through latches that are open while the window is shut, so a new bit reaches the bridge two gate delays after the window closes whatever the delay of the mux in front. The bridge has three legs in parallel (one unit always on, one unit on code0, two units on code1), so the codes give 1, 2, 3 and 4 units. Each switch is turned on hard and turned off through about 1.3 kohm of rppd into its gate, which makes the coil current fall over 60 to 75 ps. 14 ohm of rppd in series with each side takes part of the drop, which narrows the current spread from slow to fast. 536 ohm of rppd across the pads damps the coil while the bridge is off, and its centre tap is held at vdd/2 by 5 kohm to each rail. en low holds every switch off.

clk_driver is an H-bridge that is never off. An XOR of ck0 and ck90 drives one half and an XNOR the other, each through two inverters. Both gates rise through mirrored pull-up halves and fall through a bottom NMOS, so a rise-fall difference in them or in the predrivers moves the two halves in opposite directions and cancels in the coil voltage.

.. list-table:: Interface
   :header-rows: 1

   * - block
     - ports
     - notes
   * - ser_mux2
     - d0 d1 ck ckb q vdd vss
     - q = d0 while ck is low, the latched d1 while ck is high; inputs must change after a rising ck edge
   * - ser_mux2_hs
     - d0 d1 ck ckb q qb vdd vss
     - as ser_mux2; q and qb within 8 ps; clock to q 186 ps at tt with tx_driver as load
   * - ser_tree
     - d7 .. d0 ck200 ck200b ck400 ck400b ck800 ck800b d db vdd vss
     - d0 is sent first; d changes on both edges of ck800
   * - tx_driver
     - d db ck0 ck90 code1 code0 en coil_p coil_n vdd vss
     - d = 1 drives current from coil_p to coil_n; code1 code0 = 11 is the top code, 00 the smallest; en low turns every switch off; input capacitance 5.6 fF on d and db, 9.9 fF on ck0 and ck90, 27 fF on en (tt)
   * - clk_driver
     - ck0 ck90 coil_p coil_n vdd vss
     - current flows from coil_p to coil_n while ck0 and ck90 differ; 9.9 fF on ck0 and ck90

``tx_sources(bits, start_ns)`` in sikir/stimulus.py writes the clock and data sources, each a unit source scaled to the stimulus rail and fed through 100 ohm with 35 ps edges. start_ns is a rising edge of ck800 and ck0, and ck90 follows 312.5 ps later. The word launched there appears at d from start_ns + serial_latency_ns(), 7 UI plus the 186 ps of the last mux at tt (4.561 ns), one bit a UI. For example, with start_ns = 2 the first bit occupies d from 6.561 ns to 7.186 ns, and its coil current flows in the second half of the UI that starts with the ck0 edge at 6.375 ns, centred near 7.4 ns at tt after the driver's own delay.

.. list-table:: Driver bench at the top code (benches/driver.sp, schematic, 1100 pattern, channel and clamps)
   :header-rows: 1

   * - quantity
     - ss
     - tt
     - ff
   * - peak coil current (mA)
     - 9.39
     - 11.88
     - 14.52
   * - coil current, en low (uA)
     - 1.0
     - 1.2
     - 1.2
   * - rise and fall, 10 % to 90 % (ps)
     - 90, 73
     - 86, 64
     - 88, 61
   * - pulse width at half height, PRBS7 (ps)
     - 332
     - 326
     - 324
   * - start of pulses after the two kinds of window, difference (ps)
     - 1.7
     - 3.6
     - 1.5
   * - pads and switch drains, lowest and highest (V)
     - 0.12, 0.99
     - 0.11, 1.12
     - -0.21, 1.35
   * - supply power (mW)
     - 7.47
     - 9.57
     - 12.05

At ff the largest voltage across any bridge switch, gate to drain, gate to source or drain to source, is 1.46 V, under the kit's 1.5 V. The lower codes give 3.4, 6.0 and 7.9 mA at ss and 5.0, 8.3 and 10.3 mA at tt. The 9.57 mW at tt is over the 7.8 mW planned. About 7.4 mW is the coil current itself (11.9 mA for 326 ps of every UI), 0.66 mW is the clock front end and common-mode divider with en low, and most of the rest charges the switch gates (100 um of PMOS and 64 um of NMOS a side).

.. list-table:: Clock driver bench (a block bench since removed, schematic; the clock bench now drives clk_driver through the coils)
   :header-rows: 1

   * - quantity
     - ss
     - tt
     - ff
   * - settled coil current (mA)
     - 5.84
     - 8.18
     - 10.27
   * - half periods between current zero crossings (ps)
     - 311.8, 315.7
     - 312.1, 316.0
     - 312.2, 309.3
   * - reversal, 20 % to 80 % (ps)
     - 68
     - 62
     - 62
   * - supply power (mW)
     - 6.21
     - 8.59
     - 11.05

The half periods alternate by up to 7 ps between the two kinds (after an edge of I and after an edge of Q), while their mean stays within 0.2 ps of 312.5 ps at every corner.

The tree bench (a block bench since removed; the lane and the crosstalk bench now drive the tree) sent 48 bits of PRBS7 through the transistor tree loaded by tx_driver and compared d with them in the middle of every UI. It found no errors at ss, tt and ff, with the first bit at 4.635, 4.561 and 4.512 ns after start_ns, d and db within 7.4, 5.8 and 3.7 ps, and 0.60, 0.69 and 0.80 mW in the tree. The same 48 bits through the tree, tx_driver and the channel gave coil current of the right sign in every UI at every corner.

The first driver turned its switches off as hard as it turned them on. At ff the L di/dt of the falling coil current threw the pads 0.67 V below ground, which put 1.9 V across the off switches. Turn-off through rppd into each gate slows the fall, but whichever side let go first still took the whole kick on its pad (0.45 V below ground or 2.0 V at ff). With the N side's resistor a little longer the kick splits about the common mode.

The first driver delayed d by four inverters so that a new bit would reach the bridge after the window closed. The clock path (phase split, XOR, gating) took 376 ps at ss against 206 ps for d plus the 80 ps of the bench's mux, so the next bit arrived as the window closed and narrowed every pulse that preceded a change. The latches opened by the window make the order independent of both delays.

The first window logic had an XOR and an XNOR gate, one for each bridge side, each with a plain pull-up network, and at ss the windows after a rising and a falling Q edge differed by up to 60 ps. Mirrored pull-up halves brought this to 13 ps. The two gates still erred in opposite directions and the current followed whichever side was later, so one XOR gate now sets both sides through a splitter, and with the clock pass gates resized the pulses after both kinds of window start within 4 ps of each other.

The first clock driver drove both halves from one XOR through a splitter. The XOR's slow edges met the splitter's threshold, and the current's half periods differed by 12 ps at tt and 26 ps at ss. With an XOR and an XNOR, one for each half, the errors cancel in the coil voltage.

The clock driver's reversals of one sign alternated with the ck0 edge that caused them, by 3.6 ps at the locked corners and 7.8 and 10.3 ps at the crossings ss, 1.14 V, -40 C and ff, 1.14 V, 105 C, which put the A-to-B strobe spacing 4.0 to 5.1 ps from a UI (11 ps crossed). The phase splitter took both rails from one inverter, so that inverter's rise-fall difference entered every reversal after a rising ck0 edge against a falling one, and the complement came through a pass gate on that inverter's loaded output, against an inverter for the true rail, with a cross-coupled pair fighting both. The splitter is now an even buffer of two inverters, then a true branch of two inverters and a complement branch of a pass gate (proportioned like the first inverter) and an inverter, with the same rail driver at the end of both branches and no cross-coupled pair, so every gate edge comes through the same kind of device after either input edge. The XOR and XNOR stacks were not the cause: for reversals of one sign the switching device sits in the same stack position after either edge. Reversals now match within 0.6 ps at tt, ss, ff and both crossings, and the strobe spacing is 1.13, 0.97 and 1.29 ps from a UI at tt, ss and ff (1.77 ps at ff, 1.14 V, 105 C; 4.12 ps at ss, 1.14 V, -40 C, where 0.53 ps is the driver's and the rest rx_timing's aperture ends). The driver takes 5, 11 and 3 ps longer from ck0 to the reversal (tt, ss, ff), under half a deskew code; its coil current peak and edges are unchanged within 1% and its supply power is 1.1 to 1.8% higher (clock bench and a driver-only bench, hand runs). tx_driver's window splitter has the same structure and was not changed.

The first bridge had no series resistance and gave 17.9 mA at ff and 10.1 mA at ss. With 14 ohm of rppd on each side and switches 24% wider, ss gives 9.4 mA and ff 14.5 mA, which also lowers the kick at turn-off.

Receiver data path
------------------

The receive coil drives rx_preamp directly, with a coil_clamp on each port. The preamplifier feeds both integrators of rx_slicer, and each integrator holds its result for its own StrongARM. rx_bias gives the lane the tail bias vbn and the preamplifier's input common mode vcm. Every tail in the path is a multiple of the bias diode (4u/0.26u), so the currents follow the rppd reference over corner.

.. list-table:: Ports
   :header-rows: 1

   * - block
     - ports
     - notes
   * - rx_bias
     - vbn vcm vdd vss
     - one branch (rppd, vcm, rppd, diode); 104 uA at tt, 84 uA ss, 129 uA ff; vbn 0.55 V, vcm 0.71 V (0.70 ss, 0.72 ff); 216 fF of cap_cmim on each
   * - rx_preamp
     - inp inn outp outn vbn vcm coarse4 .. coarse0 vdd vss
     - inp above inn drives outp above outn; coarse4 = 1 makes the coarse code negative, and a positive code lowers outp - outn (raises both slicers' thresholds, as a positive trim does); decks that do not train tie the coarse pins to vss (code 0); 184 ohm across inp and inn and 39 kohm from each to vcm; 205 fF into each input at 1 GHz with a differential drive (179 fF ss, 237 fF ff)
   * - rx_integrator
     - inp inn outp outn int pre vbn vdd vss
     - integrates while int is high, precharges both outputs to vdd while pre is low, holds while int is low and pre high; outp stays above outn when inp is above inn; int 3 to 5 fF, pre 9 to 15 fF
   * - strongarm
     - inp inn clk trim5 .. trim0 q qb vdd vss
     - evaluates while clk is high; q = 1 when inp - inn is above the threshold; q and qb hold through the reset; trim5 = 1 makes the code negative, and a positive code raises the threshold; clk 22 to 32 fF; q and qb each drive one 1u/0.5u inverter
   * - rx_slicer
     - inp inn int_a pre_a clk_a int_b pre_b clk_b trim_a5 .. trim_a0 trim_b5 .. trim_b0 qa qb vbn vdd vss
     - instances only; the held nodes are xia's outputs hold_ap, hold_an and xib's hold_bp, hold_bn

The preamplifier is a 100u/0.13u NMOS pair at 10 uA/um (gm/ID 12) on 238 ohm rppd loads, with a tail of 24 bias units (2 mA at tt). Its gain is 2.5 and it clips at 0.47 V differential, the tail current times the load. The coil and its port capacitance ring near 8 GHz with a Q near 5, so we damp the coil with 184 ohm of rppd across the inputs and limit the bandwidth with 80 fF of cap_cmim across the outputs. Each received lobe then reaches the integrator about 100 ps wide and below the clip. vcm sits one rppd drop (0.15 V) above the bias diode's gate, so the tail keeps 0.19 V of headroom as the threshold moves with corner. A coarse offset DAC on coarse4 .. coarse0 steers a fixed current of binary units between the two loads, so it moves the held value of both integrators while the output common mode stays where it is (Offset cancellation, below).

The integrator is a 5u/0.13u pair at gm/ID 10 on a tail of two bias units (180 uA at tt) behind an NMOS switch on int. Each output carries 63 fF of cap_cmim in 113 fF, which gives gm/C of 7.9 per ns at tt and 5.7 at ss and a common-mode drop of 0.2 V over the 0.5 UI aperture. The held common mode at the sampling instant is 0.93 V (ff) to 0.99 V (ss). PMOS precharge and an equaliser bring both outputs within 2 mV of vdd 200 to 500 ps after pre falls, inside the 625 ps of precharge, and leave them less than 1 mV apart.

The StrongARM has 16u input devices, a 16u clocked tail, an NMOS and PMOS cross-coupled pair (6u, 4u) and reset devices on all four internal nodes. Its outputs drive an RS latch of NAND gates. The offset trim loads dp or dn with MOS capacitors through PMOS switches (one per bit, gates on the inverted magnitude bits). The capacitors' channel terminals form one bank per side. The bank of the selected side is held at vss, where its capacitors invert, and the other bank at vdd, where they cannot. trim5 picks the bank, so no gate is needed to combine sign and magnitude, and a code of zero leaves both sides loaded alike.

.. list-table:: rx_front bench (channel model, quiet neighbours, transmit current 12 mA tt, 9 mA ss, 16 mA ff for 0.5 UI with 50 ps edges, trims at zero, schematic)
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - receive port peak, differential (V)
     - 0.58
     - 0.45
     - 0.75
   * - preamplifier gain, bandwidth with its slicer load (GHz)
     - 2.55, 3.24
     - 2.23, 2.74
     - 2.95, 3.82
   * - held signal at clk rising, isolated 1 and 0 (mV)
     - 147.6, -149.0
     - 102.6, -103.5
     - 192.6, -194.6
   * - held signal, third bit of 1 1 1 and 0 0 0 (mV)
     - 142.3, -143.7
     - 97.4, -98.4
     - 186.7, -188.7
   * - smallest held signal, any bit of the run (mV)
     - 142.3
     - 97.4
     - 186.7
   * - held signal with no bit sent (mV)
     - -0.7
     - -0.5
     - -1.0
   * - clk rising to q, slower of a 1 to 0 and a 0 to 1 (ps)
     - 179
     - 254
     - 134
   * - bit errors in 14 bits
     - 0
     - 0
     - 0
   * - rx_bias and rx_preamp current (mA)
     - 2.10
     - 1.65
     - 2.69
   * - rx_slicer average current (uA)
     - 308
     - 276
     - 341
   * - power (mW)
     - 2.90
     - 2.19
     - 3.81
   * - largest voltage across two terminals of the preamplifier pair (V)
     - 0.67
     - 0.65
     - 0.71

.. list-table:: strongarm bench (64 codes by bisection to 0.3 mV, input common mode 1.0 V, schematic)
   :header-rows: 1

   * - quantity
     - tt
     - ss
   * - threshold step of code +1 (mV)
     - 2.6
     - 2.3
   * - mean step, code -31 to +31 (mV)
     - 2.18
     - 1.98
   * - largest and smallest step (mV)
     - 4.1, 0.9
     - 4.1, 0.9
   * - threshold at code +31 and -31, from code 0 (mV)
     - +68.0, -67.4
     - +62.1, -60.9
   * - threshold at code 0 (mV)
     - -1.0
     - -0.1
   * - threshold shift with the previous decision (mV)
     - 2.1
     - 0.3
   * - clk rising to the first output, 5 mV against the previous decision (ps)
     - 181
     - 261

Timing. The aperture is the int pulse, and pre must rise before int does (rx_timing gives 7 to 13 ps). At ss the held signal stays between 97 and 111 mV for aperture starts from 176 ps to 26 ps before the transmit current's rising edge, and falls to 75 mV at 226 ps before and 63 mV at 24 ps after. The StrongARM has to decide before clk falls, because the precharge then pulls both inputs to vdd (since the precharge repair it starts 11 to 26 ps after clk falls). That leaves 50 ps at ss for a 5 mV input. With the held signal q is valid 254 ps after clk rises at ss, and it holds until the next decision, so rx_retime should take qa between 260 ps after clk_a rises and the next rising edge of clk_a.

Earlier versions
~~~~~~~~~~~~~~~~

The RS latch first took op and on on the upper NMOS of each NAND. That device's gate load depends on the latch state, and a 5 mV input at tt was decided wrongly whenever it disagreed with the previous decision. op and on now drive the lower NMOS, and the shift with the previous decision is 2.1 mV at tt.

We first left dp and dn without reset, which saved 20 ps at ss. They then charged through the cross-coupled pair to about vdd - vth, and the level depended on the previous decision and on the trim path. With a current trim, codes +31 and -31 came out at -147 mV and +12 mV. The reset devices are back.

A trim of binary NMOS current sources beside each input device (gates on the bits) compressed badly: code +8 gave 4.5 steps of code +1 and code +31 gave 9.5. Units of the input device switched in at their sources were too weak, because the switch degenerates them, and units fed through a pass device had their gate node kicked 0.5 V down at each evaluation. Capacitive loading of dp and dn is close to linear (2 fF of ideal load gave 9 mV, 32 fF gave 91 mV at tt), which led to the capacitor trim.

The capacitor trim first used NMOS switches. They pass dp only below vdd - vth, after the decision is mostly set, and the whole range came to 13 mV. PMOS switches pass the upper part of the swing, and the range came to about 65 mV (about 84 mV since the bank grew, below under the offset bench).

With 1u reset devices on dp and dn, the trimmed node was not fully reset at ss, and codes +31 and -31 gave a smaller threshold than codes +8 and -8. 2u devices reset it and the transfer is monotonic at both corners.

With binary widths the larger banks moved the threshold more per unit, and the step from code 15 to 16 was 15 mV against a mean of 2.8 mV. The switches of bits 1 to 4 are now 0.93 to 0.82 of their binary widths and their capacitors 0.71 to 0.37, and the largest step is 4.1 mV at tt and ss.

With the coupled-inductor stand-in the preamplifier was open to 10 GHz and the held signal was 73 mV at ss. On the project's channel model the port rang near 8 GHz, the preamplifier clipped the first lobe and the integrator pair ran out of tail current on it, while the later lobes of opposite sign were integrated in full. The held signal fell to 29 mV at ss for an isolated bit and 16 mV for a 1 0 0 1 pattern. The 184 ohm damping and the 80 fF output capacitor bring it to 97 mV at ss.

A first strongarm bench forced the previous decision with a 40 mV step 0.44 ns before the trial edge, through 2 kohm and 100 fF. The step had not settled, and it read as 9 mV of hysteresis. The step now comes at 0.55 ns through 500 ohm.

Model
-----

The model is a statistical eye in sikir/eye.py, fed by block runs at the corner in sikir/model.py (doc/model.rst gives its equations, inputs and figures).

The first front-end run put all four preamplifier copies on full rx_slicer loads, with six isolated bits, over 18.75 ns at a 2 ps step cap. It took 256 CPU s at tt. The copies that only need a load now carry two rx_integrators (the StrongARMs sit behind the integrator and do not load the preamplifier), the victim sends one isolated 1 and one 0, the integrator levels alternate between A and B, and the step cap is 5 ps. The run is 8.9 ns and about 50 CPU s.

The first victim source drove the fitted pulse into tx_p. The fitted pulse is i(vprobe) of the transmit bench, the current into tx_n, and it is negative for a 1, so the model's 1 was the driver's 0 and the rising lobe came out negative. The source now drives the fitted current into tx_n, as the driver does. The lane's neighbour sources keep the other orientation, which only inverts the neighbours' data.

The first trim run searched 18 StrongARMs over +-90 mV with nine bisections of 2.6 ns each and took 312 CPU s at tt. A clock of 625 ps period to halve each trial left the StrongARM only 312 ps of reset, and every threshold came out at the forced previous decision, +-40 mV, which is what dp and dn still held. With 590 ps of reset tt looked right, but at ss the code-0 threshold still moved 25 mV with the previous decision. The trim run now clocks the StrongARMs as clk_a does in the lane (312.5 ps high in 1250 ps), each code searches its own bracket around 2.2 mV a code (2.7 mV since the trim bank grew), and there are eight bisections of 1.8 ns.

Building trim codes from the measured bit weights (codes 1, 2, 4, 8, 16) overshot the carries: at tt the weights summed to 37.5 mV at code 15 against 34.4 mV at code 16, a transfer that falls back, because the banks compress. Codes between the measured ones are now interpolated, and codes 15 and -15 are measured so that the largest carry is in the table.

The first clock-path run carried lanes at five codes (0, 32, 64, 96, 127) and took 239 CPU s at tt. The five line delays lay within 2 ps of straight lines through codes 0, 64 and 127, so three lanes are kept.

The clock-path run's operating point failed on dynamic and true gmin stepping and came out of source stepping with the sparse solver, about 90 of its 275 CPU s at tt (a hand run on a machine running eight simulations). With KLU it converges in dynamic gmin stepping and the run took 179 CPU s. The dividers can start in the other state, which swaps integrators A and B; read_clock takes the later of the two apertures and the spacings between them, so every figure it returns agreed within 0.1 ps (path delay 3756.4 ps, line delays 2083.7, 2776.4 and 3532.2 ps, A-to-B spacing 629.4 ps in both). The clock-path runs use KLU; the other model runs never needed source stepping and keep the sparse solver.

The clock-path run at 1.26 V and -40 C on typical transistors found no operating point (gmin and source stepping failed in the coil clamps), while the same deck converged at the corner's own conditions. rx_div2 has no reset and its latch loop is bistable. An initial condition on the divider's loop, as the clock path bench sets it, lets every run converge.

The clk_driver delay from the ck90 edge to the coil current's zero crossing is 325 ps at tt, longer than half a UI, and the transmit driver's current reaches half its peak about 500 ps after the edge that opens its window. The model therefore measures its phase origin on the driver's own pulse (half a UI before the current's half-height point) and the aperture from the clock current's own reversal, rather than from the clock edges.

The clock-path run at ss found no operating point at 1.26 V and -40 C even with the divider's nodeset, and options that raised the iteration limits broke the run at 27 C that had converged. When the operating point fails, the run now starts the clock path from rest (uic) and lets the five clock periods before the stop run it in, which the last-edge measurement does not mind.

The first front-end runs gave a victim response with lobes of both signs 600 ps apart and a post-cursor of 50 mV at tt. The transmit pulse of that run (sikir/transmit.py at a 5 ps step cap) came from a transmitter whose coil current followed the pattern only for the first eleven bits, so the fit spread the bit over three UIs at half its height (-6.3 mA against -11.9 mA). The model now refuses a pulse whose opposite lobe exceeds 15 % of its peak. The transmit pulse run was repaired meanwhile (-11.9 mA, opposite lobe 8 %), and the committed tables come from it.

The victim copy's integrators first had no StrongARMs behind them, so their held values were 33 % larger than the memoryless integral with the slicer's own transfer (82 mV at tt). With the slicer pair on the victim copy the difference is 24 mV in 421 mV at ff: the static transfer over-compresses a 100 ps lobe by about 6 %.

The model's first integrator was memoryless: a rate r(v), the held value of each level run divided by the aperture length, summed over the aperture. On the drawn slicer it read the victim copy's held values 32.6, 21.2 and 41.0 mV low (tt, ss, ff), and the model's eye height lay 21.0 % under the lane's held signal at ff (276 against 350 mV). The level run's held trajectories show why. The tail current builds up from its sink at 0 V, so the aperture's thirds weigh 0.74, 1.13 and 1.09 of their mean (tt, bench apertures), while r hardly moves with the held value (1.39 to 1.43 mV/ps over a whole aperture at 457 mV, tt). A lobe late in the aperture therefore holds more than the mean rate gives, and the compression is in v, not in V. The integrator now has state and the aperture's own weight (the model document, eq. 2 and 3), with the weight taken on the reference slicer under rx_timing. Applied to the ff lane's own recorded preamplifier output at its own apertures, it reads the slicer's held values within 0.3 % on average and the smallest within 2.9 mV (hand run of the ff lane on the circuits of 744eba9, extracted slicer).

The signed check at first read +4.5, +15.6 and -3.3 % (tt, ss, ff). At tt and ss the victim's isolated 1 fell on the first aperture of integrator B in the run, which started about 20 ps late and held 8 and 16 % less than the isolated 0 on A, whose trajectory the model followed within 2 to 4 %. The victim's bits now come three UIs later, off the first aperture of either integrator.

The weight under rx_timing was first taken on the aperture of A that follows the clock path run's settled stop, which comes from the run's first clock periods. At tt that aperture began to integrate about 40 ps late and the weight summed to 271 ps against the bench's 313 ps. It is now taken on the last whole aperture of A, which the last clock edges make (309.5 ps at tt, 314.5 ps at ff). The aperture length and the A-to-B spacing were still read on that first aperture. Once the deskew line's input buffer moved the clock path by 75 ps at ss, they read 305.6 and 634.5 ps there, against 295.4 and 624.8 ps on the last apertures of the same run, and the model's margin at ss fell from 0.405 to 0.392 UI. Both are now read on the last aperture of A that one of B follows, and the margin at ss is 0.406 UI (model bench by hand).


Logic
-----

The logic is two tops, sikir_tx and sikir_rx, with one training engine shared by the receive lanes
(at first one a lane, see below) and one sequencer that asks software, through STATUS, for the transmit mode each step needs. The logic bench
(``python3 -m sikir.logic``) runs both tops in Verilator with a lane model per lane that computes
every decision from the model tables with 2 mV rms of seeded noise, and checks the codes found
against the eye computed from the same tables without noise. Until the model's tables were
committed it ran on synthetic tables (``python3 -m sikir.logic --synthetic DIR``: BPM pulses
integrated over half a UI, an eye 0.456 UI wide, code steps of 14, 22 and 8.5 ps, trim LSB about
2 mV).

The receive and retimer clocks are treated as mesochronous. The retimer's 100 MHz clock must run at
the forwarded word rate, because the link has no idle words to drop or insert, so the FIFO is a
Gray-pointer FIFO of eight words that starts at half full and flags a slip. A retimer clock of
another frequency would need rate matching at a higher layer.

The first bench read every lane as not in traffic and its code as far off centre. The reads fell in
re-centring windows, where the deskew output carries the probe code and the lane is not in its
traffic state. LANE_STATUS now reports the lane's tracking code and an in-traffic bit that holds
through windows, and the bench reads those.

The first PRBS15 check after training counted 130 to 270 errors in 32k bits on every lane. They were
the words sent before the transmitter changed mode, counted as soon as the checker was seeded. Check
mode now counts only after four error-free words in a row, and the bench then reads 0 errors.

A lane stuck at zero from reset never reached the sweep: both trim searches saw no step and flagged
the end of the range, so the sweep's zero-seed and ones test went unexercised. The stuck case now
holds one lane at zero from reset (trim range flags) and another from the sweep on (sweep failure).

With the lane and sequencer time-outs equal, the sequencer's fired first, stopped every lane and left
no lane's step time-out bit set. In lane steps the sequencer now allows twice TIMEOUT as a backstop,
so a lane that overruns says so itself.

Training prefers the eye with room on both sides, so at tt, where 128 codes hold 2.9 UI, drawn lanes
trained between codes 41 and 84, and at ff, where the range holds 1.7 UI, between 28 and 99. The drift
case runs the clock path from its fast to its slow delay and back, so lanes near the low end jump up
one UI of codes on the way out and lanes near the high end jump down on the way back. A code step may
slip the lane's divider by a bit in that case (one step in 16, drawn), and the window re-aligns.

The bench costs 55 to 70 CPU s, of which Verilator's C++ build is 45 to 50 s (with -O1 and
``--unroll-count 4``; with -O0 the build took 36 s but each case ran ten times slower). Icarus runs the
same bench too, at about 24 s for the three-lane reference training alone, so pytest checks the
eye choice on a Python mirror of the RTL's selection (``sikir.logic.choose_eye``) instead of the RTL.

On the committed model tables the first drift run at ff lost payload on half the lanes. At ff the
line steps 7.0 ps, so 128 codes hold 888 ps, less than one UI plus an eye (906 ps), and the clock
path moves 672 ps between its fast and slow delays (96 codes). The jump rule asked for both edges of
the eye to stay in range after a jump, which never held, so lanes ran into code 0. With only the new
code required in range, a lane near code 23 jumped to 113 and straight back every window, because
each end triggered the opposite jump. A lane now jumps only toward the end it has been stepping to,
and a probe beyond the range sits at the end code. Even then lanes with their low edge below code 0
never jumped: the edge and the margin were compared as unsigned 9-bit values, so an edge of -1 read
as 511. The comparisons are signed now, and the ff drift case passes.

A lane beside the clock coil read a whole closed stretch of codes as an inverted eye at ff. The clock
coil's offset there reaches 50 mV, the slicer then decides all ones, and a constant stream errs on
every bit in the self-synchronising checker just as an inverted one does, which made the spacing 23
codes against 41. An inverted code must now also hold 3/8 to 5/8 ones.

The model tables show two limits of the circuits. Beside the clock coil the fixed offset
reaches 26 mV at tt and 50 mV at ff, against trim ranges of +49/-50 mV and +57/-57 mV, so those two
lanes have as little as 7 mV of trim left at ff for their own offset (the bench draws smaller offsets
there). At tt that offset changes by about 0.5 mV/ps at the trained phase, so one code of re-centring
(11.4 ps) moves their residual offset by about 5 mV, and the re-trim is made only at training. The
bench checks the residual right after training, and the codes and payload after drift.

On the committed model tables the reference lane (lane 4 of sixteen with no drawn skew or offset,
with noise) trained to deskew 71, trims 0 and 0 at tt (edges 58 and 84, spacing 26), deskew 80,
trims 1 and 1 at ss (edges 72 and 88, spacing 16) and deskew 51, trims 0 and 0 at ff (edges 28 and
75, spacing 44), each the centre of the noiseless eye that ``sikir.logic.choose_eye`` picks from the
same table.

The tables rebuilt after the clock driver's splitter repair and the larger trim bank brought two bench
faults to light. With steps of 5.6 mV near code 0 at ff, lane 10's slicer B (offset +0.09 mV) trained
to trim 1 and a residual of -5.59 mV, over the check's two mean steps and 1 mV. The counts showed
why: each code's decisions read as all ones or all zeros, with the first words of every count still
carrying the previous code's decisions. The decision noise was 2 uV, not 2 mV: the bench scaled its
noise table (unit sigma in thousandths) by noise_mv and then by 1/1000 a second time. And the trim
took effect in the counted words about 7.5 words after it changed (the lane word, the 8:16 step and
the clock-domain FIFO), while the calibration waited only 2 words (register CAL, settle words, reset
value 2), so a code whose own decisions were all zeros read 44 of 64 ones from its predecessor and
the midway rule landed one code off. With the old steps (about 3.7 mV there) one code of error stayed
inside the check. The bench now applies 2 mV rms to every decision, and the reset value of the
calibration settle is 8 words, as the sweep's is. All eleven cases pass on the rebuilt tables, the
reference lane trains to deskew 70, trims 0 and 0 at tt, deskew 79, trims 0 and 0 at ss and deskew
51, trims 0 and 0 at ff, and the planted fault logic_eye_edge still fails the bench (491 failed
checks). The cases before this repair (every figure above) ran with 2 uV of decision noise.

The tables rebuilt on the drawn slicer and the faster StrongARM clock moved the ff aperture 16.5 ps
later, and lane 11 of the train case at ff stopped with "sweep found no eye" although the model gave it
true eyes at codes 0 to 39 and 83 to 126. Its widest eye reached the end of the range, and the sweep
closed that run at index 128 in the same step in which it read whether a run had been chosen: the
choice was registered one step too late and read as none (a phase window of about 4 ps). The scan now
ends one step after the run that reaches code 127 is closed. With that repair the drift case at ss
lost 16 payload words on lane 5, and the same loss showed on the unrepaired logic at another seed (22):
after a window's last step the lane went back to traffic on a start word read at the old word offset
before any alignment word, a PRBS7 word read through errors at the new code matching 0B37 by chance
(about 60,000 such reads a drift run). REALIGN now takes the start word only after it has seen the
alignment words in that window. All eleven cases pass, the drift case at ss on eight other seeds too,
and the reset test finds no unknown output.

The StrongARM's trim alone cannot cover the offset at its input (28.7 mV rms on the drawn slicer against
+-43 to +-63 mV of trim), so the preamplifier gained a coarse code, and the offset search now runs in two
parts. Each lane searches the coarse code from -15 to +15 with both trims at 0 on the ones of both
StrongARMs together, then both trims at that coarse code. The coarse search files its codes on the sum
but counts a code as near 50% when either StrongARM's own count is, and it has no test on the distance
between its 10% and 90% codes. Two StrongARMs whose offsets differ by d put the sum at half for about
d divided by the coarse step codes: StrongARMs 116 mV apart, which a +-58 mV trim still takes at tt,
give some 15 codes at 8 mV a code, which the trim search's rules (8 codes) would read as data on the
coils, failing the whole training for one lane. Live data still reads near 50% on each StrongARM at
every code.

The trim search used to take the lower of the two middle codes when the middle fell between them,
which leaves up to one trim step less 2.6 mV of residual. The logic cannot keep every code's count, so
it counts both middle codes again (two more codes of settle and count, 32 words at the reset settings)
and keeps the one whose count is nearer half, the lower on an exact tie. The fine searches settle their
ties together, each StrongARM at its own codes. A hand run of the same rule in Python
(``sikir.logic.offset_search``, 64 decisions with 2 mV of noise, 20,000 offsets drawn evenly over
+-30 mV at each corner on the committed trim tables) left every residual within the larger trim step
beside the code taken (at most 0.83, 1.00 and 0.79 of it at tt, ss and ff), where the lower middle code
put 0.7% to 1.4% of the StrongARMs beyond it (at most 1.5 of it). The bench's residual check is now
that step, where it was two mean steps and 1 mV.

The bench draws each lane's offset as a part shared by both StrongARMs (19 mV rms, the preamplifier's)
and a part of each (16.6 mV rms), clipped to 0.8 of the coarse range and 0.6 of the trim range
(``SHARED_OFFSET_MV``, ``SLICER_OFFSET_MV``, ``SHARED_REACH`` and ``SLICER_REACH`` at the top of
``tb/sikir_bench.sv``), where it drew one part of 6 to 12 mV rms. With those draws the stuck case at tt
lost 36 payload words on lane 4: the lane took a start word 4 words after the start command, out of the
random idle decisions of a trimmed lane, so its window timer ran 36 words ahead of the transmitter's
and its first window cut payload short. Realignment in a window already waited for the alignment
words; the start of traffic now does too.

The bench was first run on copies of the committed tables in build/ with coarse steps of 7.1 to 8.9,
5.8 to 7.2 and 8.0 to 10.0 mV a code at tt, ss and ff (``sikir.logic.synthetic_coarse`` at a mean of
8.0, 6.5 and 9.0 mV), before the tables had a coarse transfer. On the first tables with one (coarse
units of 0.6u, +-47 mV at ss) the coarse case at ss failed: its shared offset of 58.5 mV, 15 mV past the
fine range, lay past the coarse range too, so the coarse search flagged four lanes. With the units
doubled (+-92 mV at ss, tables of 6a6bd1f) every case passes, in CI on 6a6bd1f as well (0 failures, 122
CPU s). On the synthetic copies all thirteen cases passed (95 CPU s with the Verilator build), and the
reset test finds no unknown output. The tie case's offsets stand 6.7 count sigmas (coarse) and 3.7
(trims) from changing the codes it expects. Its trims need 64 words a code: at 32 the trim tie kept at
the upper code stood only 2.6 sigmas from the lower one at tt. On copies of the logic, a search that
kept the lower middle code failed the tie case on lane 13 (coarse -15 where -14 was expected) and lane 6
(trim B -2 where -1 was expected), a trim tie counted twice at the lower code failed it on lane 6 alone,
and the planted fault logic_eye_edge failed the bench (623 failed checks). The reference lane on the
copies trained to deskew 69, coarse 0 and trims 0 and 0 at tt, deskew 78 at ss and deskew 50 at ff, with
coarse and trims 0 at both, each deskew code the centre of the noiseless eye.

The search module itself runs in Icarus under pytest against the Python mirror on 120 searches of
noisy counts (``tb/trim_search_check.sv``), and agrees on every code and flag. The same module keeping
the lower middle code disagreed on 11 of them, each a tie that the count kept at the upper code.

The coarse search costs area in every lane until the engine is shared. A generic Yosys synthesis of
sikir_rx_lane (``read_slang``, ``synth -flatten``, no Liberty) gave 8,717 cells and 860 flops, against
6,877 and 754 before, most of it the third search module with its paired counts and tie compare.

sikir_rx with an engine in every lane synthesised to 108,521 cells and 1.69 mm2 on the slow library
(15,492 flops), too large for the flow in CI. One engine now serves the lanes in turn: offset search
(two count paths, the first taking the coarse code and trim A, the second trim B, in the same words),
deskew sweep and margin scan, with its own reseeded checker on the served lane's word. Runs are found
as the codes go by (``sikir_run_finder``): current run, best run, widest so far, and the last whole
inverted eye below the best run and the first above it. The choice differs from one over all runs
only where a run passed over would have come back into tolerance after a later, wider run dropped
the best; ``sikir.logic.choose_eye`` follows the RTL and ``choose_eye_two_pass`` keeps the old rule,
and pytest runs the RTL against the mirror in Icarus on 170 maps. Training is 16 lanes in turn:
about 134,000 words at the register defaults (two offset passes of about 25,000 and the sweep of
83,968; 133,600 to 134,600 words from the train command to traffic in the logic bench's cases, and
306,000 in the tie case, which counts 64 words a code), so the bench allows 400,000 words and TIMEOUT
is 2^17 at reset. The bench's 18 cases took 203 CPU s, about 84 of them Verilator's build. A lane's time-out counts only
while the engine serves it, the sequencer's step timer restarts at every step, and tracking never
counts: a lane that misses the start word sets ``lost`` and waits for the next alignment words. The
lane steps time out in the sequencer, which flags the lanes still aligning or not in traffic.

The same synthesis (``read_slang``, ``synth -flatten``, ``dfflibmap`` and ``abc`` on
sg13g2_stdcell_slow_1p08V_125C, run by hand on the engine branch) now gives 54,953 cells, 0.90 mm2
and 8,498 flops for sikir_rx, no latches, against the aim of 20,000. Each lane alone is 2,164 cells
with 292 flops and its FIFO 568 with 193 (16 lanes, 43,700), the engine 4,740 (each trim search
1,136, the run finder 776), and the register reads with the counters that only they show (check
errors and bits, windows, jumps) about 10,500: without the lane reads the top is 44,402 cells. What
each lane must keep (alignment on 16 offsets, a PRBS7/15 checker, 32-bit check counters, a 32-bit
window timer, probes and step arithmetic) costs more than the 1,100 to 1,400 cells a lane that the
plan counted, so the aim needs a smaller per-lane list (check counters shared or narrower, a shared
window timer) or a smaller FIFO.

The row's history by attempt: attempt 1 is the shared engine above, 54,953 cells. Attempt 2 shares
what the lanes counted only for the registers. One window timer serves the die: the first lane to
take the start word restarts it, and each lane keeps how many words later it took the same start word
(0 to 3) and opens its window that many words after the die's. Windows are counted once for the die,
jumps count to 255, and check mode counts words once from the first lane whose checker is seeded,
each lane keeping the words before its own seed (up to 1023), with 16-bit saturating error counts.
The two probe counts of a window became one signed balance, the low probe's errors less the high
probe's. The synthesis bench (``benches/synth.py --top rx``, by hand on the engine branch) gives
44,858 cells, 0.74 mm2 and 6,974 flops, each lane alone 1,678 cells with 192 flops. The logic
bench's 18 cases pass in 182.5 CPU s, the reset test finds no unknown output, and the planted fault
logic_eye_edge still fails it (51 failed checks in the train case at tt and the drift case at ff).

Attempt 3 takes the re-centring arithmetic out of the lanes. In traffic the engine visits one lane a
cycle and keeps in it its two probe codes and whether its next window ends in a jump, and to which
code. The lane keeps the balance of its two probes and steps one code, or takes the jump, straight
after the second probe as before, 14 words before the alignment words at the register defaults and
in the logic bench, which changes only PERIOD. That step alone gave 43,880 cells and 7,330 flops
(about 1,000 cells fewer for 356 more flops). The lane's 10-bit window counter went next: a lane
that has aligned and then reads anything but the start word, or has not taken it three words after
the first lane did, has missed it. Jumps count to 15, and the die's timer counts down to the window,
306 cells fewer than counting up and subtracting. The synthesis bench (``benches/synth.py --top rx``,
by hand) gives 41,460 cells, 0.71 mm2 and 7,109 flops, each lane alone 1,390 cells with 200 flops and
the engine alone 5,474 with 370. The logic bench's 18 cases pass in 195.8 CPU s, the reset test finds
no unknown output, and logic_eye_edge still fails the bench (51 failed checks in the train case at tt
and the drift case at ff). Icarus, which the reset test runs, warned on a part select inside
``always_comb`` in the engine's visit, and those lines are plain assignments now.

Word alignment moved into the engine was tried in attempt 3 and not kept. The lane looked for the
alignment word at its own offset and one bit either side, and the engine aligned each lane on all 16
offsets in training and the scanned lane after a scan (39,918 cells). The drift case then lost
payload on nearly every lane at all three corners, and lanes that lost it never came back. In a
window the deskew
code changes three times (to each probe and back), the bench slips the divider by a bit at one
change in 16 as a code step may in the circuit, and a jump moves the data by one bit, so a lane can
move by more than one bit between two alignments. With two bits either side (40,613 cells) lanes 8
and 10 still stayed lost at tt, and lanes 0, 8, 10 and 15 at ff. With the engine also finding again,
in the background during traffic, the offset of every lane that missed a start word (40,712 cells),
no lane stayed lost, but one payload word was garbled on lane 8 at tt and on lanes 0, 9 and 15 at ff,
and that was not looked into. Against attempt 3 as kept, the whole change saves about 1,000 cells, so
the lanes keep their alignment on all 16 offsets.

Attempt 4 starts from the engine branch merged with the lane FIFO's repair (D10) and the new logic
cases, where the synthesis bench gives 42,638 cells, 720,035 um2 and 7,077 flops (9822ad1; the FIFO
that reads at half full is about 1,200 cells more than attempt 3's 41,460). Each cut was measured
alone against that tree and then together (``benches/synth.py --top rx``, by hand):

======================================================= ======== ========== ======
change                                                  cells    area (um2) flops
======================================================= ======== ========== ======
merged tree (9822ad1)                                   42,638   720,035    7,077
lane FIFO of four words instead of eight, alone         36,965   617,698    5,909
one trim-search count path, alone                       41,338   704,615    7,020
both                                                    36,892   617,234    5,852
and the window's steps timed once by the die            34,175   581,246    5,573
and the probes one code inside, start word marked late  34,210   582,052    5,573
and a 10-bit balance, first byte taken every edge       34,145   578,274    5,522
and the offset search's midway and tie made once        33,743   575,743    5,522
======================================================= ======== ========== ======

The FIFO of four words holds 64 bits where it held 128 and its pointers are three bits. Its reader
reads while the writes it sees are not behind its reads (a word older than 10 ns) and its writer
writes while it sees four words or fewer (a word younger than 40 ns); reading starts when the reader
sees one word, at 20 to 30 ns, so 10 to 20 ns of room remain either way against the largest deskew
step of 2.4 ns (the file's header works it out). A count of two words either way leaves out
that each side sees the other two of its own edges late, which takes three of the four places; a
reader that waits for a word it can see and a writer that stops at four seen leave a window of only
two words, so one side would keep less than one word at some phases. In the fifo case (ss, word
clocks at sixteen phases) no word was lost at any code step, and the forced overflow set the FIFO bit.

One count path takes the coarse code, then trim A on the even bits, then trim B with trim A kept. A
search of trim A that sees data on the coils ends the pass at once; one that reaches the end of its
range still lets trim B be searched, so both StrongARMs' flags read as before. Training grew from
about 134,000 to 166,000 words (166,006 to 166,672 in the train cases) and the tie case, at 64 words
a code, from 306,316 to 452,278, so the bench allows 500,000 words, and the time-out case waits
80,000 words instead of 60,000 for the time-out while waiting for PRBS7 that follows both offset
passes (about 42,000 words with TIMEOUT 20,000).

The lane's window counters (settle and count, eight bits each) went to the die. The die runs the
window's steps once (settle, seed, count at each probe, then the step) from its timer, and delays
them by one to three cycles; each lane takes the steps of its start lag, so it probes, counts and
steps in the same cycles as before. The steps stop at a new start word, so a lane that enters traffic
never starts in the middle of one. In the whole top this step saved 2,717 cells, about 170 a lane
with the die's steps counted in. The probe balance is 10 bits, enough for 31 counted words of 16
errors, and WINDOW's probe word count is 5 bits (1 to 31). The deserialiser's first byte is taken at
every word clock edge, since only the second edge uses it. The offset search worked out its midway
code twice, once for ones rising with the code and once for ones falling, and the distance from half
of both middle codes of a tie; it now picks the two codes first and works the midway out once, and
keeps the lower middle code's distance rather than its count (1,136 to 1,029 cells alone; its check
against the Python mirror in Icarus agrees on all 120 searches). The lane's previous word taken at
every edge (the FIFO holds its word between valid words) saved 246 cells but added 240 flops and
5,000 um2, and was not kept.

Two of the new cases failed on the merged tree and on the cuts alike (logic bench, tt): windows
(lane 7 changed code 30 times in thirty windows, lane 1 twice, and with one count path lanes 3, 6,
9 and 11 two to four times as well) and missed_window (the lane missed a window's alignment and start
words and showed no lost bit). Both causes were in the receive logic. The windows case's causes are
the two below (the clock coil moves the edge by a code at the trims of the second offset search, and
one bit error is three checker errors, more than a hysteresis of 2): the lanes now probe one code
inside their stored edges, and TRACK's hysteresis is 3 at reset. With both, all sixteen lanes kept
their code through the thirty windows, and the drift cases at tt, ss and ff still carried their
payload. The lost bit came only from another lane's start word (three words after the first lane
took it), so a lane alone, or every lane, could miss a start word unseen since attempt 3 removed the
lane's window counter; the die's timer now marks the start word late 8 words after it is due, and a
lane still waiting sets ``lost``.

The logic bench's 26 cases pass on 7d67019 in one run of 494.6 CPU s (500.7 on b45c8e7), the reset
test finds no unknown output, and logic_eye_edge, moved to the engine's new lines, still fails the
bench (52 failed checks in the train case at tt and the drift case at ff, on both commits). The bench's CPU is over its aim of about 5 minutes:
it took 474 CPU s on the merged tree already, where the new cases and each lane's own word clock
(about twice the CPU a case) had come in, and the longer training adds about a quarter to every case
that trains.
sikir_rx still misses its row of 20,000 cells by a factor of 1.7. By hand, alone: a lane is 1,272
cells with 178 flops, its FIFO 323 with 118, the engine 4,622 (the trim search 1,029 of it, the run
finder 776); the lane reads of the registers and the state only they show (check errors, check lag,
jumps, centres) are about 4,800 cells of the top. In the lane the word alignment on 16 offsets with
its barrel shift is about 410 cells, the probe balance and its compare about 200 before narrowing,
the check error count 100 and PRBS15 about 70.

The transmitter's PRBS7 generator advanced only inside a window, so at a window's first word it
still held the word it had stopped on after the last one, and lane l, which sends the pattern l words
late, repeated that word l + 1 times: from lane 9 on, the repeats reached past the probe's eight
settle words and seed word into the low probe's count. The generator now runs through traffic. In the
logic case windows (tt, seed 61, thirty windows at PERIOD 2^9, no drift, each lane's code read after
each window) lanes 6, 7 and 9 to 15 changed code 2 to 30 times with the generator held, and lanes 6,
7 and 9 (10, 30 and 8 times) with it running (per-lane engine, one demux clock for all lanes,
367f1f7). With each lane's own word clock only lane 7 changed (30 times, 4037283), and on the shared
engine lane 7 (30) and lane 1 (twice).

Lanes 7 and 8 dither with the generator running too, and the cause is the clock coil between them.
The edges that a lane probes in its windows are the edges of its run in the sweep, which ran at the
trims of the first offset search, made at code 64. The second search runs at the trained code, where
the clock coil adds another offset (``clock_neighbour_mv`` swings by +-23 mV across the UI at tt), so
the trims move by a step and the edge where the true eye meets the inverted one moves by a code. At
seed 62 lane 8's low probe (code 68, error-free in the sweep, 503 errors at code 67) then read 90 to
108 errors of 256 at the new trims: the lane stepped up, its high probe, one code past its stored
edge, read 13 to 29, and it stepped back, thirty times in thirty windows. With the clock coil's
offset left out of the bench lane 8 kept its code (seeds 62 and 64: 30 and 26 changes with it, 0
without). A second cause makes any lane with a soft edge dither: one bit error is three checker
errors, more than the TRACK hysteresis of 2, so one noise error at an edge probe steps the code and
the other probe, now one code past its edge, steps it back (lanes 0 to 3, 6, 8 to 10, 12 and 13 at
one seed or another of six with the clock coil's offset left out; with a hysteresis of 8, lane 7 or
8 at five seeds of eight, lane 6 at one and lane 11 at one). Both fixes lie in the receive logic, and attempt 4 at the cell count made them: the
lanes probe one code inside their stored edges, and TRACK's reset hysteresis is 3, above one bit
error. The windows case passes since.

The start word taken with no alignment words before it (D8) shows as about one false start in
65,747 random words a lane. The case idle_start lets the transmitter idle 300,000 words while the
receiver waits for the start word, so sixteen lanes see about 73 start words at random; with the
alignment requirement taken out of a scratch copy of the receive logic, a first version of 40,000
words already failed (lanes 0x0076 in traffic on idle decisions). The case takes 20.6 CPU s at
300,000 words (``--case idle_start``, b3f6294 with the longer idle), and the whole bench 255.4 CPU s
through ``signoff sim signoff/sikir.toml logic``.

The lane FIFO started reading when it saw four words, two words behind the writer, so in traffic the
writer saw seven of its eight places taken at six of sixteen phases of the logic clock and six at
the others (logic case fifo at ss, seed 62), and its overflow was a pulse of one
5 ns word clock, which a flop on the 100 MHz logic clock catches at half the phases. It now starts at
two words seen: it holds four to five, the writer sees four to five and the reader two to three. A
writer that finds all eight places taken drops words until it sees half full again and holds its
overflow level meanwhile (four words or more, which two flops on the logic clock always see), and a
reader that finds none stops and holds its underflow level until it starts again at half full. In
the same case the old FIFO dropped no word at any code step at any of the sixteen phases, the sweep's
first move included, because its writer never saw eight: the drops at the sweep's first move that
the review found did not show in this bench, and the case passes on the old FIFO as well (its forced
overflow, a word clock 4% fast for 300 edges, dropped six words, and the FIFO bit of STATUS was set).
The new FIFO dropped four words there and held overflow for four logic cycles. Attempt 4 at the cell count
(above) then made the FIFO four words deep, reading from the first word it sees.

The bench's word clocks were one demux clock shared by all lanes, so a deskew step moved the
decision phase but not the FIFO's write clock. Each lane's word clock now follows its code, drift and
a case's fixed phase; with sixteen distinct edges in every period the cases cost about twice the
CPU they did (train at tt 7.4 to 12.4 CPU s against 3.7, drift at tt 27.6 against 9.3, on a machine
shared with other runs). The 26 cases at 47e1a80 took 311 CPU s plus about 84 for Verilator's build,
against 203 for the 18 cases before. Each lane's clock is a process that rises on its own time and
falls at the forwarded clock's next edge. One process making every lane's edges in time order cost
more (train at tt 9.0 CPU s); falls written by another process, one variable written from two
processes, left training unfinished in Verilator; and falls scheduled as delayed non-blocking
assignments gave 73 failed checks in train at tt. Neither cause was looked into further.

The bench's CPU was then brought back (hand runs of ``python3 -m sikir.logic`` into build/logic,
at 62ffaa8 with the CPU print per case, and on the tree of the commit that adds this note, on a
machine shared with other runs, where the same case varied by up to half between runs):

.. list-table:: Logic bench CPU (s), all 26 cases, model tables of tt, ss and ff
   :header-rows: 1

   * - part
     - 62ffaa8
     - after
   * - Verilator build
     - 116.3
     - 40.8
   * - 26 cases
     - 349.4
     - 227.6
   * - total
     - 465.7
     - 268.4

Every case printed the same training lengths, scan rows and failed checks before and after, train
at tt wrote the same code trace, and the planted eye-edge fault failed the same 31 checks in train
at tt. What saved it:

- Time steps. In a zero-delay simulation only the order of events counts. Every event of the bench
  other than a word clock's rise lies at 0 (transmit clocks), 0.1 (pattern check), 0.8 (logic clock)
  or 1.3 ns (forwarded clock) of each 2.5 ns, so a rise is made 1 ps after the last of them before its
  own time: no flop or process sees edges in another order, a FIFO's write clock crosses a logic
  clock edge at the same code step as before, and the lanes that rise between the same two events
  share one time step (about four rise steps a period instead of sixteen). A new timed event in the
  bench must be added to that list. One process makes all sixteen clocks and decides the lanes of a
  step in the order of their own times (the lower lane on a tie, the order in which Verilator ran
  the sixteen edge processes). A lane's word, decided at one edge, is put on demux_word just before
  its next edge, where the FIFO takes it, as the non-blocking write did; written non-blocking from
  the clock process it reached the FIFO one edge early and changed the offset search's counts.
- Decisions. A word's two offsets (the slicers' drawn offsets, the clock coil and the codes) are
  worked out once an edge instead of once a decision, and the noise table is scaled by the table's
  rms once when it is read. With these two changes alone the cases took 212 CPU s.
- Build. Verilator copies a task's or function's body into every call, and the sequence of cases
  held 23 copies of check_lane with six copies of ideal_class in each (235,000 of 345,000 lines of
  C++; one file took 89 of the build's 117 CPU s). check_lane now works out the ideal eye once for
  every code, ideal_run calls ideal_class from one place, and training, the lane checks and the
  margin scan run in a process each that a call starts and waits for (each begins with a register
  access, so it starts at the same clock edge as before): 71,000 lines. The draw of lanes served
  the same way moved the trace's first lines by a cycle, since it ran after the trace process in the
  same time step, and was left inline. Compiling the big file at -O0 (27 against 89 CPU s) made the
  cases slower (drift at tt 43 against 24 CPU s), since its copies of Verilator's scheduler
  templates were the ones linked; -O2 saved 4% of a case's CPU for 15 s more build; non-inlined
  tasks (``no_inline_task``) are refused by Verilator when they read module variables.

Crosstalk and offset benches
----------------------------

The crosstalk bench (benches/xtalk.py) runs the victim lane's transmitter (ser_tree and tx_driver from
bench sources through 100 ohm) through the coils, clamps, rx_bias, rx_preamp and rx_slicer, with the
apertures made by rx_timing from rx_div2, which a 1.6 GHz bench clock drives through 100 ohm with 35 ps
edges. A short quiet run of 24 bits comes first. Its coil current gives the fitted bit response for the
neighbours, and integrating its preamplifier output over half-UI windows gives the eye in aperture phase,
whose centre sets the clock delay for the three runs that follow: quiet neighbours (500 ohm across each
neighbour coil, as the lane terminates the clock lane's neighbours), both neighbours driven by the fitted
current with unrelated PRBS15 data, and the real clk_driver on one neighbour coil with the other toggling.
Every held value is taken at its StrongARM's clock edge and compared with the bit sent whose coil current
rose last, at most one UI before that edge, so a wrong or inverted decision shows as a negative height.
tx_driver's enable is low for the first 7.3 UI, which gives the idle held value that a trim at the trained
phase cancels.

.. list-table:: Crosstalk bench at ss (schematic, signoff sim, 48 bits a case, 43 decisions compared in each, none wrong; 271 CPU s)
   :header-rows: 1

   * - case
     - smallest held signal (mV)
     - against the idle level (mV)
     - loss (%)
     - idle held value (mV)
   * - quiet neighbours
     - 173.0
     - 173.6
     -
     - 0.6
   * - both neighbours toggling
     - 160.9
     - 161.5
     - 7.0
     - 0.5
   * - clock coil and one neighbour
     - 156.9
     - 165.7
     - 9.3
     - 11.9

The bench prints the smallest held signal as signal_mv and its loss as loss_pct, and the figures against
the idle level as signal_trimmed_mv and loss_trimmed_pct. The clock coil puts a held offset of fixed
sign of 11.9 mV into its neighbour's apertures at the trained phase, 7% of the signal; the trim at that
phase removes it, and the loss of that case then falls from 9.3% to 4.6%. The eye in aperture phase runs
from 225 ps before the coil current's rise to 85 ps after it at ss, and the apertures sit at its centre,
69 ps before the rise. At the crossing of slow transistors and -40 C the held signal is 176.9 mV and the
loss 9.8% (clock idle offset 16.8 mV).

The first crosstalk runs used the lane's 5 ps step cap and took 640 CPU s at ss on a loaded machine.
A 10 ps cap held the quiet signal within 0.1% (173.7 mV against 173.8 mV) at two thirds of the CPU, so
the bench uses 10 ps; the whole bench then took 271 CPU s at ss.

The offset bench (benches/offset.py) runs one mismatch sample at tt: the idle receive coil (its
transmit port and both neighbours across 500 ohm), clamps, rx_bias, rx_preamp, rx_slicer, rx_div2 and
rx_timing. In one ngspice run, so that the sample keeps its mismatch, it steps each StrongARM's trim code
from +31 down to -31 with two decisions a code, takes the last code with 10% ones or fewer and the first
with 90% or more, sets the trim midway, and then steps a differential test current across the receive
port up and down through +-9 mV at the StrongARM input in 1.5 mV steps. The threshold is the mean of the
two flips, referred to the idle held value, so the residual contains the preamplifier, integrator and
StrongARM mismatch together.

.. list-table:: Offset bench, 20 mismatch samples at tt (hand runs, seeds 1 to 20, schematic)
   :header-rows: 1

   * - quantity
     - value
   * - largest residual, either StrongARM (mV)
     - 4.67 (sample 1, B); every other sample under 1.8
   * - residual over the 40 StrongARMs, rms (mV)
     - 1.16
   * - idle held value before trim, rms and largest (mV)
     - 27.2, -63.0
   * - trim codes chosen
     - -31 to +26
   * - searches that reached the end of the range
     - 1 (sample 1, B, at -31)
   * - threshold shift with the previous decision (mV)
     - -1.7 to +1.6
   * - CPU a sample (s)
     - 76 to 151, mean 115, on a machine shared by six workers

Samples 1 to 13 and 15 to 20 ran on the bench before the reset described below, sample 14 and a repeat
of sample 1 on the final one; the repeat gave 4.57 mV against 4.67 mV.

The first offset bench stepped codes 30 ps before a clock edge, which fell 156 ps into an integration.
Switching the larger trim banks kicked the held value by up to 10 mV, and sample 2 took trim -9 where
-1 was right, with no flip inside the ramp. The second stepped both codes 250 ps after a StrongARM clock,
and a decision still regenerating near its threshold was flipped by its own code step. Now each code
steps in the middle of its own StrongARM's precharge (A's at B's clock and B's at A's), after a 4 ns
run that finds the delay through rx_div2 and rx_timing and moves the bench clock to put the strobes on
the grid. With one decision a code the first decision after the sign change (+0 to -1) still came out
wrong in sample 7, because the idle trim bank rises through a 0.5 um PMOS, and the search set trim +2
where +6 was right (residual 8.1 mV). Two decisions a code make such a code read 50%, which the 10% and
90% rule passes over. In sample 14 the divider then started in the other state after the clock was
moved, because ngspice began the second operating point from the end of the first run, and the strobes
missed the grid by a whole UI. The clock delay is now a parameter, moved with alterparam and a reset, so
both runs start from the same guess; the bench checks that the idle held value is the same before and
after (within 1 mV), which also shows that the sample keeps its mismatch.

Before trim the idle held value spreads far more than planned: 27 mV rms over the 20 samples
(preamplifier output offset about 6.5 mV rms, times about 4 in the integrator, plus the integrator pair's
own 5u/0.13u devices), against the 16 mV of the plan. The largest, -63.0 mV on StrongARM B of sample 1,
is beyond what trim -31 cancels, so the search reaches the end of the range and flags the slicer, though
the residual there is still 4.7 mV. With a trim range of about +-65 mV at tt, one slicer in about 40 is
flagged at tt.

Mismatch left on in one block at a time (8 samples at tt) put 19.1 mV rms of the idle held value on the
preamplifier (common to A and B; about half of it the kit's length mismatch of the 0.13 um input pair,
which a wider device does not reduce), 13.6 mV on the integrator pair and 9.4 mV on the StrongARM itself.
Neither of the first two is a cheap resize: the preamplifier's input pair loads the coil, and a
four-times integrator pair would halve its share at four times the load on the preamplifier and a new
gm/C. The trim bank grew instead. It could not be stretched by width alone, because a bit's threshold
shift compresses as its side of the StrongARM slows (fitted on the block bench as 400 mV x (sqrt(1+x) -
1)/(sqrt(1+x) + 1), x the bits' loads added up): 1.6 times the capacitors gave 1.12 to 1.19 times a
bit's shift. Switch and capacitor scaled together by k give about k^1.2, so each is now about 1.4 times
its old size, sized for steps near 4.1 mV at code 1 and at every carry, with the upper codes stepping 0.9
to 2.5 mV. The strongarm bench (hand runs) gives +84.4/-83.5 mV at tt, +76.2/-74.1 mV at ss and
+92.9/-91.7 mV at ff, every step monotonic and at most 4.1 mV at tt and ss; at ff the bottom codes step
4.1 to 5.6 mV (codes 0 to 5). A 5 mV input against the previous decision decides in 261.0 ps at ss
(260.6 ps before) and 181.9 ps at tt.

The offset bench took 110 CPU s a sample on a quiet machine, about 200 ns of the receive front end for a
scan of all 63 codes, two decisions each, and a 26-level ramp. It is now one run that stops at every
strobe, reads the decision made half a period earlier and sets the next trim word with alter, at the
same step instants as before, as the register block does. The first stop reads each StrongARM's idle
held value, and the trim transfer gives the code where ones should start. The search starts three codes
above it, steps up four codes while that code reads any ones (the StrongARM's own 9.4 mV is not in the
held value), then scans down one code at a time in the logic's order to the first code of all ones; the
logic's 10% and 90% rule runs on that window, which must open on no ones and close on all ones or meet the
end of the range, or the bench fails. The ramp ends once both StrongARMs have settled each way. A fixed
window from the held value alone was only 2.9 times cheaper, since the StrongARM's own offset is two to
three codes. On six seeds the old full scan and the new search chose the same trim on 10 of 12
StrongARMs; the other two differ by one code where the full scan's own decisions were not monotonic (the
first decision after a carry of several bits or a sign change came out wrong), and the new picks leave
0.10 and 0.06 mV. With the larger bank the old bench failed its own check of the held value across its
reset on three seeds (its phase run read it before it settled); the new bench has no reset.

.. list-table:: Offset bench, 20 mismatch samples at tt, larger trim bank (hand runs, seeds 1 to 20 as signoff draws them, schematic)
   :header-rows: 1

   * - quantity
     - value
   * - idle held value before trim, rms and largest (mV)
     - 27.1, 63.3 (sample 1, B)
   * - trim codes chosen, largest magnitude
     - -25 (sample 1, B)
   * - searches that reached the end of the range
     - 0
   * - residual offset, worst (mV)
     - 3.32 (sample 5)
   * - clock periods simulated after the first stop
     - 25 to 38 (about 160 before)
   * - CPU a sample (s)
     - 27 to 56, mean 40, with four workers on eight cores (207 s mean for the old bench on the same seeds)

Offset cancellation
~~~~~~~~~~~~~~~~~~~

The offset at the StrongARM input has a part shared by both slicers of a lane (the preamplifier's,
carried through either integrator) and a part of each slicer (its integrator pair and its StrongARM).
The coarse DAC in rx_preamp takes the shared part and each StrongARM's trim the rest. The coarse search
counts the ones of both slicers together, so it centres the mean of their two thresholds, and each
slicer is left with half the difference of the two per-slicer parts, plus up to half a coarse step.

The coarse DAC steers a fixed current between the preamplifier's two loads. Each magnitude bit has two
equal halves of 2^k units (0.6u/1u from vbn, 8.4 uA at tt). At 0 one half feeds each load, and at 1
both feed outp for a positive code and outn for a negative one. The current into the loads never moves with
the code, so neither does the output common mode, which sits 30 mV under its value without the DAC
(252 uA at tt). A half reaches its load through one switch, two in series or two in parallel. At code 0
one half runs through one switch and the other through two, their sources see different drains, and code
0 sits 0.38 mV off at the outputs at tt. That is the step from -1 to 0 below, 1.3 times the others.

The coarse figures below were taken on the extracted slicer of 010d0b5, whose preamplifier had a 65 fF
bandwidth capacitor and 0.6u units (Held-node trim (not kept), below). With the kept slicer, 80 fF and
those units the model's trim run gave a coarse span of +-47 mV at ss against the drain trim's +-43 mV, so
the coarse step took little that the fine step could not, and a shared offset of 58 mV in the logic bench's
coarse case at ss flagged its lanes. The units and their switches are now twice as wide (1.2u/1u, 17 uA
at tt). The model tables of 6a6bd1f (merged extraction of the kept slicer) give:

.. list-table:: Coarse and fine offset steps at the StrongARM input (model tables of 6a6bd1f, extracted slicer)
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - coarse span, codes -15 and +15 (mV)
     - +171.7, -169.0
     - +92.7, -91.2
     - +305.2, -300.1
   * - coarse mean step, largest step (mV)
     - 11.36, 14.85
     - 6.13, 7.92
     - 20.18, 27.35
   * - fine span, codes -31 and +31 (mV)
     - +59.8, -58.9
     - +43.8, -43.7
     - +66.2, -65.7
   * - fine mean step, largest step (mV), at codes -1 to 0
     - 1.92, 5.25
     - 1.41, 4.71
     - 2.13, 5.95
   * - covered range, smaller sign (mV), and the largest fine step over the mean
     - 227.9, 2.74
     - 135.0, 3.34
     - 365.8, 2.80

The largest fine step is the change of sign, where the drain trim moves its capacitors from one bank to
the other.

.. list-table:: Coarse DAC (threshold shift against code 0, mV; idle receive front with rx_div2 and rx_timing, each code held four periods; hand runs on the extracted slicer of 010d0b5, preamplifier with 65 fF)
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - coarse range, codes -15 and +15
     - -98.2, +96.6
     - -49.3, +48.3
     - -189.3, +186.1
   * - coarse mean step, largest step (-1 to 0)
     - 6.49, 8.28
     - 3.25, 4.22
     - 12.51, 16.15

.. list-table:: Offset at the StrongARM input by block, tt, mismatch in one block at a time (scratch decks by hand: three seeds of eight receive fronts with bench phases; integrator and StrongARM fingers as separate devices, as Magic extracts them; preamplifier as its schematic)
   :header-rows: 1

   * - block
     - samples
     - kept: 5u/0.13u pair, drain trim, rms (mV)
     - not kept: 10u/0.26u pair, held-node trim, rms (mV)
   * - preamplifier and bias, shared by A and B
     - 24
     - 15.4
     - 15.4
   * - integrator pair
     - 48
     - 15.7
     - 8.2
   * - StrongARM, at code 0
     - 60
     - 5.5
     - 6.5
   * - all, root sum of squares
     -
     - 22.7
     - 18.6
   * - per slicer after the coarse search (half the A-B difference of integrator and StrongARM)
     -
     - 11.8
     - 7.4

The kit draws mismatch as a length and width error of each device instance (2 nm and 4 nm rms for
sg13_lv_nmos), so an offset shrinks with the length and the number of fingers drawn, not with the width.
The StrongARM's figure is below the 9.4 mV of the first split, which drew one error for each ng device.
With the kept pair and trim, each slicer is left with 11.8 mV rms at tt after the coarse search.

Held-node trim (not kept)
^^^^^^^^^^^^^^^^^^^^^^^^^

The fine step has been tried three ways, and the first is the one kept. The drain trim compresses as
its side slows (the shift of a bit falls as the loads already on grow), so its steps run from 4.1 mV at
code 1 and every carry down to 0.9 mV in the upper codes. On the drawn slicer the upper codes saturate,
so its range fell to +-58 mV at tt and +-43 mV at ss, with the largest step up to 1.9 times the mean. Loading both sides about
a midpoint would cancel the curvature, but half the bank on each side at code 0 slowed the 10 mV decision
at ss from 273.3 to 296.1 ps on the schematic.

The second and third tries were one design, drawn twice. The trim pushed charge into one held node as
its integration started, where a charge is linear in code. Each magnitude bit had an nmos capacitor of
2^k units (0.15u/0.13u) on each held node, gate on the node, and the StrongARM took a pre port to time
it. A selected bit's kick node sat at vss during the precharge, so its capacitor inverted, and it rose
just after pre, when the precharge devices were off, so the channel charge went into the held node. With
it came a 10u/0.26u integrator pair on 75 fF plates, four times the old pair's area, which halves the
pair's share of the offset (table above). Its gates put 15 fF more on each preamplifier output, and the
preamplifier's bandwidth capacitor went from 80 fF to 65 fF to give it back.

On the schematic the kick first came as clk rose and moved the threshold only 0.3 mV a code, because the
StrongARM had already taken its input. Kicked as int rose, it read +-2 mV with the wrong sign, because the
precharge devices and the equaliser, still on, shared the charge between the sides. Behind two small
inverters of 0.5 um length and a weak NOR, the kick at ss ended 100 ps after the strobe. Through three
inverters it was linear, but drawn, each of their nets carried 33 to 45 fF of wire and the kick at tt
ended after the strobe. From one strong inverter on pre (4u/8u) the largest step was 1.01 to 1.02 times
the mean at tt, ss and ff on the schematic.

On the drawn slicer the transfer was not monotonic. In the first drawing (010d0b5) each kick node's wiring coupled 0.15
to 0.37 fF into its held node, bit 0 the most. That is a fixed charge of one to two units (0.25 fC a unit
at tt), which each bit added whatever its width. Bit 0 weighed 4.3 mV where 1.5 mV was its share, and
codes 4, 8 and 16 read below codes 3, 7 and 15. The unselected kick nodes, held only by 0.3u pull-ups,
also passed 1.5 mV into the held node at code 0. The second drawing (e9574c4 and ff88fa4) ran the kick
tracks inside vss guards, held the unselected kick nodes with 2u pull-ups, and widened the gates of bits
0 to 3 and the kick driver's pmos. Each guarded kick node then carried 27 to 44 fF of wire that one kick
driver had to swing. The range shrank at every corner, and at ss code 31 read below code 16. The model's
trim table refuses a transfer that is not monotonic, so that slicer could not give model tables at ss.

.. list-table:: Held-node trim, codes -31 and +31 against code 0 (mV), and its largest step over the mean step (schematic and first drawing: slicers with bench phases and a still 0.95 V input, held value at the strobe, hand runs on 010d0b5; second drawing: extracted slicer of ff88fa4)
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - schematic, range
     - -76.9, +76.9
     - -66.1, +66.1
     - -89.4, +89.4
   * - schematic, largest step over mean
     - 1.02
     - 1.01
     - 1.02
   * - first drawing, extracted, range
     - -49.3, +46.4
     - -35.3, +30.9
     - -58.8, +57.5
   * - first drawing, extracted, largest step over mean
     - 4.7
     - 7.1
     - 3.2
   * - second drawing, extracted, range
     - -37.2, +37.4
     - -18.5, +18.7
     - -51.1, +51.1
   * - second drawing, extracted, largest step over mean
     - 3.6
     - 17.3, not monotonic
     - 1.27

The offset bench ran on this design as well. On the schematic of e652036 its 20 samples at tt read
23.6 mV rms before cancellation, and every search closed with a residual of 1.75 mV at worst. On the
extracted slicer of 010d0b5 the step between fine codes 0 and -1, where the kicked side changes, reached
about 8 mV, and two of the 20 samples failed their ramp there. The larger pair and the held-node trim were
drawn in one redrawing, so both went back together. The integrator, the StrongARM and the drawn slicer
are again those of the drain trim, and the preamplifier keeps its coarse DAC and its 80 fF.

Coarse and fine offset search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset is now cancelled in two steps. A coarse code of -15 to +15 steers the preamplifier's DAC
current between its loads and moves the held value of both integrators, and each StrongARM's fine code
of -31 to +31 cancels what is left on its own side. Both codes are sign and magnitude, and a positive code
of either kind adds a negative offset at the StrongARM input, so ones rise as either code falls. With both
drivers idle and both fine codes at 0, the logic and the offset bench search the coarse code first, on the
ones of both StrongARMs of the lane counted together (two decisions of each at every code). Each fine
search then runs at that coarse code on its own StrongARM's ones. Every search applies the same rule to
the codes that it read, in its scan order from the top code down:

* the last code with 10% ones or fewer and the first with 90% or more are found, and the code midway
  between them is set;
* where midway falls between two codes, the one whose ones lie nearer half is set, and on a tie (a clean
  step from no ones to all ones, say) the lower code;
* a search with no code of 90% or more sets its last code, and one with no code of 10% or fewer its first
  code, and either is flagged: the coarse search flags the lane, a fine search its StrongARM.

For example, a coarse scan that reads 0, 0, 0.5, 0.75 and 1 at codes 1 to -3 sets code -1 (between code 0
and code -3 midway falls on -1.5, and -1 reads 0.5 against -2's 0.75). The rule is window_search in
benches/offset.py, with its ties and both orders in tests/test_offset.py.

The bench writes the coarse word 150 ps after A's strobe, with the test level, so that B's next
integration and A's next one both see it. Each read is logged with the fine and coarse words that were on
the pins at its strobe, and a search counts only decisions made at its own codes. A decision made at the
old coarse code after the search has moved on is left out, so a coarse code takes three periods for two
decisions of each StrongARM. The Python side recounts every evaluation from the logged reads, checks the
logged decisions against the waveform and both words against the pins at every strobe, and checks that
each window opens on no ones and closes on all ones or on the end of its range.

The bench prints each StrongARM's held value at coarse and fine code 0 (held_a_mv, held_b_mv) and its
offset at the StrongARM input before cancellation (offset_a_mv, offset_b_mv). The second is the held
value at codes 0 less the StrongARM's threshold there, which the ramp gives at the chosen codes and the
held value at the chosen coarse code and fine code 0, with the committed fine transfer, takes back to
codes 0. The same formula holds whether a fine code moves the threshold or charges the held node. The
rows offset_spread_a and offset_spread_b take the standard deviation of these over the 20 samples
(signoff's statistic "sigma", about the mean); signoff has no rms statistic, and one sample's run cannot
print a figure of twenty.

The model bench measures the coarse transfer on the slicers of its trim run, each now behind its own
rx_preamp and rx_bias, fed from the level through the front run's 10 ohm generator resistance (the
preamplifier's rppd load and capacitor stood in before). Three short runs at zero input come before the
bisections: all coarse codes at 0, then the nine preamplifiers at codes 0, +-1, +-2, +-4 and +-8, then at
0, +-3, +-7, +-11 and +-15, so every carry and both ends are measured and the rest interpolated. Each
slicer's held value is taken against its own in the first run, and the first run also gives the held
value that each side's fine code adds at zero input, which the trim table takes off the trips, since a
trip is read in held value. The drain trim loads dp and dn and not the held node, so that value is near
zero. The model bench prints the covered range (coarse and fine together, the smaller of the two signs,
trim_cover_mv) and the largest fine step over the mean one (fine_step_ratio) at every corner, and its
table comparison covers coarse_mv (its largest difference at any code against the committed transfer's
largest magnitude).

The covered range needs 4.5 times the offset's rms at the StrongARM input. The row asks 135 mV (4.5
times 30 mV), and the spread rows hold each StrongARM's standard deviation to 30 mV, so that the two rows
together keep the 4.5 times. On this drawing the idle held value spread 27 mV rms over 20 samples at tt
before the coarse step (Crosstalk and offset benches); the 26 mV first chosen came from samples of the
larger integrator pair that was not kept. The coarse range at ss is half that at tt and at ff twice, so the ss corner
sets the covered range. On the kept design the model bench covers 134.96 mV at ss (model tables of
6a6bd1f), 0.04 mV short of the row, with the largest fine step 3.34 times the mean, and the offset bench's
20 samples at tt (CI run of 6a6bd1f, merged extraction) read a standard deviation of 23.7 mV (A) and
17.2 mV (B), 20.7 mV rms over both, before cancellation, no search at an end of its range, and a worst
residual of 6.88 mV (sample 20). The coarse search took codes -2 to +2.

Failures on the way:

* The first stop at 2.6 ns read a side's held value at codes 0 at its first strobe whenever the divider
  started late. That value lay up to 10 mV from the settled ones (sample 7, B: -20.4 mV, then -10.28 and
  -10.25 on the extracted slicer of 69a16ae), which agree within 0.05 mV from the second strobe on. On
  the schematic of e652036 the same sample settled one strobe later (A: -32.92 mV, then -35.91 and
  -35.91). The first stop is now at 5.2 ns, after three strobes of each side in either divider state,
  and the bench fails when the last two held values before it differ by more than 0.5 mV.
* On the slicer of the offset-circuit branch (46ffa30) the test current moved the held value by 5.4 mV
  for a nominal 9 mV, and a ramp with no flip reported its span, 3.6 mV, as the residual. A ramp with no
  flip must now span more than 8.5 mV each way, or the bench fails.
* The held-node trim moved the held value with the fine code, so the ramp's reference is now the held
  value at the chosen codes alone, not the median over the search.
* The trim run's clocks raised pre with int, and the held-node trim, which pushed its charge as int rose,
  moved the held value at zero input by only -1.3 mV at code +31 on the extracted slicer of 46ffa30. pre
  now leads int by 10 ps and trails clk by 15 ps, as rx_timing gives them.

The vmax warnings
-----------------

The lane's logs carry r3_cmc warnings "V(i1,c) voltage is greater than specified by vmax" on the rppd
resistors of rx_preamp, rx_bias, tx_driver and clk_driver. The kit's rppd card sets no vmax, so the
model's default of 9.9e9 V applies, and the warning means that a Newton iterate put nearly 10 GV across a
resistor and its body terminal. Every one of them is printed while ngspice searches for the lane's
operating point (the plain Newton attempt and then gmin stepping), before "Initial Transient Solution",
in all nine lane logs that carry them, and none during the transient. The xtalk and offset decks find
their operating point at once and print none. The real voltages stay within the supply (at most 1.26 V
from resistor to body), so nothing is wrong with the resistors. The warnings go away with an operating
point that converges directly, which is the lane's own business (a .nodeset on its latches, or the
deskew line's floating plates held at start-up).

Drawn slicer
------------

rx_slicer (both integrators, both StrongARMs and their trim banks) is drawn by layout/rx_slicer.py in
gdstk and built by `make layout` into build/gds/rx_slicer.gds. Each phase is one column drawn about its
own axis: the p side on the left and its mirror image, with every p net exchanged for its n net, on the
right. Devices stand in rows of vertical fingers; every gate goes down and every strip up on Metal1 to
its net's Metal2 track in the channel beside the row, and Metal3 spines join a net's tracks across
channels. The integrator's and the StrongARM's input pairs are interdigitated (A B A B about the axis,
which the mirror maps onto B A B A) with an off dummy at each end and the clocked tail in the middle of
the StrongARM pair. The two nets of such a pair run on neighbouring tracks of one span between vss guard
tracks, and their stubs all reach the farther track, so each sees one guard and its twin. The
regenerative pair, the resets and the output NAND latch are one hand-drawn cell: each inverter's nmos and
pmos share their gates, op and on leave the middle strip straight into the pmos, and op, on, q, qb and clk
run on Metal2 in the gap between nmos and pmos in the order qb, op, clk, on, q, so that op and on see
mirrored neighbours. The integrating capacitors are cap_cmim as the kit's cell draws them, top plate to
the held node. KLayout's DRC finds no error, and Magic and netgen match it to the schematic
(`signoff run signoff/rx_slicer.toml`).

.. list-table:: Wiring capacitance of the drawn slicer, phase A (B is the same drawing), Magic's extraction, capacitance only
   :header-rows: 1

   * - net
     - estimate it replaced (fF)
     - extracted (fF)
     - p side against n side (fF)
   * - held node (hold_ap, hold_an)
     - 12 (8 in rx_integrator, 4 in rx_slicer)
     - 24.4
     - 24.44, 24.37; clk couples 0.69 and 0.60
   * - latch node (op, on)
     - 2
     - 4.5
     - 4.50, 4.54
   * - StrongARM drain (dp, dn), with the trim switches
     - 1
     - 20.9
     - 20.89, 20.91
   * - output latch (q, qb)
     - 3
     - 3.6
     - 3.54, 3.59
   * - clk_a
     - none
     - 10.8
     -
   * - inp, inn (preamplifier output, both integrators)
     - none
     - 30.7
     - 30.76, 30.72

The held-node trim (Offset cancellation, above) was drawn twice in this layout and not kept. Its
five trim rows stood under the integrating capacitors, and a dp reset row stood between the input pair
and the latch cell. That slicer was 74.7 x 124.5 um (9307 um2 against 7689), its held nodes carried
32.8 fF of wire, and it decided 10 mV in 179.5, 258.7 and 131.0 ps at tt, ss and ff, since dp and dn no
longer carried the bank's switches (hand run of the slicer's signoff on 010d0b5, extracted). With the
trim rows first between the integrator and the StrongARM pair, the held nodes' spines crossed them and
carried 44.9 fF each, 5.05 fF of it to the kick timing net (a 33 mV common-mode step at each kick). pmos
trim capacitors halved each kick node's coupling into its held node (0.08 to 0.18 fF), but they put the
two held nodes on neighbouring tracks through both capacitor rows (47.3 fF each, 17.4 fF between them),
and the range at ss shrank to +-20 mV, still not monotonic.

Failures on the way:

- The first drawing routed every net through the channels, the StrongARM's latch as well. op and on carried
  14 to 18 fF of wire and q 12 fF, against 2 and 3 fF estimated; a hand test at ss put 5 fF more on op and
  on at 14 ps of decision time and 10 fF at 32 ps. The tracks were packed by left edge, so the two nets of
  a pair sat on tracks with other neighbours: clk coupled 1.38 fF into hold_ap and 0.51 fF into hold_an,
  inp 1.14 fF into int_a and int_b and inn 0.03 fF, and the slicer bench read a held offset of about +10 mV
  (A) and +5 mV (B) at tt; the model's trim transfer on that extraction was not monotonic. The mirrored
  columns, the guard tracks, the stubs of equal length and the hand-drawn latch cell took op and on to
  4.5 fF and the held nodes to within 0.1 fF of each other (held offset 0.44 mV, StrongARM offset -1.3 mV
  in the model at tt).
- DRC: short tracks under Metal2's 0.144 um2 area, Metal2 lines 0.22 um apart beside a wide line (0.24
  needed), a Metal4 landing under its area, the two power spines at each edge 0.1 um apart, via pads under
  Metal1's area, and the reset and keeper gates' poly ends 0.04 um from the taller activ beside them
  (0.07 needed; the taller drain now steps back above the short device).
- LVS: the first extraction held four nmos more than the schematic: the input pairs' dummies. They are
  in the schematics now (off, gate at vss, both ends on the tail), which also adds their junctions.
- The trim bank's switches and capacitors had 2 to 22 fingers of 0.26 to 0.46 um; they are two fingers
  each (bit 0 one), which draws without dog bones. The input pairs went from 6 to 8 fingers (StrongARM)
  and 2 to 4 (integrator) for the interdigitation, m5 and m6 to one finger and the equaliser to one.
- On the slicer bench (real rx_timing phases, the held input left floating after its aperture, 10 mV
  against the previous decision) the schematic took 320 ps at ss where the strongarm block bench, with a
  stiff held input and a 30 ps clock edge, gave 261 ps for 5 mV. q falls one NAND after qb rises, and only
  once the winning side's op has come back from the common-mode dip; and clk_a rose in 110 ps (20-80 %)
  behind rx_timing's 2.6u driver, 133 ps on the drawn load. m3 and m4 went from 8u to 6u, the output
  NAND to 3u stacks and pull-ups with a 0.3u keeper (295.6 ps), and rx_timing's clk drivers to 12u behind
  a doubled NAND2 (48 ps rise at ss): the extracted slicer decides in 192.3, 267.1 and 150.9 ps at tt, ss
  and ff against 280 ps (signoff run of the slicer's configuration in CI on 325c5d6).
- Drawn, dp and dn carry 22 fF of wire where the schematic had 1 fF, and the trim range fell from +-67 to
  +-50 mV at tt in the model; bit 4 fell under code 15 (28.2 against 29.7 mV), so the model stopped on a
  transfer that was not monotonic. The bank is now 1.5 times its size with bit 4 a further 1.2 times;
  off, the larger switches cost about 2 ps of decision at ss. On the drawn slicer one mismatch sample of
  twenty (sample 11 in CI on 325c5d6, idle offsets +52.8 and +51.7 mV) still took code 31 and was flagged,
  with 0.08 mV left. A bank 2 times its schematic size gave only 5 % more range at tt (+-61 mV), cost 3 ps
  of decision at ss (270.1 ps), and at ss its top codes saturated: code -31 read -38.5 mV against -39.0 mV
  for code -16, so the model stopped on a transfer that was not monotonic. The bank stays 1.5 times its
  schematic size, and offset_trim_in_range is on the pending list.
- The model then read code -1 as 8.2 mV and code +1 as -3.3 mV at tt, against about 4.6 mV either way
  on the schematic, and the logic bench's residual check failed on 26 lanes: each capacitor's gate net
  ran beside dp for the height of the tallest switch (1.3 to 1.9 fF a bit), and through the floating
  capacitor side of an off switch that coupling loads dp while its bank is the active one and hardly
  when it idles, so the sign bit itself moved the threshold. The switches now hang from the top of
  their row and their capacitor side is contacted at its top end only: dp couples 0.7 to 0.85 fF to
  each bit, dp carries 20.9 fF, and code -1 and +1 read 5.0 and -3.6 mV.
- The slicer bench fed one bias unit with an ideal reference current and the slicer's inputs from an
  ideal common mode through rppd loads, both looked up by corner name, so its run at ss and -40 C used
  the 105 C values (83.7 uA and 0.938 V against 79.9 uA and 0.960 V from the real blocks). It now drives
  rx_preamp (coarse offset at code 0), biased by rx_bias as in the lane, from a 100 ohm differential source with 40 ps edges, and
  rx_bias's vbn feeds the slicer's tails. The slicer's own configuration is of kind analog, which takes
  only blocks that it draws (a cell there without a layout leaves the row unmeasured), so the bench
  includes the schematics of rx_timing, rx_bias and rx_preamp itself. The drawn slicer decides 10 mV in
  191.2, 266.8 and 147.9 ps at tt, ss and ff (192.3, 267.1 and 150.9 ps before) and in 295.4 ps at ss,
  1.14 V and -40 C (294.5 ps before), where q rises in 246 ps and falls in 295 ps (`signoff sim` of the
  slicer bench at each corner, extracted). The cold case is the project row slicer_decision_cold, and
  misses (Divider and phases, above).
- A netlist with each device's fingers joined into one (summed width and junctions, ng the finger count)
  ran the slicer bench 1.8 times faster but decided 32 ps earlier at ss than Magic's netlist of single
  fingers: the kit's sg13_lv cards scale the fringe capacitance as cfrw/ng, so the joined device carried
  1/ng of its fingers' fringe. The benches now simulate the project's own extraction: Magic's netlist
  with each group of parallel fingers (one model, equal w and l, the same gate, bulk, drain and source,
  the last two either way round) written as one device with m equal to its count and the group's mean
  junction area and perimeter per finger, so each net keeps its sums (`sikir/fingers.py`, run by
  `make extract`; 254 transistors become 128 devices). A netlist with ng above 1 is refused. Magic writes
  as=0 for a finger whose shared diffusion it counts on its neighbour, and the cards then compute that
  finger's junctions from w and ignore its ad, pd and ps; the merge takes the computed values for it, as
  the kit simulates Magic's netlist. signoff matches the merged netlist against the schematic (132
  devices, with the capacitors), and the slicer_merge bench holds it to Magic's own: the slicer bench's
  sources scaled on the merged netlist, then Magic's netlist on the same sources. The merged devices
  draw their dw and dl mismatch once a device, where Magic's fingers drew it once a finger, so the
  offset bench's mismatch samples are other dies on the merged netlist, with about 1 % more offset (Design
  review, P5); the offset bench has not been run again on it here.

.. list-table:: Merged netlist against Magic's, worst of the slicer bench's four decisions (extracted; ss by hand, ff through signoff sim, the code of 7e9bc69, eight cores shared with other runs)
   :header-rows: 1

   * - corner
     - decision time, largest difference
     - held input, largest difference
     - CPU a run, merged against Magic's
   * - ss
     - 0.057 ps (a+: 222.04 against 221.98 ps)
     - 0.089 % (a+: 10.066 against 10.075 mV)
     - 21.1 s against 36.4 s
   * - ff
     - 8e-6 ps
     - 1e-6 %
     - 22.6 s against 44.6 s

CI time
-------

CI must end within 30 minutes on eight cores and use under 150 CPU minutes. Five rounds of work went
into it, the first four measured by `.ci/run` on a clean clone, the fifth by hand:

.. list-table::
   :header-rows: 1

   * - round
     - what changed
     - wall time, CPU minutes
   * - 1
     - lane profiled: neighbours without PWL breakpoints, a 2-bit warm-up, the transmit pulse fit at the
       lane's 5 ps step (Lane, above)
     - 2409 s, 235 (f121038)
   * - 2
     - deskew bench from a node guess with a stop just after each edge; KLU on the lane tried and not
       kept (a different latch state at the operating point, 10% faster)
     - 2129 s, 212 (1438032)
   * - 3
     - lane on the committed model tables; offset bench that stops at every strobe (5 times cheaper);
       deskew bench as one running line (2.1 times); KLU in the model's clock-path runs
     - 2247 s, 183.5 (a110eb9, whose ss lane stopped early without an operating point); 2171 s, 192.7
       with every lane running (a79f17b)
   * - 4
     - the model's clock-path runs beside its front-end and trim runs
     - 1896 s, 179.6 (c35da6d): faults 205 s against 444 s
   * - (drawn slicer)
     - every bench that holds rx_slicer runs Magic's extracted netlist (258 devices, 840 fF of wire) and
       the model's runs carry whole slicers; the slicer's own configuration adds DRC, LVS, extraction and
       its decision bench (4.5 CPU minutes)
     - 3100 s, 295.1 (325c5d6, other runs beside it part of the time); 2393 s, 236.3 (d589cf7): lanes
       10.1 to 11.6 CPU s a bit
   * - 5
     - the slicer's netlist with its fingers merged by m (254 transistors in 128 devices) in every bench
       that holds it; the lane's start state as .ic, so that dynamic gmin stepping converges at tt; each
       lane ends after its last compared word (98.6 ns instead of 102.9 at tt); the slicer_merge bench
       added (ss and ff)
     - not run through .ci/run; by hand, eight cores shared with other runs: the tt lane run 1140 CPU s
       against 1238 (7.9 against 8.6 CPU s a bit sent), the slicer bench at ss 51.8 CPU s against 82.4,
       the slicer's configuration 411 CPU s with the new bench

In round 3 the lanes set the wall time: each ran 27 to 28 minutes beside seven other simulations,
at 10.4 to 10.7 CPU s a bit sent against about 6 on a quiet machine, and the four faults then ran side by
side for 8.3 minutes, the length of the model bench at ss (pulse 51 s, front end 61 s, clock path 156 s
and 55 s, trim 89 s, one after another). The lanes alone are about 80 of the CPU minutes there. With
the lane's operating-point guess (a79f17b) every lane ran: 2171 s and 192.7 CPU minutes, the lanes
1408 to 1673 s each and the fault phase 444 s. The model's clock-path runs now run beside its front-end
and trim runs (each ngspice on one thread), since they need no transmit pulse: by hand at ss on a quiet
machine the bench took 204 s of wall time and wrote the same table to the last digit. What is left to
try is a lane that needs fewer device evaluations a bit, since its time points are set by the 5 ps cap,
or a lane run split in two halves side by side.

Round 5 was measured by hand on the code of its commit, one run each, beside up to six other
simulations, so its CPU seconds carry the load's spread; the counts do not. The tt lane (`benches/lane.py
--corner tt`, extracted slicer) took 1238 CPU s in ngspice before (744eba9: 23441 time points, 90169
iterations, 5734 of them in the failed steppings and the transient operating point, which took 117 CPU s
in an operating-point run of its deck) and 1140 after (22459 time points, 80788 iterations; 1323.8 and
1251.1 CPU s for the whole bench with the pulse run and the logic). The operating point took 578
iterations in a short run of the new deck. The merge takes 126 of the lane's 1,496 PSP devices out, 8 %
of every iteration's device evaluations; the slicer bench, where the slicer is most of the deck, took 37 %
less (`signoff sim signoff/rx_slicer.toml slicer --corner ss`, with `-D merged_slicer=` for Magic's
netlist: 51.8 against 82.4 CPU s, 267.126 against 267.134 ps), and each slicer run of the slicer_merge
bench 21 to 24 CPU s against 36 to 45. The ss lane after took 1017 CPU s (23016 time points, 73887
iterations; no run before it here, 10.1 CPU s a bit in CI), and the ff lane, with the preamplifier's
coarse offset pins, 1220 CPU s (23630 time points, 89871 iterations; 11.6 CPU s a bit in CI). `signoff run signoff/rx_slicer.toml -j 1`
with the slicer_merge bench took 411 CPU s and 730 s of wall time, of which 509 s of DRC (all checks
passed; its fault passed on a second run with the venv on PATH, which .ci/run sets). From these runs the
three lanes would save about 5 to 8 % of their CPU and the benches that hold the slicer alone about a
third. Round 5 in CI: a clean clone of d4ea92f took 1926 s and 200.1 CPU minutes (2393 s and 236.3 on
d589cf7), with the lanes at 8.38, 7.55 and 8.71 CPU s a bit sent (tt, ss, ff) against 11.0, 10.1 and 11.6,
and with one deskew run, one slicer run and two slicer_merge runs more than before. A clean clone of
f207fbc, with the shared training engine, the logic bench's 26 cases (266.7 CPU s) and the synthesis
bench (36.8 CPU s) added and no change to the lane, took 1698 s and 180.1 CPU minutes, with the lanes at
7.20, 6.75 and 7.41 CPU s a bit sent: the same lane decks took 1037, 972 and 1068 CPU s against 1207,
1087 and 1254 in the run of d4ea92f, 11 to 15 % less with no change to the lane, which we put down to
the machine's load rather than the design.
A clean clone of a28253d, whose deskew bench drives the line through the clock path, took 2837 s and
296.7 CPU minutes on another machine of the same kind, which ran the same work slower: the logic bench
took 378.2 CPU s against 266.7 and the synthesis bench 81.0 against 36.8 on unchanged RTL, and the lanes
ran at 10.37, 9.44 and 11.63 CPU s a bit sent. The deskew bench with the clock path took 743, about 820
and 695 CPU s at tt, ss and ff by hand on that machine, against 468, 626 and 517 CPU s for the line alone
in round 3 on another.

Crossed corners
---------------

Each block's shortest bench was run by hand at four crossings the specification's ranges allow (ss at
1.14 V and -40 C, ff at 1.14 V and 105 C, ff with wcs passives, ss with bcs passives); doc/crossed_corners.rst
has the table. The driver, serialiser, receive front end, crosstalk bench and the passive crossings of the
clock path and deskew line pass. Three things miss. The StrongARM at ss and -40 C takes 332 ps to decide
5 mV against its previous decision, over the 312.5 ps hold, and then keeps its previous decision on small
inputs (10.8 mV apparent hysteresis), which costs offset calibration margin at the cold end; it was left
unchanged, because a change now would void the lane and offset runs. The clock path's A to B strobe
spacing is 11.6 and 11.2 ps from a UI at ss cold and ff hot at 1.14 V, against 5 ps. The deskew bench at
24 codes loses its operating point at some codes at ss and -40 C.

Two of these crossings are now project rows. At ss, 1.14 V and -40 C the drawn slicer decides 10 mV in
295.4 ps on the slicer bench with the real bias (slicer_decision_cold, at most 280 ps, pending), and the
deskew line, driven from the clock spine, steps at most 20.75 ps over a range of 2304 ps (deskew_step_cold
and deskew_range_cold, met, CI run of a28253d).
The strobe spacing at both crossings was already held by clock_strobe_spacing_cold and
clock_strobe_spacing_hot_low.
