Crossed corners
===============

The locked corners pair slow transistors with the hot end and the low supply, and fast ones with the cold
end and the high supply, with resistors and capacitors following the transistors. The specification's
ranges (1.14 to 1.26 V, -40 to 105 C) also allow the crossings below, where a block can fail that passes
every locked corner: slow transistors cold, fast transistors hot at the low supply, and passives against
the transistors. Each block's shortest bench was run once at each crossing, by hand, on the schematic,
through a scratch configuration that adds these corners to the locked three. These runs are not part of
CI.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - transistors
     - supply (V)
     - temperature (C)
     - resistors, capacitors
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.14
     - 105
     - bcs
   * - ff_rc_wcs
     - ff
     - 1.26
     - -40
     - wcs
   * - ss_rc_bcs
     - ss
     - 1.14
     - 105
     - bcs

The driver, strongarm, rx_front, ser_tree and clk_driver runs were made between 03:40 and 04:45 UTC of
2026-12-20 on the blocks as they stood then. The clock path, deskew and crosstalk runs were made after
04:45, with rx_div2, deskew_line, clk_rx_amp, rx_retime and rx_timing as they stood at 04:45 (rx_div2
last changed at 04:37). The strongarm bench at seven codes (-31, -30, -0, +0, +1, +30, +31) stands in
for the 64-code bench at three crossings, since the full bench costs 14 CPU minutes a run; at ss_cold
both were run and agree. The deskew bench at a few codes steps through 24 of the 128 codes, close enough
for each output edge to be found within half a period of the last, and gives the steps at the ends, at
the largest carries and the range.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 26 16 16

   * - block
     - bench
     - crossing
     - figure
     - value
     - limit, result
   * - tx_driver
     - benches/driver.sp
     - ss_cold
     - peak coil current at the top code; current with en low
     - 10.20 mA; 1.13 uA
     - at least 8 mA, at most 10 uA: pass
   * - tx_driver
     - benches/driver.sp
     - ff_hot_low
     - peak current; current with en low
     - 11.65 mA; 1.35 uA
     - pass
   * - tx_driver
     - benches/driver.sp
     - ff_rc_wcs
     - peak current; current with en low; pads lowest and highest
     - 13.86 mA; 3.01 uA; -0.12 V, 1.28 V
     - pass
   * - tx_driver
     - benches/driver.sp
     - ss_rc_bcs
     - peak current; current with en low
     - 9.63 mA; 0.92 uA
     - pass
   * - ser_tree
     - benches/blocks/ser_tree.sp
     - all four
     - bit errors in 48 bits; d to db skew
     - 0 at each; 9.6, 3.1, 3.9, 7.1 ps
     - no errors, skew under 10 ps: pass
   * - clk_driver
     - benches/blocks/clk_driver.sp
     - ss_cold, ff_hot_low, ff_rc_wcs, ss_rc_bcs
     - settled coil current; half periods
     - 6.38, 8.08, 9.80, 6.11 mA; 312.1/319.7, 312.1/302.7, 312.2/309.3, 311.8/315.7 ps
     - 8 mA first-cut target missed at ss_cold and ss_rc_bcs, as at the locked ss corner (5.84 mA); the
       clock receiver toggles from 3 mA
   * - rx_bias, rx_preamp, rx_slicer
     - benches/blocks/rx_front.sp
     - ss_cold
     - smallest held signal; bit errors; decision time; pair stress
     - 99.6 mV; 0 of 14; 267 ps; 0.71 V
     - decision within the 312.5 ps hold, stress under 1.5 V: pass
   * - rx_bias, rx_preamp, rx_slicer
     - benches/blocks/rx_front.sp
     - ff_hot_low
     - the same
     - 160.6 mV; 0; 163 ps; 0.57 V
     - pass
   * - rx_bias, rx_preamp, rx_slicer
     - benches/blocks/rx_front.sp
     - ff_rc_wcs
     - the same
     - 146.2 mV; 0; 135 ps; 0.70 V (16 mA ideal current, port peak 0.80 V)
     - pass
   * - rx_bias, rx_preamp, rx_slicer
     - benches/blocks/rx_front.sp
     - ss_rc_bcs
     - the same
     - 127.6 mV; 0; 245 ps; 0.66 V
     - pass
   * - strongarm
     - benches/blocks/strongarm.sp (64 codes)
     - ss_cold
     - decision time for 5 mV against the previous decision; threshold shift with the previous decision;
       trim range; largest step
     - 332 ps; 10.8 mV; +52.1, -52.7 mV; 4.1 mV
     - misses the 312.5 ps hold: fail (see below); range at least 45 mV: pass
   * - strongarm
     - seven codes
     - ff_hot_low
     - the same
     - 155 ps; -2.9 mV; +82.6, -82.0 mV
     - pass
   * - strongarm
     - seven codes
     - ff_rc_wcs
     - the same
     - 132 ps; -2.6 mV; +75.3, -74.1 mV
     - pass
   * - strongarm
     - seven codes
     - ss_rc_bcs
     - the same
     - 257 ps; -0.3 mV; +62.4, -61.5 mV
     - pass
   * - clock path
     - benches/clock.py (code 64)
     - ss_cold
     - A to B strobe spacing error (both divider states); duty error; pre ahead of int
     - 11.6 ps; 7.0 ps; -10.3 ps (4.12 ps spacing after the clk_driver repair)
     - spacing at most 5 ps: fail, pass after the repair; duty under 15 ps: pass; pre late, as at every locked corner
   * - clock path
     - benches/clock.py (code 64)
     - ff_hot_low
     - the same
     - 11.2 ps; 10.1 ps; -8.8 ps (1.77 ps spacing after the clk_driver repair)
     - spacing: fail, pass after the repair; duty: pass
   * - clock path
     - benches/clock.py (code 64)
     - ff_rc_wcs
     - the same
     - 4.0 ps; 3.2 ps; -7.3 ps
     - spacing and duty: pass
   * - clock path
     - benches/clock.py (code 64)
     - ss_rc_bcs
     - the same
     - 4.1 ps; 3.5 ps; -11.9 ps
     - spacing and duty: pass
   * - deskew_line, rx_div2
     - deskew bench at 24 codes
     - ss_cold
     - steps, range
     - no operating point from code 63 down ("timestep too small"), no output edge
     - fail (see below)
   * - deskew_line, rx_div2
     - benches/deskew.sp (128 codes)
     - ss_cold
     - steps, range
     - no operating point at 30 codes, no output edge (876 CPU s)
     - fail (see below)
   * - deskew_line, rx_div2
     - deskew bench at 24 codes
     - ff_hot_low
     - largest step found; range
     - 9.7 ps; 1104 ps
     - step at most 25 ps, range at least 350 ps: pass
   * - deskew_line, rx_div2
     - deskew bench at 24 codes
     - ff_rc_wcs
     - the same
     - 10.3 ps; 1083 ps
     - pass
   * - deskew_line, rx_div2
     - deskew bench at 24 codes
     - ss_rc_bcs
     - the same
     - 16.0 ps; 1881 ps
     - pass
   * - receive path
     - benches/xtalk.py
     - ss (locked, for reference)
     - smallest held signal, aggressors on; crosstalk loss
     - 156.9 mV; 9.3%
     - at least 60 mV, at most 15%: pass
   * - receive path
     - benches/xtalk.py
     - ss_cold
     - the same
     - 176.9 mV; 9.8% (clock coil case; idle offset 16.8 mV)
     - pass
   * - receive path
     - benches/xtalk.py
     - ss_rc_bcs
     - the same
     - 192.3 mV; 9.4% (clock coil case; idle offset 15.3 mV)
     - pass

Misses
------

At ss_cold the StrongARM takes 332 ps from its clock to the output for a 5 mV input against its previous
decision, against 261 ps at the locked ss corner and the 312.5 ps for which its integrator holds. At
-40 C and 1.14 V the thresholds rise and the input pair and the cross-coupled NMOS start later, so an
input of a few mV is not resolved before the clock falls, and the RS latch keeps the previous decision.
The trim search by bisection then reads a threshold shift of 10.8 mV with the previous decision and 5.4 mV
at code 0. The data path is not affected there: with the held signal of 100 mV or more the decision takes
267 ps (rx_front bench, ss_cold, no errors). Offset calibration is affected, because a trim search at the cold end sees up
to 10.8 mV of apparent hysteresis, where the offset bench at tt sees at most 1.7 mV. The StrongARM was not
changed here, because a change now would void the transistor lane and the offset run on which the
binding rows rest, and no resize helps much: on the decision-time part of the strongarm bench at ss_cold,
a tail of 24u, an input pair of 24u, a PMOS pair of 6u, an NMOS pair of 4u or combinations of these gave
323 to 333 ps, a wider RS latch 359 ps, and an NMOS pair of 12u did not decide at all. The next step is a
change of topology or of the input common mode, with a project row that holds the decision time for 5 mV
within 312 ps at a cold slow corner, pending until then. With the larger trim bank (doc/design_notes.rst, offset bench) the
decision section of the strongarm bench gives 331.7 ps at ss_cold (260.96 ps at ss), by hand.

The clock path at code 64 spaces the A and B strobes 11.6 ps (ss_cold) and 11.2 ps (ff_hot_low) away
from a UI, in the worse of the two divider states, against the project's 5 ps and the 3.9 to 4.9 ps of
the locked corners; with the passives crossed it stays within 4.2 ps. At those two crossings the clock
driver's half periods alternate by 7.6 and 9.4 ps (clk_driver bench), against 3.9 ps at the locked ss
corner, and the strobe spacing follows them. The precharge then ended 7 to 12 ps after the integration started at every crossing,
as at the locked corners; since the precharge repair in rx_timing it ends 31.8 ps (ss, -40 C) and 23.2 ps (ff,
105 C, 1.14 V) before it (clock bench by hand). clk_driver's phase splitters were then rebuilt so that a reversal no longer
depends on the edge of ck0 or ck90 that caused it (doc/design_notes.rst, clock driver): its reversals now
match within 0.6 ps at both crossings, and the clock bench by hand gives 4.12 ps (ss_cold, of which 0.53
ps is the driver's and the rest rx_timing's aperture ends at -40 C) and 1.77 ps (ff_hot_low). The
crossings with the passives crossed were not run again after the repair. Both cases are now project rows
of the clock bench in CI, clock_strobe_spacing_cold (ss at -40 C) and clock_strobe_spacing_hot_low (ff at
1.14 V and 105 C), each at most 5 ps; `signoff sim ... clock --corner ss --at temp=-40` gave 4.12 ps.

At ss_cold ngspice finds no operating point for the deskew line and divider from code 63 down (code6
low): gmin and source stepping fail and the transient stops with "timestep too small", so no output edge
is found and neither step nor range is measured. The committed 128-code deskew bench at the same crossing
fails the same way, at 30 codes. At the other three crossings the line steps at most 16 ps and spans 1083 to 1881 ps.
The deskew line and divider belong to the clock path and are listed here, not changed.
The cause was the solver, not the line: the same operating point at -40 C fails with the sparse solver,
with the plate holds as drawn and with a transmission gate from every plate to its node, and converges at once with KLU or with a starting guess for the line's nodes, which the deskew bench has
carried since it became one running line. That bench now drives the line from the clock spine, and the
line with its input buffer steps at most 20.75 ps and spans 2304 ps at ss_cold (CI run of a28253d,
schematic).

Rows
----

Two crossings are now held by project rows, which run in CI with the configuration that holds the bench.
The figures below are from hand runs of those benches through `signoff sim` on the blocks as committed
with the rows; the clock rows' figures are from the CI run of d589cf7 in the README.

.. list-table::
   :header-rows: 1

   * - crossing
     - row
     - bench
     - figure
     - limit, result
   * - ss_cold
     - clock_strobe_spacing_cold
     - clock (schematic, extracted slicer)
     - 2.26 ps
     - at most 5 ps: met
   * - ff_hot_low
     - clock_strobe_spacing_hot_low
     - clock (schematic, extracted slicer)
     - 2.57 ps
     - at most 5 ps: met
   * - ss_cold
     - deskew_step_cold, deskew_range_cold
     - deskew (schematic)
     - 20.75 ps, 2304 ps
     - at most 25 ps, at least 350 ps: met
   * - ss_cold
     - slicer_decision_cold (rx_slicer's configuration)
     - slicer (extracted, real rx_bias and rx_preamp)
     - 295.4 ps
     - at most 280 ps: missed, pending

The slicer row misses on the StrongARM's falling output: q rises 246 ps after the clock and falls 295 ps
after it, because q falls only once the winning side's op has come back up from the common-mode dip. One
UI of StrongARM clock in rx_timing did not help, since the decision is not cut short by the clock, and
both ways of giving it (Design notes, Divider and phases) left the held nodes higher and the
decision slower. The StrongARM must gain 15.4 ps at this crossing, more than its output NANDs and clocked
tails made 1.5 times wider gave in a hand-scaled netlist (12.7 ps).
