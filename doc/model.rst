Statistical eye model
=====================

The model predicts the lane's error rate against the aperture phase from short block runs at one corner. The block runs are the model bench, ``python3 benches/model.py --corner X``, which simulates the blocks, builds the model table tables/model_X.json and prints the figures below. The model itself (integrator, cursors, table reader and figures) is sikir/model.py, and the eye is computed in sikir/eye.py. The logic bench trains its sixteen lanes on the same tables, and the lane bench compares the model's eye height with the transistor lane's.

We describe the held value of one integrator by a small set of cursors at each aperture phase, build the distribution of the held value from the cursors of the victim and of its two neighbours, add noise and jitter, and read the margin off the BER curve. All voltages are the held differential at the StrongARM input (mV), all times in ps, and the UI is 625 ps.

Phase origin
------------

The phase of an aperture is the time from the start of the UI of the bit it decides, at the receiver, to the rise of int (the aperture start). A bit's transmit current flows in the second half of its UI at the coils, so the receiver's UI of bit n starts half a UI before bit n's coil current first reaches half its peak. The model measures that instant on the driver's own pulse and writes it, from the start of the transmit UI (the ck0 or ck90 edge), as receiver_origin_ps. Every phase in a table, including code0_phase_ps, is on this origin.

Equations
---------

The preamplifier output of a bit sequence is the sum of the single-bit responses h (victim) and g1, g2 (neighbours), plus the clock coil's periodic voltage u on a lane beside the clock coil. The integrator turns its input v into a held change at the rate r(v) (V per ps), which is linear for small inputs (gm/C) and saturates when its tail current is fully steered. The held value of bit n at phase phi, with an aperture of length T_a, is

(1) V(n, phi) = integral from t_n + phi to t_n + phi + T_a of r(v(t)) dt, with v(t) = sum_j s(n-j) h(t - t_n + j UI) + sum over neighbours + u(t)

where s = +1 for a 1 and -1 for a 0. Because r compresses, V is slightly nonlinear in the bits. The cursors are the least-squares plane through V over every pattern of K = 5 victim bits (and of 5 neighbour bits with them):

(2) c_j(phi) = 2^-K sum over patterns of s(n-j) V(n, phi), so that V(n, phi) is approximately sum_j c_j(phi) s(n-j) + sum_j a_j(phi) s'(n-j) + b(phi)

with a_j the cursors of one neighbour's bits (s' its data) and b the clock coil's offset. The largest difference between V and the plane, over the patterns of the open eye, is printed as cursor_fit_error_mv. With every bit equally likely to be a 1 or a 0, the interference X (every cursor except the main one, c_0, and every neighbour cursor) has the distribution

(3) p_X = convolution over k of (delta(x - c_k) + delta(x + c_k)) / 2

on a grid of 0.05 mV, and the held value has

(4) p_V(x) = (p_X(x - c_0) + p_X(x + c_0)) / 2.

A decision is 1 when V + theta + noise > 0, where theta is the slicer's offset plus its trim (zero for a trimmed slicer). With Gaussian noise of sigma_n rms,

(5) BER(phi, theta) = 1/2 sum_x p_X(x) [ Phi(-(c_0 + x + theta) / sigma_n) + Phi((x + theta - c_0) / sigma_n) ]

and with Gaussian random jitter of sigma_j rms on the aperture, averaged over phase (the BER is periodic in one UI),

(6) BER_j(phi) = sum over tau of w(tau) BER(phi - tau), w Gaussian of sigma_j, sampled every 1 ps to 8 sigma_j.

The timing margin is the width of the widest run of phases where both integrators are under the target rate (integrator B's aperture sits ab_skew_ps more than a UI after A's):

(7) margin = length of {phi : BER_j(phi) < 1e-12 and BER_j(phi + ab_skew) < 1e-12} / UI, taken over the widest contiguous run.

The eye height is the smallest correctly signed held value with the worst data on every cursor, the definition of the lane's signal_mv:

(8) H(phi) = c_0(phi) - sum over k of abs(c_k(phi)) - sum over both neighbours and k of abs(a_k(phi)).

A lane with drawn skew s and clock-path drift d at deskew code c has the aperture phase

(9) phi(c) = code0_phase_ps + code_delay_ps[c] + s + d = m UI + f, 0 <= f < UI,

and decides bit n + m with the cursors at phase f. The eye centre is the middle of the widest run of codes whose f passes (7), and of two runs within two codes of the same width the one with more codes left on both sides.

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
   * - r(v), T_a of the level run, held offset and common mode
     - front: preamplifier input levels of 0, 0, +-30, +-60, +-100, +-150 and +-250 mV, one an aperture of A and B in turn, held value read as clk rises
     - rx_bias, rx_preamp, rx_slicer
   * - aperture length T_a, ab_skew_ps, code_delay_ps, code0_phase_ps, path_delay_ps nominal
     - clock: the real clk_driver, coils, clk_rx_amp and spine with lanes at codes 0, 64 and 127 and fifteen other lane inputs; the lane at code 64 carries rx_div2, rx_timing and the slicer pair; the clock stops after a falling reversal and every delay is taken between last edges
     - clk_driver, coils, clk_rx_amp, clk_spine, deskew_line, rx_div2, rx_timing, rx_slicer
   * - path_delay_ps fast and slow
     - clock_fast and clock_slow: the same path, code 64 only, at 1.26 V and -40 C and at 1.14 V and 105 C on the corner's transistors (the corner's own run where they coincide)
     - as above
   * - offset_mv, trim_mv
     - trim: StrongARMs at codes 0, +-1, +-2, +-4, +-8, +-15, +-16 and +-31 with the held common mode of the level run, thresholds by eight bisections, code 0 after a 0 and after a 1
     - strongarm

The integrators on the front run's preamplifiers are clocked by bench phases whose apertures start 240 ps into each victim bit's receiver UI, near the eye centre, so that they load and kick the preamplifier when they do in a trained lane. The victim copy's own held values are compared with eq. 1 on its preamplifier output, and the largest difference is the table's integrator_check_mv.

The model refuses a transmit pulse whose lobe of the opposite sign exceeds 15 % of its peak, since a transmitter that does not send its pattern spreads the fitted bit over several UIs. Where a clock-path run finds no operating point (at ss, 1.26 V and -40 C), it starts the path from rest and the five clock periods before the stop run it in.

The delay of codes between 0, 64 and 127 is interpolated. On the typical line five codes (0, 32, 64, 96, 127) lay within 2 ps of the line through three. Trim codes between the measured ones are interpolated too, so the table carries the carry from 15 to 16 but not the smaller steps of the banks.

Assumptions
-----------

The noise is 2 mV rms and Gaussian at the sampler input, and the random jitter 4 ps rms and Gaussian on the aperture. ngspice's devices are silent in a transient, so neither comes from a simulation. Every rate from the model is an estimate under these two assumptions, and a margin "at 1e-12" means the estimated rate. Bits are independent and equally likely. The preamplifier output of a pattern is the sum of the single-bit responses, which holds while the preamplifier stays below its clip (0.47 V). The clock coil offset applies only to the two lanes beside the clock coil, and the reference lane has none. Both slicers share one offset on the schematic, which has no mismatch.

Figures
-------

.. list-table:: Model figures (python3 benches/model.py --corner X --write-tables, schematic blocks)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - timing margin at an estimated 1e-12 (UI)
     - 0.422
     - 0.411
     - 0.437
   * - eye height at the eye centre (mV)
     - 220
     - 135
     - 338
   * - eye centre code of the reference lane
     - 71
     - 80
     - 51
   * - main cursor at the eye centre (mV)
     - 261
     - 160
     - 399
   * - crosstalk of both neighbours at the centre (%)
     - 6.1
     - 8.0
     - 5.1
   * - margin of a lane beside the clock coil (UI)
     - 0.403
     - 0.398
     - 0.408
   * - clock path drift, 1.26 V -40 C to 1.14 V 105 C, code 64 (ps)
     - 918
     - 1334
     - 672
   * - CPU of the block runs without the transmit pulse (s)
     - 281
     - 234
     - 234

Every margin is an estimate under 2 mV rms noise and 4 ps rms jitter. The CPU seconds were taken on a shared machine. The bathtub plots are doc/plots/bathtub_tt.png, bathtub_ss.png and bathtub_ff.png.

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
   * - integrator_level_mv, integrator_rate_per_ns
     - r(v) / v against v, the integrator's gm/C and its compression
   * - cursor_fit_error_mv, victim_asymmetry
     - the largest departure of V from the cursor plane in the open eye, and the difference of the isolated 1 and 0 against their mean
   * - integrator_check_mv
     - the largest difference between eq. 1 and the victim copy's own held values in the front run

The model bench prints how far its fresh tables lie from the committed ones: centre_error_codes, the eye centre code's difference, and table_error_pct, the largest relative difference of the trim step, offset and drift (path_delay_ps slow less fast). An offset near zero has no meaningful relative error, so its difference is taken against the larger of the committed offset and one trim step.
