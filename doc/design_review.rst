Design review findings
======================

The plan was broken against concrete cases before design work began, and again later by reading the plan
and the specification. This table keeps each finding with the fix we carry and the run or test that covers
it. A finding whose part is not built yet names the pending row that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R0
     - Abutting full-UI integration windows of a differentiated BPM signal hold the difference of neighbouring
       bits, which is zero on repeated data.
     - blocks the lane
     - Half-UI aperture from the divided forwarded pulse clock, transmit current on in the second half of the UI.
     - lane bench at every corner (PRBS7 holds runs of up to seven equal bits); ``tests/test_eye.py`` (full-UI windows cancel on repeated bits)
   * - R1
     - A checker that must lock at the reset deskew code locks in under half the lanes and loses lock during
       the sweep.
     - blocks the lane
     - Lock-free sweep with a reseeded checker at every code, word alignment after the final code.
     - logic bench case train at tt, ss and ff (sixteen lanes with skews over a whole UI, every lane trained and carrying payload)
   * - R2
     - Codes handed to the transistor lane from a model lane with drawn skew put the aperture in the transition.
     - blocks the lane
     - Hand off the reference lane with no drawn skew or offset and print which lane and codes were used.
     - ``sikir.logic.train_reference`` (reference lane 4, no drawn skew or offset); the lane bench prints the lane and codes; ``tests/test_logic.py``
   * - R3
     - A top code sized for 10 mA at tt gives about 7.4 mA at ss.
     - loses peak_current_slow
     - Top code sized for 9 mA settled at ss.
     - driver bench at ss (row peak_current_slow), fault ``driver_leg_code_bit``
   * - R4
     - 64 deskew codes give a step over 25 ps at ss or too little range at ff.
     - loses deskew_step
     - 128 codes, unit caps alternating between rising and falling nodes.
     - deskew bench at every corner (rows deskew_step and deskew_range)
   * - R5
     - The clock coil's crosstalk into its two neighbours is trimmed at the wrong phase.
     - loses offset and crosstalk rows on two lanes
     - Repeat the trim at the trained phase; bench those lanes with the clock coil as an aggressor.
     - logic bench (lanes 7 and 8 beside the clock coil, residual checked after the re-trim at the trained phase); xtalk bench case with the clock coil as one aggressor
   * - R6
     - Live data satisfies the offset search on a retrain.
     - loses offset_residual
     - Accept only a 10% to 90% step, flag link-not-idle, register-level idle on both dies (driver enable).
     - row ``driver_idle``; logic bench cases not_idle (data on during the search: status, retry) and offset (beyond the trim range: flagged)
   * - R7
     - Crosstalk loss is about 14.6% with an undamped victim transmit tank.
     - loses crosstalk_loss_slow
     - rppd damping across each transmit coil.
     - damping in ``tx_driver``; xtalk bench at ss (row crosstalk_loss_slow)
   * - R8
     - The rule 0.5 UI minus skew does not close by its own arithmetic.
     - minor
     - Margin from the integrated-response window, less jitter and duty error.
     - ``tests/test_eye.py`` (margin of known cursors at 1x and 2x, jitter, swapped sign); model bench row margin_slow
   * - R9
     - The signal formula has no integrator gain, and the preamplifier clips.
     - minor
     - gm/C and the clip level stated, integrator sized from the clipped output.
     - integrator sized from the clipped preamplifier output (gm/C 7.9 per ns at tt, 5.7 at ss); the model measures the integrator's rate against its input on the real block; xtalk bench row signal_slow; eye_agreement
   * - R10
     - The phase sweep and the flow are the longest runs, and faults aimed at lane rows triple them.
     - minor
     - Faults aimed at single-corner short rows.
     - the driver fault reruns only the driver bench at ss; CI wall time in the README
   * - R11
     - The margin scan's signed offset wraps the trim code.
     - minor
     - Saturate, mark clipped rows, store the applied code.
     - not built yet: the margin scan stays pending (``margin-scan``); its registers are reserved

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - The transmit driver had no off state, so the idle that offset calibration needs could not be reached
       while the forwarded clock runs.
     - loses offset_residual on silicon
     - ``tx_driver`` has an ``en`` port that turns every bridge switch off whatever data, clocks and code.
     - row ``driver_idle`` of the driver bench (coil current with the enable low and the clocks running), every corner
   * - S2
     - Supply or temperature drift after training moves the aperture out of the eye, since the clock path
       has much more delay than the data path.
     - loses the lane after drift
     - Phase tracking or drift-triggered retraining, preferring the eye at low codes, with a run trained at
       one extreme and operated at the other.
     - logic bench drift case at tt, ss and ff (see L2 and A1 below)
   * - S3
     - PRBS7 has no word boundary, so word alignment on it accepts a stream cut one bit late.
     - corrupts payload
     - A framed alignment word with a unique boundary after the deskew sweep; known payload words checked
       at every starting offset.
     - logic bench case train (every starting word offset 0 to 15 with known payload words)
   * - S4
     - A self-synchronising PRBS7 checker accepts a stream of zeros as error-free.
     - false eye in training and margin scan
     - Count a phase as failing when the seed is all zeros or the window lacks the ones PRBS7 must hold.
       The lane bench's own comparison already counts a zero stream as errors (tested).
     - ``tests/test_measure.py``; logic bench case stuck (a lane at zero from reset and one from the sweep on, both fail); the large-offset scan case comes with the margin scan
   * - S5
     - The 10%-to-90% trim step cannot occur between neighbouring codes with 2 mV rms noise and a 3 mV LSB.
     - calibration fails on silicon
     - Set the trim midway between the last code at 10% or fewer and the first at 90% or more, allowing codes
       between; apply 2 mV rms noise to idle decisions in the logic bench.
     - logic bench (2 mV rms of seeded noise on every decision, idle ones included; residual within 2 LSB + 1 mV after training)

Review of the first lane
------------------------

The first transistor lane was reviewed by reading every block netlist and bench and the lane's waveforms
at tt, ss and ff, with three extra clock-path runs at the supply and temperature extremes. The plan's
changes after it were reviewed again (A1 to A5). Findings that the repairs turned up are listed beside
the one that led to them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - L1
     - rx_retime took qa and qb on one delayed edge of i, so qb had 220 ps after a decision that comes up to
       290 ps after clk_b at ss, and in the ss lane rxd1 was the OR of integrator B's last two decisions.
     - blocks prbs7_corners at ss
     - Each bit is taken half a period after its own StrongARM clock (qa on the rising and qb on the falling
       edge of a local copy of i), 757 ps (ss) to 834 ps (ff) after the decision, and both are handed out
       together.
     - retime bench at every corner (rows retime_setup, retime_errors, retime_bits); fault
       ``retime_clock_phase``; ``tests/test_retime.py``; the lane at ss
   * - L2
     - The clock path's CMOS delay (coil reversal to int_a, code 64) moves 916 ps on typical transistors
       between the supply and temperature extremes, 6.5 ps per mV at 27 C and 1.0 ps per degree at 1.2 V.
     - the lane fails after a supply change of a few mV above the re-centring rate
     - Re-centring windows in the logic that probe the stored edges, step one code and jump one UI of codes
       near either end; the sensitivity is measured for the model and the README.
     - logic bench drift case at tt, ss and ff; ``make clock-drift`` (clock bench at eleven supply and
       temperature points, design notes); model path_delay_ps
   * - L3
     - i was high 649 ps and low 601 ps at tt, so the integrators' apertures sat up to 31 ps from one UI.
     - loses about 0.05 UI
     - Cross-coupled pairs against dummy outputs in rx_div2, narrower latch NMOS, two splitter devices in
       rx_timing resized: i and q within 0.5 ps of 625 ps on a clean clock.
     - clock bench row clock_strobe_spacing (at most 5 ps, both divider start states), every corner
   * - L3a
     - The clock driver's reversals of one sign alternate by 3.6 to 4.1 ps (a rising against a falling ck0
       edge), 10 ps on fast transistors at 1.14 V and 105 C.
     - takes most of the 5 ps strobe budget; 11 ps off-corner
     - clk_driver's phase splitters rebuilt: an even buffer, then a true branch of two inverters and a
       complement branch of a pass gate and an inverter, the cross-coupled pair removed. Reversals match
       within 0.6 ps at tt, ss, ff and both crossings; strobe spacing 1.13, 0.97 and 1.29 ps (hand runs).
     - clock bench figure driver_alternation_ps and row clock_strobe_spacing; crossed corners table
   * - L4
     - A one-code step in a running deskew line swallowed 2 to 4 edges at every carry at ss and slipped the
       divider; off bottom plates floated.
     - blocks re-centring and the margin scan
     - Bits interleaved along the line so that a carry switches neighbouring nodes both ways, a minimum PMOS
       from each plate to its node, controls switching over 0.5 ns; the logic re-aligns after every step.
     - step bench at ss (rows deskew_step_swallowed, deskew_step_extra, deskew_step_slips); logic bench
       drift case with drawn divider slips
   * - L4a
     - The plate-hold devices load every node: the range at ff is 886 ps, 20 ps short of one UI and an eye.
     - the 350 ps row holds; less room near the ends at ff
     - Not fixed: the logic jumps only toward the end it is stepping to, which tracks the ff drift case.
     - deskew bench range_ps at ff; logic bench drift case at ff
   * - L5
     - The neighbours carried shifts of the victim's own PRBS7 and any shift was accepted; the height was
       signed by the decisions; rxd was sampled 28 to 36 ps after its change at ss.
     - a broken lane can pass
     - PRBS15 on the neighbours, only the shift that the latency gives (one bit either side), held values
       signed by the bits sent, rxd sampled in the middle of its measured window, and the figures taken at
       the demultiplexed word.
     - ``tests/test_lane.py`` (a neighbour's sequence, a wrong latency, a late lane, words out of order or
       a word late all fail)
   * - L6
     - Block benches used stand-ins: an ideal clock current and 20 fF phase loads on the clock path, ideal
       sources into rx_retime; clk_rx_amp's ckb was open in the lane.
     - figures not the lane's
     - The clock bench runs from clk_driver through the coils to the slicer pair and rx_retime; the retime
       bench from the real slicer pair, divider and timing block; ckb is loaded inside clk_rx_amp.
     - clock and retime benches at every corner
   * - L6a
     - On the slicer's real loads pre_a and pre_b end 7 to 12 ps after int_a and int_b rise.
     - the precharge holds the first 10 ps of each aperture
     - pre_a and pre_b are now two inverters skewed for a fast rise (unstacked 2u NMOS and 0.9u PMOS,
       then a 5u PMOS): the precharge ends 17.6 to 32.1 ps before the aperture opens at tt, ss, ff and
       both crossings, and starts after the StrongARM clock falls.
     - clock bench figure pre_lead_ps
   * - L7
     - The rx_front bench held 142 mV at tt from an ideal current, the lane 245 mV from the real driver.
     - the model would not match
     - The model's victim and neighbour currents are the real driver's fitted bit response at the corner,
       and the clock coil's current is the real clk_driver's.
     - lane row eye_agreement at every corner
   * - L8
     - The lane cost 4 to 7 CPU s a bit and its pulse run 5 CPU minutes; the deskew bench 8 to 12 CPU
       minutes a corner.
     - CI passes 30 minutes
     - Lane profiled by block (device evaluation 87%, the step at its 5 ps cap 79% of the time); neighbour
       currents without breakpoints, a 2-bit warm-up, a stop at the last word, the pulse run at the lane's
       step. The deskew bench starts each code from a node guess and KLU, where source stepping had left
       a slow pivot order, and stops each code just after its output edge (1.4 to 2.2 times cheaper, same
       delays within 0.02 ps); measuring on the first or second input edge was off by up to 24 ps at ss.
       Then: the lane trains on the committed model tables, the offset bench stops at every strobe (5
       times cheaper), the deskew bench is one running line (2.1 times), the model's clock-path runs use
       KLU; the model's clock-path runs beside its other block runs. Not met: 1896 s and 179.6 CPU
       minutes on c35da6d (doc/design_notes.rst, CI time); pending ``ci-time``.
     - lane figure cpu_s_per_bit; CI wall and CPU time in the README
   * - L9
     - PRBS15 is the bitwise inverse of the O.150 pattern.
     - minor
     - Each polynomial and polarity is stated in the register table.
     - logic bench pattern check against ``sikir.prbs``
   * - L10
     - The coil values match a test pair one metal stack apart; stacked dies would give k of 0.2 to 0.35.
     - the specification fixes k = 0.62
     - k stays 0.62; the model's margin against k goes on the datasheet.
     - comes with the datasheet (pending ``margin-scan``)
   * - N1
     - ``make lane`` rewrote a committed plot; the README lacked prerequisites and the requirements were not
       pinned.
     - a hand run changes a committed file
     - Hand runs write into build/, ``make plots`` renews the committed plots, requirements pinned, the
       README lists what the machine needs.
     - by hand
   * - A1
     - Lowest-code training with one-code steps cannot follow heating.
     - the link fails after warm-up
     - Training prefers the eye with room both ways, and a window jumps one UI of codes near an end.
     - logic bench drift case (lanes trained near both ends, jumps both ways)
   * - A2
     - Probes a few codes either side cannot see an eye 15 to 38 codes wide.
     - loses margin
     - The eye's two edges are stored at training and probed, moved with the code.
     - logic bench drift case (every code within a fifth of the eye width of its centre)
   * - A3
     - A drift case at the 2^16-word period needs 5e8 noisy decisions.
     - CI passes 30 minutes
     - The period is a register, 2^9 in the bench, with a timer case of the 2^16 count.
     - logic bench case timer
   * - A4
     - Committed model tables are never held against the circuits.
     - a stale model passes
     - The model bench rebuilds the tables at each corner and prints their distance from the committed ones.
     - rows model_tables_centre and model_tables_error at every corner; ``tests/test_model.py``
   * - A5
     - A slicer row repeating offset_residual is blind to layout asymmetry; the supply sensitivity was taken
       with supply and temperature moved together.
     - minor
     - The drawn slicer's row is its decision time; the sensitivity is measured at 1.14 and 1.26 V at 27 C.
     - the drawn slicer's configuration (pending); ``make clock-drift``
   * - X1
     - Before trim the idle held value spreads 27 mV rms over 20 mismatch samples at tt, not the planned
       16 mV; StrongARM B of sample 1 holds -63.0 mV, which trim -31 does not cancel, so the search flags
       that slicer.
     - a calibration that flags one slicer in about 40 at tt
     - The preamplifier (19 mV rms of it) and the integrator pair (14 mV) set the spread and neither is a
       cheap resize, so the StrongARM's trim bank grew about 1.4 times: +-84 mV at tt, +-75 mV at ss,
       +-92 mV at ff. All 20 samples now trim inside the range (largest code -25), worst residual 3.32 mV
       (hand runs). Project row offset_trim_in_range (offset.flagged at most 0).
     - offset bench (figures flagged, idle_a_mv, idle_b_mv)
   * - X2
     - A trim code that changes sign leaves the idle bank rising through a 0.5 um PMOS for most of a
       period, and the next decision of that StrongARM can come out wrong (sample 7: held +18 mV decided 0).
     - minor: one decision after a sign change
     - None in the circuit; the logic's 10% and 90% rule over many decisions passes over it, as the
       offset bench does with two decisions a code.
     - offset bench, sample 7 of the hand runs (residual 1.5 mV with two decisions a code, 8.1 mV with one)
   * - X3
     - At ss, 1.14 V and -40 C the StrongARM takes 332 ps to decide 5 mV against its previous decision,
       over the 312.5 ps hold, and keeps its previous decision on small inputs (10.8 mV apparent
       hysteresis in the trim bisection).
     - loses offset calibration margin at the cold slow end; data decisions (100 mV and more) take 267 ps
     - None yet: changing the StrongARM now would void the lane and offset runs, and resizing the tail, the
       input pair or either cross-coupled pair moved the time by at most 10 ps (323 to 333 ps); a change of
       topology or input common mode is needed; listed as pending ``strongarm-cold``.
     - doc/crossed_corners.rst, strongarm bench at ss_cold (hand run)
   * - X4
     - At the crossings ss_cold and ff_hot_low the clock path's A to B strobe spacing is 11.6 and 11.2 ps
       from a UI, over the project's 5 ps.
     - loses about 0.01 UI of margin at those crossings
     - Fixed with L3a: 4.12 ps at ss_cold (the driver 0.53 ps of it, the rest rx_timing's aperture ends at
       -40 C) and 1.77 ps at ff_hot_low.
     - doc/crossed_corners.rst, clock bench at code 64 (hand runs)
   * - X5
     - The deskew bench at 24 codes at ss, 1.14 V and -40 C loses the operating point at some codes
       ("timestep too small") and finds no output edge.
     - deskew range and step unverified at the cold slow end
     - Not fixed; listed as pending ``deskew-cold`` (the run at 24 codes fails from code 63 down).
     - doc/crossed_corners.rst
   * - X6
     - The logic bench applied 2 uV rms of noise to its decisions, not 2 mV: the noise table (unit sigma
       in thousandths) was scaled by noise_mv and by 1/1000 again. Calibration waited 2 words at each trim
       code for a trim that reaches the counted words after about 7.5, so a code read its predecessor's
       decisions, and at ff (5.6 mV steps near code 0) a slicer trained one code off (-5.59 mV).
     - the logic bench's noise cases and the trim search ran noise-free; one code of trim error
     - Noise scaled once; calibration settle reset value 8 words (register CAL). Eleven cases pass.
     - logic bench (train, drift and noise cases); doc/registers.rst

Review of the drawn slicer and the trained lanes
------------------------------------------------

After the drawn slicer landed, the whole design was read again with scratch benches and mutants. Its
findings D1 to D14, and P1 to P5 from the review of the plan's changes, are entered here with the work
that answers them. D6 to D11, P1 and P4 concern the training logic's size and its sequences. Logic bench
cases are named as in ``sikir.logic.CASES``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - The StrongARM drain trim spans +-58, +-43 and +-63 mV (tt, ss, ff) against about 28.7 mV rms of
       offset at its input; about 4% of slicers run out of range (tt sample 11 took code 31).
     - blocks offset_trim_in_range
     - A coarse DAC in rx_preamp (five bits, sign and magnitude) steers a fixed current between the loads
       and takes the offset that both slicers of a lane share, without moving the held common mode (+-92
       mV at ss); the StrongARM's drain trim is the fine step. The logic and the offset bench search the coarse code first
       on both slicers' ones. A larger integrator pair with a held-node trim was drawn twice and not kept
       (design notes, Offset cancellation).
     - offset bench, 20 samples (offset_trim_in_range, offset_residual, offset_spread_a and _b, met in
       CI on 6a6bd1f); model rows offset_trim_cover (134.96 mV at ss against 135) and offset_fine_step
       (2.7 to 3.3 mean steps against 1.5), both pending after three recorded attempts
   * - D2
     - The model's integrator is a memoryless rate; a lobe late in the aperture holds 20 to 25% more than
       it predicts, and its check (13 to 17% of the main cursor) gates nothing.
     - blocks eye_agreement at ff
     - An integrator with state and the aperture's own weight, fitted on the real slicer under rx_timing;
       the gap to the lane split by block in the model document.
     - eye_agreement at every corner (5.9, 2.4 and 7.5% in CI on 6a6bd1f); row model_integrator_check at
       every corner (-3.8, -2.4 and -3.8%)
   * - D3
     - The margin is taken at a threshold of exactly zero.
     - the stretch row claimed on an ideal threshold
     - Threshold at 8 mV of residual offset, the worse sign; zero and best thresholds as side figures.
     - margin_slow, margin_slow_stretch
   * - D4
     - 10 of 13 mutants of the model pass its tests; fit_cursors and read_front have no known-answer test.
     - a wrong model passes
     - Known-answer tests through fit_cursors and read_front, a margin test that pins noise and jitter
       apart, sign-dependent skew, offset and isolated-zero tests. All 13 mutants fail a test (applied by
       hand to a copy).
     - ``tests/test_model.py``, ``tests/test_eye.py``
   * - D5
     - The slicer bench fed an ideal bias current and common mode looked up by corner name, so its cold run
       used the hot values.
     - the cold decision time is not the circuit's
     - The bench drives the slicer from the real rx_bias and rx_preamp through a 100 ohm differential
       source. The divider's output edge into rx_timing is still a corner table (the 105 C value at -40 C).
     - slicer bench; row slicer_decision_cold
   * - D6
     - sikir_rx synthesised to 108,521 cells and 1.69 mm2 on the slow library (15,492 flops): each lane kept
       two 128-bit code maps, its own sweep, counters and trim searches.
     - blocks the flow rows in CI
     - One training engine shared by the lanes (offset search, deskew sweep, margin scan, error and ones
       counters), runs found as the codes go by, one window timer and check word count for the die, the
       re-centring arithmetic done by the engine's visits. Four attempts at the cell count are in the design
       notes (Logic); the row is not met.
     - synth bench: rows synth_latches, synth_tx_cells, synth_rx_cells (pending); run-finder tests against
       ``sikir.logic.choose_eye`` in Icarus
   * - D7
     - REALIGN counted as busy and the reset TIMEOUT (65,535 words) was shorter than the window period, so a
       lane that missed one start word timed out for good.
     - loses a lane until retraining
     - Tracking never counts toward a lane's time-out; a lane that misses the start word sets lost and takes
       the next window's.
     - logic bench case missed_window (reset PERIOD and TIMEOUT)
   * - D8
     - START took the start word with no alignment words before it; after a PRBS15 check all lanes entered
       traffic on a PRBS15 word.
     - garbage delivered as payload
     - The start word counts only after alignment words since the start command, in training, after a check
       and after a scan.
     - logic bench cases idle_start (300,000 idle words) and check_return
   * - D9
     - The transmitter advanced the window's PRBS7 only inside the window, so lane l repeated a frozen word
       and lanes 9 to 15 changed code 24 to 29 times in 30 windows with no drift.
     - loses margin on half the lanes
     - The generator runs in traffic too, so every delayed lane copy is valid from the window's first word.
     - logic bench case windows (30 windows, code changes counted on every lane)
   * - D10
     - The lane FIFO ran 7 of 8 full and its overflow flag was one 5 ns pulse sampled at 100 MHz; a step of
       the word clock dropped a word at 2 to 5 of 10 phases.
     - payload loss at a code step
     - Reading starts at half full after the synchroniser's lag; overflow and underflow are levels. The
       bench moves each lane's word clock with its deskew code by the model's delay per code.
     - logic bench case fifo (at ss) and every case, whose word clocks now follow the codes
   * - D11
     - The sequencer's step timer restarted on two transitions only, so TIMEOUT bounded the whole training,
       and the fail step flagged its own time-out.
     - minor
     - The step timer restarts on every step; engine steps time out per lane; the fail step has none.
     - logic bench case tight_timeout
   * - D12
     - The lane costs 12 to 13 CPU s a bit; an ng merge of the slicer's fingers decided 25 ps early.
     - CI at 236 CPU minutes against 150
     - The project's own extraction: Magic's netlist with parallel fingers merged by m
       (``sikir/fingers.py``), declared with extracted =; the lanes start from .ic guesses of every latch
       and stop after their last compared word.
     - rows slicer_merge_decision and slicer_merge_held at ss and ff; ``tests/test_fingers.py``; ci-time
       (pending)
   * - D13
     - Stale figures in the model document, netlist comments and the README's drift table; block benches
       that nothing ran, one with an ideal source.
     - minor
     - Remade from current runs, each naming its run; benches/blocks removed.
     - none
   * - D14
     - The StrongARM has 312.5 ps because clk is i and q; at ss, 1.14 V and -40 C it took 294.5 ps for
       10 mV. The deskew bench found no operating point at ss cold from code 63 down.
     - crossed corners pending
     - StrongARM: a longer clock and a later precharge were tried and made it slower; q falls only once the
       winning side's op recovers (design notes, Divider and phases); not fixed. Deskew: the cause was the
       bench's solver, not the plates (an off plate of a low node sits at its node through leakage); a
       transmission-gate hold on every plate gave a 26.0 ps step and was not kept.
     - rows slicer_decision_cold (pending) and deskew_step_cold, deskew_range_cold
   * - P1
     - The CPU budget did not close (about 236 CPU minutes against 150), the flow was under-budgeted, and 64
       stored margin-scan rows would add 1,344 flops.
     - ci-time; CI cut off on a small machine
     - Scan rows handed out one at a time through SCAN_ROW and SCAN_EDGES; the synthesis bench measures
       both tops; the gap stays on the pending list with each round's figures.
     - ci-time (pending); synth bench
   * - P2
     - A sinking DAC on the held nodes lowers the StrongARM's input common mode by about 65 mV at ss.
     - blocks slicer_decision at ss
     - Not used; the coarse DAC at the preamplifier keeps the held common mode.
     - slicer_decision at every corner
   * - P3
     - A 6-bit code cannot hold both 4.5 sigma of range and the 8 mV residual; the search took the lower of
       two middle codes.
     - loses offset_residual at ff
     - Coarse and fine steps; the search takes the middle code whose ones count is nearer half, in the
       logic and in the offset bench alike.
     - offset bench; rows offset_trim_cover and offset_fine_step; logic bench tie case
   * - P4
     - A lane that missed its first start word was failed before the next one, and a shared sweep of 16
       lanes (83,968 words) outlasted time-outs counted from the sweep command.
     - loses a lane; training fails at legal settings
     - A lane's time-out counts only while the engine serves it; the sequencer's limits follow from the
       registers; reset TIMEOUT 2^17.
     - logic bench cases missed_first (reset settings, first start word missed) and largest_sweep (SWEEP at
       its register maxima)
   * - P5
     - The project's extraction is held only to the schematic and to half of Magic's capacitance; merged
       devices draw their mismatch once per instance.
     - a silent bias in every lane row
     - A row on the decision and held value of the merged netlist against Magic's; the merge script's
       tests; the mismatch run measured on the merged netlist.
     - rows slicer_merge_decision and slicer_merge_held; offset bench in CI

Later findings
--------------

Faults found later in runs of the whole clock path.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D15
     - Driven from clk_spine, the deskew line stepped 27.5 ps at ss (codes 111 to 112); its bench used an ideal source.
     - loses deskew_step
     - Bench driven from the spine; unloaded input buffer: 21.2 ps.
     - deskew bench, every corner
   * - D16
     - Lane figures assume ck0 and ck90 in exact quadrature; at ss, ck90 25 ps late stopped the clock in the deskew line at code 127.
     - undocumented limit
     - Stated in the README and design notes; not fixed.
     - hand runs
