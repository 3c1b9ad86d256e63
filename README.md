# Sikir

Sikir is an inductive die-to-die PHY slice in IHP SG13G2 at 1.2 V. Sixteen data lanes at 1.6 Gb/s and a
forwarded clock cross from a switch core die to the retimer die stacked on it through pairs of on-chip
coils. Each lane sends bi-phase modulated (BPM) current pulses through a clock-gated H-bridge and receives
them with a preamplifier and two interleaved integrators, each sampled by a trimmed StrongARM. The
forwarded 1.6 GHz pulse clock is rebuilt, deskewed per lane and divided into the 800 MHz I and Q phases
that set the half-UI integration aperture. The logic (sikir_tx on the core die, sikir_rx on the
retimer die) calibrates each lane's coarse offset code in the preamplifier and then each StrongARM's
fine trim, trains each lane's deskew code on a lock-free sweep,
aligns words to a framed word and re-centres the lanes while they carry traffic. The slicer pair
(rx_slicer: both integrators and both StrongARMs with their trim banks) is drawn (`layout/rx_slicer.py`,
built into `build/gds/` by `make layout`), and every bench that holds it simulates its extracted netlist,
Magic's with each group of parallel fingers merged into one device by m (`make extract`); the other
blocks are simulated from their schematics.

```
 core die (transmit)                                  retimer die (receive)

 +----------+ d7..d0  +----------+ d,db +-----------+      +---------+  +-----------+  +-----------+ qa,qb +-----------+
 | sikir_tx |-------->| ser_tree |----->| tx_driver |==)(==| clamps, |->| rx_preamp |->| rx_slicer |------>| rx_retime |
 | PRBS,    | 200 MHz | 8:4 4:2  |      | H-bridge  | coil | rx_bias |  +-----------+  | 2 x int   |       +-----------+
 | 16:8     |-------->| 2:1 hs   |      +-----------+ pair +---------+                 | 2 x SA    |             | rxd0, rxd1
 +----------+ en,code +----------+            ^ ck0, ck90                               +-----------+             v
                           ^                  |                                           ^ int, pre, clk   +-----------+
 transmit clocks ----------+------------------+                                           |                 | rx_demux  |
 (200/400/800 MHz, I, Q)                      |                                     +-----------+   i, q  | 2:8       |
                                      +------------+                 +------------+ | rx_timing |<-----+  +-----------+
                                      | clk_driver |==)(==clamps====>| clk_rx_amp | +-----------+      |        | word
                                      +------------+  clock coil     +------------+                    |        v
                                                                           |        +-------------+  +---------+  +----------+
                                                                     +-----------+  | deskew_line |->| rx_div2 |  | sikir_rx |
                                                                     | clk_spine |->| per lane    |  +---------+  | training |
                                                                     +-----------+  +-------------+               +----------+
                                                                                          ^ deskew code, trims        |
                                                                                          +---------------------------+
```

## Results

Every figure below comes from one `signoff run signoff/sikir.toml` inside `.ci/run` on a clean clone of
commit a28253d, whose deskew line has an unloaded input buffer and whose deskew bench drives the line
from the clock spine. The view column says what was
simulated: the drawn slicer's extracted netlist (Magic, capacitance only, parallel fingers merged by m)
with every other block from its schematic, the schematics alone, the statistical eye model, or the
logic. The bench that printed each figure is in the last column. A cell in **bold** misses its limit.

| figure | tt | ss | ff | limit | view | bench |
|---|---|---|---|---|---|---|
| PRBS7 bit errors in the lane words, both neighbours toggling | 0 | 0 | 0 | 0 | extracted slicer | lane |
| bits compared (whole PRBS7 period) | 128 | 128 | 128 | at least 127 | extracted slicer | lane |
| codes found by the logic on the corner's model (deskew, coarse, trim A, trim B) | 63, 0, 0, 0 | 73, 0, 0, 0 | 43, 0, 0, 0 | | model, logic | lane |
| energy per bit, top code, with 1/16 of the clock path | 10.16 pJ | 8.02 pJ | 12.70 pJ | at most 19 pJ at tt | extracted slicer | lane |
| smallest held signal at the StrongARM input, signed by the bit sent | 210 mV | 116 mV | 334 mV | | extracted slicer | lane |
| model eye height at the same code | 197 mV | 118 mV | 314 mV | | model | lane |
| model against transistor eye height | 6.2% | 2.0% | 6.0% | at most 20% | model, extracted slicer | lane |
| lane transient, CPU s a bit sent | 10.37 | 9.44 | 11.63 | | extracted slicer | lane |
| timing margin at an estimated 1e-12, 2 mV rms noise, 4 ps rms jitter, 8 mV residual offset | | 0.406 UI | | at least 0.30 UI at ss (0.40 stretch) | model | model |
| model integrator against the slicer's held value, isolated bit | -3.8% | -2.4% | -3.8% | within 5% (project row) | model, extracted slicer | model |
| held signal with aggressors, worst of both neighbours and clock coil | | 119 mV | | at least 60 mV at ss | extracted slicer | xtalk |
| loss of that signal from crosstalk | | 8.6% | | at most 15% at ss | extracted slicer | xtalk |
| residual offset after the coarse and fine searches, worst of 20 mismatch samples | 6.88 mV | | | at most 8 mV | extracted slicer | offset |
| searches that reach the end of the range, 20 samples | 0 | | | 0 (project row) | extracted slicer | offset |
| offset before cancellation, standard deviation of 20 samples (A, B) | 23.7, 17.2 mV | | | at most 30 mV (project rows) | extracted slicer | offset |
| offset that the coarse and fine codes cover together, smaller sign | 227.9 mV | **134.96 mV** | 365.8 mV | at least 135 mV (project row) | model, extracted slicer | model |
| largest fine step over the mean fine step | **2.74** | **3.34** | **2.80** | at most 1.5 (project row) | model, extracted slicer | model |
| largest deskew step, the line driven from the clock spine, both edges | 13.75 ps | 21.15 ps | 8.90 ps | at most 25 ps | schematic | deskew |
| deskew range | 1444 ps | 2296 ps | 887 ps | at least 350 ps | schematic | deskew |
| the same step and range at ss, 1.14 V, -40 C | | 20.75 ps, 2304 ps | | 25 ps, 350 ps (project rows) | schematic | deskew |
| peak coil current, top code | | 9.39 mA | | at least 8 mA at ss | schematic | driver |
| coil current with the driver enable low, clocks running | 1.22 uA | 1.03 uA | 1.21 uA | at most 10 uA (project row) | schematic | driver |
| integrator A-to-B aperture spacing from one UI, both divider states | 1.62 ps | 1.36 ps | 1.50 ps | at most 5 ps (project row) | extracted slicer | clock |
| the same at ss, 1.14 V, -40 C and at ff, 1.14 V, 105 C | | 2.25 ps | 2.51 ps | at most 5 ps (project rows) | extracted slicer | clock |
| clock edges lost or added, divider slips, over 30 one-code steps | | 0, 0, 0 | | 0 (project rows) | schematic | deskew_step |
| StrongARM decision to its capture in rx_retime | 859 ps | 839 ps | 871 ps | at least 312 ps (project row) | extracted slicer | retime |
| rx_demux bit errors in 144, word setup and hold at clk200 | 0, 2519, 2387 ps | 0, 2529, 2335 ps | 0, 2508, 2424 ps | 0, 1000 ps (project rows) | schematic | demux |
| model tables rebuilt against the committed ones (centre; trim, coarse, offset, drift) | 0 codes, 0% | 0 codes, 0% | 0 codes, 0% | 1 code, 5% (project rows) | model | model |
| logic bench failed checks (16 lanes on the tables of every corner, 26 cases) | 0 | | | 0 | logic | logic |
| logic bench CPU time, Verilator build included | 378.2 s | | | about 300 s | logic | logic |
| margin scan of lane 4 (drawn skew and offset), offsets -16 to +16 by 8: centre code of the offset-0 row, offset of the widest row | 57, 0 | 56, 0 | 74, 0 | | model, logic | logic |
| sikir_rx cells on the kit's slow library (5,522 flops, 575,743 um2) | **33,743** | | | at most 20,000 (project row) | logic | synth |
| sikir_tx cells on the same library (1,088 flops, 69,180 um2) | 2,568 | | | at most 3,000 (project row) | logic | synth |
| latches in either top | 0 | | | 0 (project row) | logic | synth |
| outputs unknown after reset in Icarus | 0 | | | 0 | logic | logic_reset |
| coil pair transimpedance at 800 MHz | 10.69 ohm | | | (datasheet) | schematic | channel |

The drawn slicer's rows come from `signoff run signoff/rx_slicer.toml` in the same CI run (SIGNOFF OPEN,
its cold row on the pending list): clk rising to q for 10 mV held against the previous decision takes
190.5, 266.6 and 146.0 ps at tt, ss and ff (at most 280 ps) and **295.5 ps** at ss, 1.14 V and -40 C
(project row, at most 280 ps), and the merged netlist decides within 0.0014 ps and holds within 0.004% of
Magic's own at ss (0.000006 ps and 0.00003% at ff; project rows, 1 ps and 1%). The four bold rows are
on the pending list with their causes and attempts.

The offset is cancelled in two steps. A coarse DAC in rx_preamp (five bits, sign and magnitude) steers a
fixed current between the preamplifier's loads and takes the offset that both slicers of a lane share,
and each StrongARM's drain trim (six bits) takes what is left on its side. The logic and the offset bench
search the coarse code first on the ones of both slicers together, then each fine code, and where the
middle of a search falls between two codes they keep the one whose ones count is nearer half. A larger
integrator pair with a trim that kicks charge into the held node was built and drawn twice; it was linear
on the schematic but not monotonic when drawn, and was not kept (doc/design_notes.rst, Offset
cancellation).

The lane bench reads the corner's committed model tables (the model bench at the same corner rebuilds
them from block runs and fails when they have moved), lets the logic train a reference lane with no
drawn skew or offset on them in Verilator, and runs the whole transistor lane
on those codes: serialiser tree, driver, clamps, coils, preamplifier, slicer pair, retimer and rx_demux,
with the clock from clk_driver through its own coil pair, clk_rx_amp, the spine, the deskew line, the
divider and the timing block. The lane, crosstalk and clock-path figures are for ck0 and ck90 of exact
duty and quadrature (ideal sources through 100 ohm with 35 ps edges). At the slow corner a duty or
quadrature error of ck0 and ck90 narrows the integrators' apertures and the held signal, more at high
deskew codes, and can stop the clock at the top codes: with ck90 25 ps late the clock died inside the
deskew line at code 127, and with ck90 15 ps late the line's output was high for 224 ps instead of
305 ps at code 127 (the clock path from clk_driver to the line at fixed codes, schematic, by hand).
Both neighbouring coils carry the driver's own fitted bit response with PRBS15 data unrelated to the
victim's, and the bits are compared at the 200 MHz word against those sent,
at the shift that the lane's latency gives and one bit either side. A run of 128 bits proves no low
error rate, and ngspice's devices are silent in transient; the model's rate is an estimate with 2 mV rms
of noise and 4 ps rms of jitter. The held signal is signed by the bit sent, so a wrong decision would
show as a negative height. The model's eye height is the worst case over all data and is lower than any
one run of 128 bits.

### Drawn slicer

`layout/rx_slicer.py` draws rx_slicer in gdstk (`doc/plots/rx_slicer_layout.png`, made from the GDS by
`make layout-plot`): each phase is one column drawn about its own axis, the p side and its mirror
image with every p net exchanged for its n net, the input pairs interdigitated with dummies, the two
nets of a pair on neighbouring Metal2 tracks between vss guards, and the StrongARM's regenerative pair
and output latch in one hand-drawn cell whose latch wiring runs between its nmos and pmos.
`signoff run signoff/rx_slicer.toml` inside `.ci/run` on commit 325c5d6 gave SIGNOFF PASS: KLayout DRC
clean, Magic and netgen LVS matched, the locked decision row met at every corner, and the planted
layout fault (a via left out of the op wire) caught by LVS. Since then the slicer bench drives the
slicer through the real rx_bias and rx_preamp from a 100 ohm differential source, in place of an ideal
bias current and common mode looked up by corner name, and the configuration holds a second project
row at ss, 1.14 V and -40 C (slicer_decision_cold), which misses and stands on the pending list, so
that configuration now ends SIGNOFF OPEN (CI run of 6a6bd1f: DRC, LVS and extraction clean, the locked
row met, the cold row open, the layout fault caught).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| area | 7689 um2 (74.4 x 103.8 um) | | | |
| clk rising to q, 10 mV held against the previous decision, worse side (extracted, real rx_bias and rx_preamp) | 190.5 ps | 266.6 ps | 146.0 ps | at most 280 ps |
| the same at ss, 1.14 V, -40 C | | **295.5 ps** | | at most 280 ps (project row, pending) |

The benches simulate Magic's netlist with each group of parallel fingers written as one device by m
(`make extract`, 254 transistors in 128 devices; the kit scales the fringe capacitance by 1/ng, so a merge
by ng would decide early). Two project rows hold it to Magic's own netlist on the slicer bench's sources
at ss and ff (bench slicer_merge, extracted, CI run of 6a6bd1f):

| figure | ss | ff | limit |
|---|---|---|---|
| largest decision time difference, merged against Magic's | 0.0014 ps | 0.000006 ps | at most 1 ps |
| largest held input difference, in % of Magic's | 0.004 % | 0.00003 % | at most 1 % |
| the slicer bench at ss, CPU s (`signoff sim` by hand on 7e9bc69) | 51.8 (merged) against 82.4 | | |

Wiring capacitance from Magic's extraction (capacitance only) against the estimated wire loads that
the schematics carried before:

| net | estimate | extracted | p side, n side |
|---|---|---|---|
| held node (hold_ap, hold_an) | 12 fF | 24.4 fF | 24.44, 24.37 fF |
| StrongARM latch node (op, on) | 2 fF | 4.5 fF | 4.50, 4.54 fF |
| StrongARM drain (dp, dn), with the trim switches | 1 fF | 20.9 fF | 20.89, 20.91 fF |
| output latch (q, qb) | 3 fF | 3.6 fF | 3.54, 3.59 fF |
| clk_a | none | 10.8 fF | |

The wire on dp and dn took the trim range from +-67 to +-50 mV at tt; the bank is now 1.5 times its
schematic size (+59.8/-58.9 mV at tt, +43.8/-43.7 mV at ss, +66.2/-65.7 mV at ff in the committed model
tables of 6a6bd1f, which measure it behind the real preamplifier).

The clock path from the clock coil's current to the aperture moves with supply and temperature, which
the logic's re-centring windows follow (typical transistors, code 64, clock bench by hand through
`make clock-drift` on the circuits of af010e2, schematic blocks with the drawn slicer's extracted
netlist as the load):

| clock path delay | 1.14 V | 1.20 V | 1.26 V |
|---|---|---|---|
| -40 C | | 3703 ps | 3328 ps |
| 27 C | 4204 ps | 3767 ps | 3419 ps |
| 105 C | 4248 ps | 3855 ps | |

That is 6.5 ps per mV of supply at 27 C and 1.05 ps per degree at 1.2 V, so the clock path's supply
must stay within about 6 mV of its value at training faster than the re-centring rate. From one supply
and temperature extreme to the other the path moves 920 ps on typical, 1339 ps on slow and 673 ps on
fast transistors.

The eyes at the StrongARM inputs (`doc/plots/eye_tt.png`, `eye_ss.png`, `eye_ff.png`) are the lane
bench's own plots from the CI run of 6a6bd1f (the bench writes them into its run folder; they were
copied by hand). The bathtubs (`doc/plots/bathtub_*.png`, model, at 8 mV of residual offset of the worse
sign) and the committed tables are from `benches/model.py --write-tables --plot-doc` on a28253d at each
corner, which the model rows of the table hold to 0 codes and 0%. The training trace
(`doc/plots/training_tt.png`) is from `python3 -m sikir.logic --plot` on the tt tables of 6a6bd1f with
the receive RTL of b45c8e7 (one engine serving the lanes in turn). The
layout picture (`doc/plots/rx_slicer_layout.png`) is from `make layout-plot` on the GDS of d589cf7, whose
drawing is the one simulated, and the channel loss (`doc/plots/channel_loss.png`) from `make channel`.

`.ci/run` took 2837 s of wall time (47 min) and 296.7 CPU minutes on an 8-core machine on a clean clone
of a28253d with an empty HOME (SIGNOFF OPEN on both configurations, 563 tests passed, the four faults of
the lane's configuration and the layout fault caught), measured by the script itself, against the 30
minutes and 150 CPU minutes that CI must keep (see `signoff/pending`, item ci-time). On f207fbc it took
1698 s and 180.1 CPU minutes on another machine of the same kind. This machine ran the same work slower:
the logic bench took 378.2 CPU s against 266.7, the synthesis bench 81.0 against 36.8, and the lanes
9.4 to 11.6 CPU s a bit sent against 6.8 to 7.4. The deskew bench now also simulates the clock path in
front of the line, about a third more CPU at each of its four runs.

## Set-up

The machine needs:

| tool | use |
|---|---|
| Python 3.11 or later with `venv` | benches, model, layout (gdstk) and tests; `make` builds `.venv` from the pinned `requirements.txt` |
| KLayout (its Python module in `$PYTHON_EXE`), Magic and netgen | the drawn slicer's DRC, LVS and extraction (run by `signoff`), its picture |
| ngspice 45 with OSDI | every circuit bench |
| the IHP SG13G2 kit under `PDK_ROOT`, with its compiled models (`libs.tech/ngspice/osdi`) | device models |
| Verilator 5 and Icarus Verilog | the logic bench and the reset test |
| Yosys with its built-in slang frontend | the synthesis bench |
| `signoff` | the project's sign-off tool (installed on the project's machines as `/usr/local/bin/signoff`) |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every
failure is on the list in `signoff/pending`.

Run the main job, the whole transistor lane at typical on the codes that the logic trains on the model,
with its eye plot in `build/lane/tt/` (15 to 25 CPU minutes, with the aperture scan):

    make lane

Pass the tests:

    make check

CI (`.ci/run`) installs the same environment, runs `make check`, draws the slicer (`make layout`),
extracts it and merges its fingers (`make extract`), then `signoff run` on every configuration in `signoff/` (the lane's, `signoff/sikir.toml`, and the drawn
slicer's, `signoff/rx_slicer.toml`), and prints `signoff/pending`.

| target | what it runs |
|---|---|
| `make lane CORNER=ss` | the lane at one corner: logic training on the committed model tables, transistor lane |
| `make model CORNER=ss` | the statistical eye and its bathtub in `build/` |
| `make logic`, `make logic-reset` | the logic bench on the committed model tables, the reset test |
| `make synth` | both logic tops through Yosys on the kit's slow library: cells, area, flops and latches, runs in `build/synth/` |
| `make model-tables` | renews the committed `tables/model_*.json` and bathtubs after a circuit change |
| `make model-split CORNER=ff CODE=50` | the model-to-lane eye height gap by block on the lane run in `build/lane/ff/` |
| `make plots` | renews the committed eye plots and the training trace |
| `make clock-drift` | the clock path at eleven supply and temperature points, into `build/clock_drift/` |
| `make offset` | the twenty mismatch samples of the offset bench by hand |
| `make driver`, `deskew`, `deskew-step`, `clock`, `retime`, `demux`, `xtalk`, `channel` | one block bench |
| `make sim BENCH=xtalk CORNER=ss` | one bench of the configuration through `signoff sim` |
| `make layout`, `make extract` | the drawn slicer into `build/gds/`; Magic's netlist of it and the one with its fingers merged by m (`sikir/fingers.py`) into `build/extracted/` (every bench reads the merged one) |
| `make slicer CORNER=ss` | the drawn slicer's decision bench at one corner |
| `make slicer-merge CORNER=ss` | the slicer bench's decisions on the merged netlist against Magic's at one corner |
| `make layout-plot` | renews the committed layout picture with KLayout's Python |

## Documents

| document | contents |
|---|---|
| `doc/design_notes.rst` | each block, the failures met on the way and their fixes |
| `doc/design_review.rst` | the review findings with the run or test that covers each |
| `doc/model.rst` | the statistical eye's equations, inputs and figures |
| `doc/logic.rst`, `doc/registers.rst` | training, re-centring, ports and the register table |
| `doc/crossed_corners.rst` | block benches at the crossings of the specification's ranges |
| `tables/README.md` | the device tables that the circuits are sized from |
