* deskew_line: switched-cmim clock delay, 128 codes
.subckt deskew_line in out code6 code5 code4 code3 code2 code1 code0 vdd vss

* An unloaded two-inverter input buffer, 64 inverters, each node with one
* switched cap_cmim of two units (one unit each on the code1 and code0 nodes),
* and a two-stage output buffer. A node with more cannot finish its swing
* within half a 1.6 GHz period at the slow corner.
* The bits are interleaved along the line, in eights of nodes B S1 S2 S3 S1 B
* S3 S2 (B a binary node, S1..S3 the three segments of 16 nodes), and within the
* binary nodes code4 alternates with the lower bits, code3 with code2..code0.
* A carry turns units on and off in neighbouring nodes, so the pulse that is in
* the line while it switches gains and loses about as much delay as it passes
* and keeps its width (on an input of exact 50% duty, a code step in a running
* line swallows no edge). Each bit's units are split evenly between odd
* (falling) and even (rising) nodes, so both clock edges see the same step
* (code0, one unit, sits on an odd node).
* Each cap's bottom plate goes to vss through an nmos, and to its own node
* through a minimum pmos on the same control: an off plate follows its node, so
* the off cap holds no charge and no plate floats.
* A two-unit cap is one cap_cmim square of 4.48 fF (1.676 um) rather than two
* squares, since perimeter capacitance does not scale. The one-unit caps are 3%
* more than half of that (1.188 um).
* Devices use kit junction areas computed from w and ng (as/ad left at 0).

* controls: seg1 = code6 | code5, seg2 = code6, seg3 = code6 & code5
xd1 dx code6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd2 seg1b code5 dx vdd sg13_lv_pmos w=0.3u l=0.13u
xd3 seg1b code6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd4 seg1b code5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd5 seg3b code6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd6 seg3b code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd7 seg3b code6 dy vss sg13_lv_nmos w=0.3u l=0.13u
xd8 dy code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd9 seg2b code6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd10 seg2b code6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd11 c4b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd12 c4b code4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd13 c3b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd14 c3b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd15 c2b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd16 c2b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd17 c1b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd18 c1b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd19 c0b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd20 c0b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
* control drivers, edges of about 0.5 ns into the switch gates and the wire
* along the line: a switch that turns on pulls its plate from the node's level
* to vss, and a slow turn-on takes that charge through the node's driver
* instead of dipping a high node
xg5p on5 seg1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xg5n on5 seg1b vss vss sg13_lv_nmos w=0.2u l=0.13u
xg6p on6 seg2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xg6n on6 seg2b vss vss sg13_lv_nmos w=0.2u l=0.13u
xg7p on7 seg3b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xg7n on7 seg3b vss vss sg13_lv_nmos w=0.2u l=0.13u
xg4p on4 c4b vdd vdd sg13_lv_pmos w=0.35u l=0.13u
xg4n on4 c4b vss vss sg13_lv_nmos w=0.15u l=0.13u
xg3p on3 c3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg3n on3 c3b vss vss sg13_lv_nmos w=0.15u l=0.13u
xg2p on2 c2b vdd vdd sg13_lv_pmos w=0.25u l=0.13u
xg2n on2 c2b vss vss sg13_lv_nmos w=0.15u l=0.16u
xg1p on1 c1b vdd vdd sg13_lv_pmos w=0.25u l=0.13u
xg1n on1 c1b vss vss sg13_lv_nmos w=0.15u l=0.16u
xg0p on0 c0b vdd vdd sg13_lv_pmos w=0.25u l=0.13u
xg0n on0 c0b vss vss sg13_lv_nmos w=0.15u l=0.16u
* control wires, each along the whole line
xw5 on5 vss cparasitic c=12f
xw6 on6 vss cparasitic c=12f
xw7 on7 vss cparasitic c=12f
xw4 on4 vss cparasitic c=12f
xw3 on3 vss cparasitic c=12f
xw2 on2 vss cparasitic c=12f
xw1 on1 vss cparasitic c=12f
xw0 on0 vss cparasitic c=12f

* stages: inverters 0.95/0.5 um. At code 126 and ss, on an input of exact 50%
* duty, the output high time stays within 1 ps of the input's, where a 0.85 um
* pmos let it grow 11 ps.

* input buffer: node 1's stage gets a sharp edge whatever the spine's edges
* are like, so node 1's code4 cap does not move the output duty
* a stage inverter, the spine's load per lane as before
xbp1 in1 in vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xbn1 in1 in vss vss sg13_lv_nmos w=0.5u l=0.13u
* its load is one stage's gates
xbp2 in2 in1 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xbn2 in2 in1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* 1: code4
xp1 n1 in2 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn1 n1 in2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc1 n1 b1 cap_cmim w=1.676u l=1.676u
xs1 b1 on4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh1 b1 on4 n1 vdd sg13_lv_pmos w=0.15u l=0.13u
* 2: seg1
xp2 n2 n1 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn2 n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc2 n2 b2 cap_cmim w=1.676u l=1.676u
xs2 b2 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh2 b2 on5 n2 vdd sg13_lv_pmos w=0.15u l=0.13u
* 3: seg2
xp3 n3 n2 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn3 n3 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc3 n3 b3 cap_cmim w=1.676u l=1.676u
xs3 b3 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh3 b3 on6 n3 vdd sg13_lv_pmos w=0.15u l=0.13u
* 4: seg3
xp4 n4 n3 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn4 n4 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc4 n4 b4 cap_cmim w=1.676u l=1.676u
xs4 b4 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh4 b4 on7 n4 vdd sg13_lv_pmos w=0.15u l=0.13u
* 5: seg1
xp5 n5 n4 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn5 n5 n4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc5 n5 b5 cap_cmim w=1.676u l=1.676u
xs5 b5 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh5 b5 on5 n5 vdd sg13_lv_pmos w=0.15u l=0.13u
* 6: code3
xp6 n6 n5 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn6 n6 n5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc6 n6 b6 cap_cmim w=1.676u l=1.676u
xs6 b6 on3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh6 b6 on3 n6 vdd sg13_lv_pmos w=0.15u l=0.13u
* 7: seg3
xp7 n7 n6 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn7 n7 n6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc7 n7 b7 cap_cmim w=1.676u l=1.676u
xs7 b7 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh7 b7 on7 n7 vdd sg13_lv_pmos w=0.15u l=0.13u
* 8: seg2
xp8 n8 n7 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn8 n8 n7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc8 n8 b8 cap_cmim w=1.676u l=1.676u
xs8 b8 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh8 b8 on6 n8 vdd sg13_lv_pmos w=0.15u l=0.13u
* 9: code4
xp9 n9 n8 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn9 n9 n8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc9 n9 b9 cap_cmim w=1.676u l=1.676u
xs9 b9 on4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh9 b9 on4 n9 vdd sg13_lv_pmos w=0.15u l=0.13u
* 10: seg1
xp10 n10 n9 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn10 n10 n9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc10 n10 b10 cap_cmim w=1.676u l=1.676u
xs10 b10 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh10 b10 on5 n10 vdd sg13_lv_pmos w=0.15u l=0.13u
* 11: seg2
xp11 n11 n10 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn11 n11 n10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc11 n11 b11 cap_cmim w=1.676u l=1.676u
xs11 b11 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh11 b11 on6 n11 vdd sg13_lv_pmos w=0.15u l=0.13u
* 12: seg3
xp12 n12 n11 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn12 n12 n11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc12 n12 b12 cap_cmim w=1.676u l=1.676u
xs12 b12 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh12 b12 on7 n12 vdd sg13_lv_pmos w=0.15u l=0.13u
* 13: seg1
xp13 n13 n12 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn13 n13 n12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc13 n13 b13 cap_cmim w=1.676u l=1.676u
xs13 b13 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh13 b13 on5 n13 vdd sg13_lv_pmos w=0.15u l=0.13u
* 14: code2
xp14 n14 n13 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn14 n14 n13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc14 n14 b14 cap_cmim w=1.676u l=1.676u
xs14 b14 on2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh14 b14 on2 n14 vdd sg13_lv_pmos w=0.15u l=0.13u
* 15: seg3
xp15 n15 n14 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn15 n15 n14 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc15 n15 b15 cap_cmim w=1.676u l=1.676u
xs15 b15 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh15 b15 on7 n15 vdd sg13_lv_pmos w=0.15u l=0.13u
* 16: seg2
xp16 n16 n15 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn16 n16 n15 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc16 n16 b16 cap_cmim w=1.676u l=1.676u
xs16 b16 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh16 b16 on6 n16 vdd sg13_lv_pmos w=0.15u l=0.13u
* 17: code4
xp17 n17 n16 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn17 n17 n16 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc17 n17 b17 cap_cmim w=1.676u l=1.676u
xs17 b17 on4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh17 b17 on4 n17 vdd sg13_lv_pmos w=0.15u l=0.13u
* 18: seg1
xp18 n18 n17 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn18 n18 n17 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc18 n18 b18 cap_cmim w=1.676u l=1.676u
xs18 b18 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh18 b18 on5 n18 vdd sg13_lv_pmos w=0.15u l=0.13u
* 19: seg2
xp19 n19 n18 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn19 n19 n18 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc19 n19 b19 cap_cmim w=1.676u l=1.676u
xs19 b19 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh19 b19 on6 n19 vdd sg13_lv_pmos w=0.15u l=0.13u
* 20: seg3
xp20 n20 n19 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn20 n20 n19 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc20 n20 b20 cap_cmim w=1.676u l=1.676u
xs20 b20 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh20 b20 on7 n20 vdd sg13_lv_pmos w=0.15u l=0.13u
* 21: seg1
xp21 n21 n20 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn21 n21 n20 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc21 n21 b21 cap_cmim w=1.676u l=1.676u
xs21 b21 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh21 b21 on5 n21 vdd sg13_lv_pmos w=0.15u l=0.13u
* 22: code3
xp22 n22 n21 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn22 n22 n21 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc22 n22 b22 cap_cmim w=1.676u l=1.676u
xs22 b22 on3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh22 b22 on3 n22 vdd sg13_lv_pmos w=0.15u l=0.13u
* 23: seg3
xp23 n23 n22 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn23 n23 n22 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc23 n23 b23 cap_cmim w=1.676u l=1.676u
xs23 b23 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh23 b23 on7 n23 vdd sg13_lv_pmos w=0.15u l=0.13u
* 24: seg2
xp24 n24 n23 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn24 n24 n23 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc24 n24 b24 cap_cmim w=1.676u l=1.676u
xs24 b24 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh24 b24 on6 n24 vdd sg13_lv_pmos w=0.15u l=0.13u
* 25: code4
xp25 n25 n24 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn25 n25 n24 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc25 n25 b25 cap_cmim w=1.676u l=1.676u
xs25 b25 on4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh25 b25 on4 n25 vdd sg13_lv_pmos w=0.15u l=0.13u
* 26: seg1
xp26 n26 n25 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn26 n26 n25 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc26 n26 b26 cap_cmim w=1.676u l=1.676u
xs26 b26 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh26 b26 on5 n26 vdd sg13_lv_pmos w=0.15u l=0.13u
* 27: seg2
xp27 n27 n26 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn27 n27 n26 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc27 n27 b27 cap_cmim w=1.676u l=1.676u
xs27 b27 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh27 b27 on6 n27 vdd sg13_lv_pmos w=0.15u l=0.13u
* 28: seg3
xp28 n28 n27 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn28 n28 n27 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc28 n28 b28 cap_cmim w=1.676u l=1.676u
xs28 b28 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh28 b28 on7 n28 vdd sg13_lv_pmos w=0.15u l=0.13u
* 29: seg1
xp29 n29 n28 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn29 n29 n28 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc29 n29 b29 cap_cmim w=1.676u l=1.676u
xs29 b29 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh29 b29 on5 n29 vdd sg13_lv_pmos w=0.15u l=0.13u
* 30: code1
xp30 n30 n29 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn30 n30 n29 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc30 n30 b30 cap_cmim w=1.188u l=1.188u
xs30 b30 on1 vss vss sg13_lv_nmos w=0.2u l=0.13u
xh30 b30 on1 n30 vdd sg13_lv_pmos w=0.15u l=0.13u
* 31: seg3
xp31 n31 n30 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn31 n31 n30 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc31 n31 b31 cap_cmim w=1.676u l=1.676u
xs31 b31 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh31 b31 on7 n31 vdd sg13_lv_pmos w=0.15u l=0.13u
* 32: seg2
xp32 n32 n31 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn32 n32 n31 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc32 n32 b32 cap_cmim w=1.676u l=1.676u
xs32 b32 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh32 b32 on6 n32 vdd sg13_lv_pmos w=0.15u l=0.13u
* 33: code1 and code0
xp33 n33 n32 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn33 n33 n32 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc33a n33 b33a cap_cmim w=1.188u l=1.188u
xs33a b33a on1 vss vss sg13_lv_nmos w=0.2u l=0.13u
xh33a b33a on1 n33 vdd sg13_lv_pmos w=0.15u l=0.13u
xc33b n33 b33b cap_cmim w=1.188u l=1.188u
xs33b b33b on0 vss vss sg13_lv_nmos w=0.2u l=0.13u
xh33b b33b on0 n33 vdd sg13_lv_pmos w=0.15u l=0.13u
* 34: seg1
xp34 n34 n33 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn34 n34 n33 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc34 n34 b34 cap_cmim w=1.676u l=1.676u
xs34 b34 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh34 b34 on5 n34 vdd sg13_lv_pmos w=0.15u l=0.13u
* 35: seg2
xp35 n35 n34 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn35 n35 n34 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc35 n35 b35 cap_cmim w=1.676u l=1.676u
xs35 b35 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh35 b35 on6 n35 vdd sg13_lv_pmos w=0.15u l=0.13u
* 36: seg3
xp36 n36 n35 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn36 n36 n35 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc36 n36 b36 cap_cmim w=1.676u l=1.676u
xs36 b36 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh36 b36 on7 n36 vdd sg13_lv_pmos w=0.15u l=0.13u
* 37: seg1
xp37 n37 n36 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn37 n37 n36 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc37 n37 b37 cap_cmim w=1.676u l=1.676u
xs37 b37 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh37 b37 on5 n37 vdd sg13_lv_pmos w=0.15u l=0.13u
* 38: code4
xp38 n38 n37 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn38 n38 n37 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc38 n38 b38 cap_cmim w=1.676u l=1.676u
xs38 b38 on4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh38 b38 on4 n38 vdd sg13_lv_pmos w=0.15u l=0.13u
* 39: seg3
xp39 n39 n38 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn39 n39 n38 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc39 n39 b39 cap_cmim w=1.676u l=1.676u
xs39 b39 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh39 b39 on7 n39 vdd sg13_lv_pmos w=0.15u l=0.13u
* 40: seg2
xp40 n40 n39 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn40 n40 n39 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc40 n40 b40 cap_cmim w=1.676u l=1.676u
xs40 b40 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh40 b40 on6 n40 vdd sg13_lv_pmos w=0.15u l=0.13u
* 41: code3
xp41 n41 n40 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn41 n41 n40 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc41 n41 b41 cap_cmim w=1.676u l=1.676u
xs41 b41 on3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh41 b41 on3 n41 vdd sg13_lv_pmos w=0.15u l=0.13u
* 42: seg1
xp42 n42 n41 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn42 n42 n41 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc42 n42 b42 cap_cmim w=1.676u l=1.676u
xs42 b42 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh42 b42 on5 n42 vdd sg13_lv_pmos w=0.15u l=0.13u
* 43: seg2
xp43 n43 n42 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn43 n43 n42 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc43 n43 b43 cap_cmim w=1.676u l=1.676u
xs43 b43 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh43 b43 on6 n43 vdd sg13_lv_pmos w=0.15u l=0.13u
* 44: seg3
xp44 n44 n43 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn44 n44 n43 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc44 n44 b44 cap_cmim w=1.676u l=1.676u
xs44 b44 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh44 b44 on7 n44 vdd sg13_lv_pmos w=0.15u l=0.13u
* 45: seg1
xp45 n45 n44 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn45 n45 n44 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc45 n45 b45 cap_cmim w=1.676u l=1.676u
xs45 b45 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh45 b45 on5 n45 vdd sg13_lv_pmos w=0.15u l=0.13u
* 46: code4
xp46 n46 n45 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn46 n46 n45 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc46 n46 b46 cap_cmim w=1.676u l=1.676u
xs46 b46 on4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh46 b46 on4 n46 vdd sg13_lv_pmos w=0.15u l=0.13u
* 47: seg3
xp47 n47 n46 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn47 n47 n46 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc47 n47 b47 cap_cmim w=1.676u l=1.676u
xs47 b47 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh47 b47 on7 n47 vdd sg13_lv_pmos w=0.15u l=0.13u
* 48: seg2
xp48 n48 n47 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn48 n48 n47 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc48 n48 b48 cap_cmim w=1.676u l=1.676u
xs48 b48 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh48 b48 on6 n48 vdd sg13_lv_pmos w=0.15u l=0.13u
* 49: code2
xp49 n49 n48 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn49 n49 n48 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc49 n49 b49 cap_cmim w=1.676u l=1.676u
xs49 b49 on2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh49 b49 on2 n49 vdd sg13_lv_pmos w=0.15u l=0.13u
* 50: seg1
xp50 n50 n49 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn50 n50 n49 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc50 n50 b50 cap_cmim w=1.676u l=1.676u
xs50 b50 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh50 b50 on5 n50 vdd sg13_lv_pmos w=0.15u l=0.13u
* 51: seg2
xp51 n51 n50 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn51 n51 n50 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc51 n51 b51 cap_cmim w=1.676u l=1.676u
xs51 b51 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh51 b51 on6 n51 vdd sg13_lv_pmos w=0.15u l=0.13u
* 52: seg3
xp52 n52 n51 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn52 n52 n51 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc52 n52 b52 cap_cmim w=1.676u l=1.676u
xs52 b52 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh52 b52 on7 n52 vdd sg13_lv_pmos w=0.15u l=0.13u
* 53: seg1
xp53 n53 n52 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn53 n53 n52 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc53 n53 b53 cap_cmim w=1.676u l=1.676u
xs53 b53 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh53 b53 on5 n53 vdd sg13_lv_pmos w=0.15u l=0.13u
* 54: code4
xp54 n54 n53 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn54 n54 n53 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc54 n54 b54 cap_cmim w=1.676u l=1.676u
xs54 b54 on4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh54 b54 on4 n54 vdd sg13_lv_pmos w=0.15u l=0.13u
* 55: seg3
xp55 n55 n54 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn55 n55 n54 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc55 n55 b55 cap_cmim w=1.676u l=1.676u
xs55 b55 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh55 b55 on7 n55 vdd sg13_lv_pmos w=0.15u l=0.13u
* 56: seg2
xp56 n56 n55 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn56 n56 n55 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc56 n56 b56 cap_cmim w=1.676u l=1.676u
xs56 b56 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh56 b56 on6 n56 vdd sg13_lv_pmos w=0.15u l=0.13u
* 57: code3
xp57 n57 n56 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn57 n57 n56 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc57 n57 b57 cap_cmim w=1.676u l=1.676u
xs57 b57 on3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh57 b57 on3 n57 vdd sg13_lv_pmos w=0.15u l=0.13u
* 58: seg1
xp58 n58 n57 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn58 n58 n57 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc58 n58 b58 cap_cmim w=1.676u l=1.676u
xs58 b58 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh58 b58 on5 n58 vdd sg13_lv_pmos w=0.15u l=0.13u
* 59: seg2
xp59 n59 n58 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn59 n59 n58 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc59 n59 b59 cap_cmim w=1.676u l=1.676u
xs59 b59 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh59 b59 on6 n59 vdd sg13_lv_pmos w=0.15u l=0.13u
* 60: seg3
xp60 n60 n59 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn60 n60 n59 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc60 n60 b60 cap_cmim w=1.676u l=1.676u
xs60 b60 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh60 b60 on7 n60 vdd sg13_lv_pmos w=0.15u l=0.13u
* 61: seg1
xp61 n61 n60 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn61 n61 n60 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc61 n61 b61 cap_cmim w=1.676u l=1.676u
xs61 b61 on5 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh61 b61 on5 n61 vdd sg13_lv_pmos w=0.15u l=0.13u
* 62: code4
xp62 n62 n61 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn62 n62 n61 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc62 n62 b62 cap_cmim w=1.676u l=1.676u
xs62 b62 on4 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh62 b62 on4 n62 vdd sg13_lv_pmos w=0.15u l=0.13u
* 63: seg3
xp63 n63 n62 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn63 n63 n62 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc63 n63 b63 cap_cmim w=1.676u l=1.676u
xs63 b63 on7 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh63 b63 on7 n63 vdd sg13_lv_pmos w=0.15u l=0.13u
* 64: seg2
xp64 n64 n63 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn64 n64 n63 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc64 n64 b64 cap_cmim w=1.676u l=1.676u
xs64 b64 on6 vss vss sg13_lv_nmos w=0.4u l=0.13u
xh64 b64 on6 n64 vdd sg13_lv_pmos w=0.15u l=0.13u

* output buffer
xp65 n65 n64 vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xn65 n65 n64 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp66 out n65 vdd vdd sg13_lv_pmos w=1.9u l=0.13u
xn66 out n65 vss vss sg13_lv_nmos w=1u l=0.13u
.ends deskew_line
