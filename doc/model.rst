Statistical eye model
=====================

The model predicts the lane's error rate against the aperture phase from short block runs at one corner. The block runs are the model bench, ``python3 benches/model.py --corner X``, which simulates the blocks, builds the model table tables/model_X.json and prints the figures below. The model itself (integrator, cursors, table reader and figures) is sikir/model.py, and the eye is computed in sikir/eye.py. The logic bench trains its sixteen lanes on the same tables, and the lane bench compares the model's eye height with the transistor lane's.

We describe the held value of one integrator by a small set of cursors at each aperture phase, build the distribution of the held value from the cursors of the victim and of its two neighbours, add noise and jitter, and read the margin off the BER curve. All voltages are the held differential at the StrongARM input (mV), all times in ps, and the UI is 625 ps.

Phase origin
------------

The phase of an aperture is the time from the start of the UI of the bit it decides, at the receiver, to the rise of int (the aperture start). A bit's transmit current flows in the second half of its UI at the coils, so the receiver's UI of bit n starts half a UI before bit n's coil current first reaches half its peak. The model measures that instant on the driver's own pulse and writes it, from the start of the transmit UI (the ck0 or ck90 edge), as receiver_origin_ps. Every phase in a table, including code0_phase_ps, is on this origin.

Equations
---------

The preamplifier output of a bit sequence is the sum of the single-bit responses h (victim) and g1, g2 (neighbours), plus the clock coil's periodic voltage u on a lane beside the clock coil:

(1) v(t) = sum_j s(n-j) h(t - t_n + j UI) + sum over neighbours + u(t)

where s = +1 for a 1 and -1 for a 0. The integrator has state. Its held value V starts from zero at the aperture start (int rising) and follows

(2) dV/dtau = r(v(t_n + phi + tau), V) w(tau), 0 <= tau <= tau_c, V(n, phi) = V(tau_c)

up to the StrongARM clock at tau_c. The rate r (V per ps) is linear in v for small inputs (gm/C) and saturates when the tail current is fully steered; it moves little with V. The aperture weight w carries the time the tail current takes to build up from its sink at 0 V, the precharge that still holds the first picoseconds and the closing edge, so a lobe late in the aperture holds more than one at its start. Both come from held trajectories at constant preamplifier levels. In the level run of the front run (below) the slicer holds each of ten levels v_k for one aperture, and its held value V_k(tau), less that of the same side at level 0, gives

(3) w_bench(tau) = T_a mean over the two smallest level pairs of V_k'(tau) / V_k(tau_c), r(v_k, V_k(tau)) = V_k'(tau) / w_bench(tau) where w_bench > 0.5 max, w(tau) = V_ref'(tau) / r(v_ref, V_ref(tau))

with r made odd and held at its edge value outside the levels and held values that the trajectories reach. The level run's apertures come from bench clock sources, so the weight that the model uses is taken again on the reference lane of the clock-path run, whose slicer is clocked by rx_timing on a constant 10 mV input: V_ref is its held trajectory less the held offset of the level run, in proportion, and v_ref its preamplifier output. Eq. 2 is integrated in steps of 1 ps.

Because r compresses, V is slightly nonlinear in the bits. The cursors are the least-squares plane through V over every pattern of K = 5 victim bits (and of 5 neighbour bits with them):

(4) c_j(phi) = 2^-K sum over patterns of s(n-j) V(n, phi), so that V(n, phi) is approximately sum_j c_j(phi) s(n-j) + sum_j a_j(phi) s'(n-j) + b(phi)

with a_j the cursors of one neighbour's bits (s' its data) and b the clock coil's offset. The largest difference between V and the plane, over the patterns of the open eye, is printed as cursor_fit_error_mv. With every bit equally likely to be a 1 or a 0, the interference X (every cursor except the main one, c_0, and every neighbour cursor) has the distribution

(5) p_X = convolution over k of (delta(x - c_k) + delta(x + c_k)) / 2

on a grid of 0.05 mV, and the held value has

(6) p_V(x) = (p_X(x - c_0) + p_X(x + c_0)) / 2.

A decision is 1 when V + theta + noise > 0, where theta is the slicer's offset plus its trim, the residual offset of a trimmed slicer. With Gaussian noise of sigma_n rms,

(7) BER(phi, theta) = 1/2 sum_x p_X(x) [ Phi(-(c_0 + x + theta) / sigma_n) + Phi((x + theta - c_0) / sigma_n) ]

and with Gaussian random jitter of sigma_j rms on the aperture, averaged over phase (the BER is periodic in one UI),

(8) BER_j(phi) = sum over tau of q(tau) BER(phi - tau), q Gaussian of sigma_j, sampled every 1 ps to 8 sigma_j.

The timing margin is the width of the widest run of phases where both integrators are under the target rate (integrator B's aperture sits ab_skew_ps more than a UI after A's), with theta at the largest residual offset that the offset row allows after trim, 8 mV, of the worse sign:

(9) margin = min over theta = +8 mV and -8 mV of length of {phi : BER_j(phi, theta) < 1e-12 and BER_j(phi + ab_skew, theta) < 1e-12} / UI, taken over the widest contiguous run.

So the margin holds for every die that meets the offset row, not only for one trimmed exactly. The same run at theta = 0 is printed as margin_zero_offset_ui, and the run where each phase takes its best threshold in -10 to +10 mV as margin_best_ui; neither gates anything. The eye centre and the centre code are taken at theta = 0, where the eye is symmetric.

The eye height is the smallest correctly signed held value with the worst data on every cursor, the definition of the lane's signal_mv:

(10) H(phi) = c_0(phi) - sum over k of abs(c_k(phi)) - sum over both neighbours and k of abs(a_k(phi)).

A lane with drawn skew s and clock-path drift d at deskew code c has the aperture phase

(11) phi(c) = code0_phase_ps + code_delay_ps[c] + s + d = m UI + f, 0 <= f < UI,

and decides bit n + m with the cursors at phase f. The eye centre is the middle of the widest run of codes whose f passes (9) at theta = 0, and of two runs within two codes of the same width the one with more codes left on both sides.

The model's integrator is checked against a slicer of its own front run. The victim copy's slicer pair integrates the victim copy's preamplifier output v_victim, and for each of the two isolated bits its main aperture (the one that holds the most of the bit's sign) gives

(12) check = (V_model - V_slicer) / V_slicer, V_model from eq. 2 with w_bench on v_victim over that aperture, V_slicer the slicer's held value less its offset at level 0

signed, so a model that reads low is negative; of the two bits the larger in magnitude is integrator_check_pct, a project row at every corner (at most 5% either way). The front run's apertures start 240 ps into the victim's receiver UI. The codes that the logic trains on the committed tables (67, 77 and 48 at tt, ss and ff) sit at 210, 229 and 216 ps on the model's phase axis, and the lane's own apertures lie 18, 20 and 14 ps later than that axis says (Agreement with the lane), so the check is taken within 12 ps of the trained lane's aperture at every corner.

Inputs
------

Every input comes from a run of the real blocks at the corner, in the run folder (build/model/<corner>/ by hand, $SIGNOFF_DIR under signoff).

.. list-table::
   :header-rows: 1

   * - input
     - run
     - blocks
   * - transmit current of one bit
     - pulse (driver_pulse: 24 PRBS7 bits through the serialiser tree and driver, fitted bit response)
     - ser_mux2, ser_mux2_hs, tx_driver, coil_clamp, coils
   * - h, g1, g2, u at the preamplifier output
     - front: one isolated 1 and 0 of the driver's current on the victim, one bit on each neighbour coil (a1, a2) with the victim's driver idle, and the real clk_driver on a1 of a third copy
     - coils, coil_clamp, tx_driver (idle), clk_driver, rx_bias, rx_preamp, rx_integrator, rx_slicer (victim copy)
   * - r(v, V) and w_bench (eq. 3), T_a of the level run, held offset and common mode
     - front: preamplifier input levels of 0, 0, +-30, +-60, +-100, +-150 and +-250 mV, one an aperture of A and B in turn, held trajectory from int rising to clk rising
     - rx_bias, rx_preamp, rx_slicer
   * - aperture weight w (eq. 3), aperture length, ab_skew_ps, code_delay_ps, code0_phase_ps, path_delay_ps nominal
     - clock: the real clk_driver, coils, clk_rx_amp and spine with lanes at codes 0, 64 and 127 and fifteen other lane inputs; the lane at code 64 carries rx_div2, rx_timing and the slicer pair on a preamplifier held at 10 mV, whose held trajectory in A's last settled aperture gives w and whose last aperture of A followed by one of B gives the aperture length and ab_skew_ps; the clock stops after a falling reversal and every delay is taken between last edges
     - clk_driver, coils, clk_rx_amp, clk_spine, deskew_line, rx_div2, rx_timing, rx_slicer
   * - path_delay_ps fast and slow
     - clock_fast and clock_slow: the same path, code 64 only, at 1.26 V and -40 C and at 1.14 V and 105 C on the corner's transistors (the corner's own run where they coincide)
     - as above
   * - offset_mv, trim_mv
     - trim: StrongARMs at codes 0, +-1, +-2, +-4, +-8, +-15, +-16 and +-31 with the held common mode of the level run, thresholds by eight bisections, code 0 after a 0 and after a 1
     - strongarm

The integrators on the front run's preamplifiers are clocked by bench phases whose apertures start 240 ps into each victim bit's receiver UI, near the eye centre, so that they load and kick the preamplifier when they do in a trained lane. The victim's two bits come three and eight UIs after the first bench aperture's UI, so that neither main aperture is the first of its integrator. The victim copy's own held values are compared with eq. 2 on its preamplifier output (eq. 12).

The model refuses a transmit pulse whose lobe of the opposite sign exceeds 15 % of its peak, since a transmitter that does not send its pattern spreads the fitted bit over several UIs. Where a clock-path run finds no operating point (at ss, 1.26 V and -40 C), it starts the path from rest and the five clock periods before the stop run it in.

The delay of codes between 0, 64 and 127 is interpolated. On the typical line five codes (0, 32, 64, 96, 127) lay within 2 ps of the line through three. Trim codes between the measured ones are interpolated too, so the table carries the carry from 15 to 16 but not the smaller steps of the banks.

Assumptions
-----------

The noise is 2 mV rms and Gaussian at the sampler input, and the random jitter 4 ps rms and Gaussian on the aperture. ngspice's devices are silent in a transient, so neither comes from a simulation. Every rate from the model is an estimate under these two assumptions, and a margin "at 1e-12" means the estimated rate. Bits are independent and equally likely. The preamplifier output of a pattern is the sum of the single-bit responses, which holds while the preamplifier stays below its clip (0.47 V). The integrator's r and w are the same for A and B and for either sign (the level run puts positive levels on A and negative ones on B, and r is made odd), and w is the one of A at code 64, used at every code (not checked at other codes). The clock coil offset applies only to the two lanes beside the clock coil, and the reference lane has none. Both slicers share one offset on the schematic, which has no mismatch.

Figures
-------

The figures below are from hand runs of the model bench (``python3 benches/model.py --corner X --write-tables --plot-doc``, the three corners side by side) on the circuits of a28253d with the extracted slicer and the preamplifier's coarse offset pins at code 0, the runs that wrote the committed tables. The CPU seconds were taken on a shared machine running two other model benches.

.. list-table:: Model figures (model bench, extracted slicer, other blocks from their schematics)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - timing margin at an estimated 1e-12, 8 mV residual offset of the worse sign (UI)
     - 0.419
     - 0.406
     - 0.435
   * - the same at zero residual offset (UI)
     - 0.427
     - 0.421
     - 0.440
   * - the same for a lane beside the clock coil (UI)
     - 0.403
     - 0.403
     - 0.416
   * - eye height at the eye centre (mV)
     - 201
     - 120
     - 312
   * - eye centre code of the reference lane
     - 63
     - 73
     - 42
   * - main cursor at the eye centre (mV)
     - 233
     - 140
     - 360
   * - crosstalk of both neighbours at the centre (%)
     - 7.5
     - 8.5
     - 6.2
   * - integrator check, eq. 12 (%)
     - -3.8
     - -2.4
     - -3.8
   * - clock path drift, 1.26 V -40 C to 1.14 V 105 C, code 64 (ps)
     - 936
     - 1360
     - 685
   * - CPU of the block runs without the transmit pulse (s)
     - 640
     - 568
     - 568

Every margin is an estimate under 2 mV rms noise and 4 ps rms jitter. At ss the margin meets the specification's 0.30 UI and the stretch goal of 0.40 UI at 8 mV of residual offset (0.406). The bathtub plots (doc/plots/bathtub_tt.png, bathtub_ss.png and bathtub_ff.png) are drawn from the committed tables at 8 mV of residual offset, the worse sign. The tt eye centre moved from code 13 to code 68 in an earlier rebuild, the next eye of the same sign one UI of codes later: with the cursors of that time two runs of codes lay within two codes of the same width, and the one with room both ways is taken. The deskew line's input buffer since then adds 54, 75 and 40 ps to every code's delay, which moved the eye centre codes down by four to six.

Agreement with the lane
-----------------------

The lane bench compares the model's eye height at the deskew code that the lane ran at (eq. 10 at the phase of eq. 11, the lower of A and B) with the lane's smallest held value signed by the bit sent. This stays the row's definition. The split below shows that part of the gap is the model's own code-to-phase mapping, which the logic's codes inherit, so comparing at the lane's actual phase would hide an error that the trained lane does see.

``benches/model_split.py`` (``make model-split CORNER=X CODE=N``) splits the gap by block on a lane run that recorded its preamplifier output (ampp less ampn) and its apertures. It applies the model's integrator (eq. 2) to the lane's own preamplifier output at each of the lane's own apertures, and finds each aperture's phase from the bit it holds (eq. 11's origin on the lane's fitted transmit pulse). The gap, model less lane, is then the sum of

- phase: the model's eye height at the lane's code less that at the lane's actual mean phase,
- data: the model's worst case over all data less its cursor plane (eq. 4) on the bits that the lane and its neighbours sent,
- preamplifier: that less eq. 2 on the lane's own preamplifier output, the error of the front run's superposed single-bit responses,
- integrator: eq. 2 on the lane's preamplifier output less the slicer's own held value.

.. list-table:: Model eye height against the lane's held signal (hand lane runs ``python3 benches/lane.py --corner X`` on the committed tables of 744eba9, extracted slicer, 128 bits, 0 errors; model from the tables of 5b90990, built by the model bench on the same circuits as the lanes, before the coarse offset pins)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lane's deskew code
     - 69
     - 78
     - 50
   * - lane's held signal (mV)
     - 218.5
     - 118.0
     - 350.3
   * - model at that code (mV)
     - 209.1
     - 122.4
     - 313.6
   * - model against lane (%)
     - -4.3
     - +3.8
     - -10.5
   * - phase part (mV); lane's aperture phase against the code's (ps)
     - -7.3; 252 against 234
     - +2.4; 268 against 248
     - -12.0; 245 against 231
   * - data part (mV)
     - -0.2
     - -0.1
     - 0.0
   * - preamplifier part (mV)
     - -2.7
     - -1.0
     - -21.8
   * - integrator part (mV); mean held error over all apertures (%)
     - +0.7; +0.18 (A), +0.55 (B)
     - +3.1; +0.78 (A), +1.25 (B)
     - -2.9; -0.27 (A), -0.16 (B)

With the memoryless rate the model read 175.7, 105.4 and 276.4 mV at these codes (tt, ss, ff), 19.6, 10.7 and 21.1 % under the lane; the integrator with state raised it by 33, 17 and 37 mV. It now reads the slicer's held values within 1.3 % on average on every aperture of the three lanes, and the model lies within 10.5 % of the lane at every corner. What is left differs by corner. The data part is nil: over 128 bits the lane's own data reach the model's worst case within 0.2 mV. At ff the preamplifier part is the largest (-21.8 mV): the front run's isolated responses, superposed, under-read what the preamplifier gives for the lane's pattern. Two causes are likely and were not separated: the preamplifier runs near its clip at ff (448 mV peaks), where superposition does not hold, and the front run's preamplifier is loaded by a slicer on bench phases rather than on rx_timing. The phase part is the clock-path run's mapping of code to phase (code0_phase_ps with the interpolated line delays) against the lane's own clock path: the lane's apertures sit 18, 20 and 14 ps later than the model puts them (tt, ss, ff), which costs 7.3 mV at tt and 12.0 mV at ff. Neither was changed here; both are causes the model can remove without a factor tuned to the lane.

Tables
------

The keys that the logic bench reads are fixed by the model table format (generated_by, corner, ui_ps, noise_mv, jitter_ps, phase_ps, cursor_first, cursors_mv, neighbour_mv, clock_neighbour_mv, offset_mv, trim_mv, code_delay_ps, code0_phase_ps, path_delay_ps). Note that trim_mv falls with the code, because a positive code raises the StrongARM's threshold. The model adds:

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - neighbour_each_mv
     - the cursors of neighbours a1 and a2 separately (neighbour_mv is their mean)
   * - ab_skew_ps
     - integrator B's aperture start less A's, less one UI
   * - aperture_ps
     - int high time of the lane at code 64 (T_a)
   * - receiver_origin_ps
     - start of the receiver's UI from the transmit UI start
   * - clock_driver_delay_ps
     - ck90 edge to the clock coil current's falling zero crossing
   * - line_delay_ps
     - deskew line delay, tap to output, at codes 0, 64 and 127
   * - strongarm_offset_mv, strongarm_hysteresis_mv
     - the StrongARM's part of offset_mv, and its threshold after a 1 less after a 0
   * - held_offset_mv
     - held value with no input, A and B (the preamplifier's and integrator's part of offset_mv)
   * - integrator_level_mv, integrator_held_mv, integrator_rate_mv_per_ps
     - r(v, V) of eq. 2 on its grid of preamplifier output v and held value V
   * - integrator_weight
     - w of eq. 2 at every ps from the aperture start to the StrongARM clock, under rx_timing
   * - bench_aperture_weight
     - w_bench of eq. 3, the front run's bench apertures
   * - cursor_fit_error_mv, victim_asymmetry
     - the largest departure of V from the cursor plane in the open eye, and the difference of the isolated 1 and 0 against their mean
   * - integrator_check_mv, integrator_check_pct
     - eq. 12 in mV and in % of the slicer's held value, signed

The model bench prints how far its fresh tables lie from the committed ones: centre_error_codes, the eye centre code's difference, and table_error_pct, the largest relative difference of the trim step, offset and drift (path_delay_ps slow less fast). An offset near zero has no meaningful relative error, so its difference is taken against the larger of the committed offset and one trim step.
