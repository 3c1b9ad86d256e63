#!/usr/bin/env python3
"""Sikir lane bench: PRBS7 through the whole transistor lane at one corner."""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import eye, logic, measure, model, prbs, spice, stimulus, waves  # noqa: E402
from sikir.bench import UI, BenchError, Context, code_bits, coarse_bits, edges, rail, say, trim_bits  # noqa: E402,F401
from sikir.transmit import (LANE_STEP_PS, START_NS, control_block, driver_pulse, fit_pulse,  # noqa: E402,F401
                            neighbour_pwl, pulse_centre, run_timed, thin)

WORD = 8

# Codes of a hand run without training (run_lane's defaults); the bench takes the logic's.
# Deskew: the tt lane at code 64 held every bit; integrating its preamplifier output over
# apertures shifted by -350 to +350 ps gave the correctly signed eye from -70 to +215 ps,
# so the centre lies 72 ps (six codes of 11.8 ps) later.
# Offset codes: the schematic has no mismatch, so all stay at zero.
DESKEW_CODE = 70
COARSE = 0
TRIM_A = 0
TRIM_B = 0
DRIVE_CODE = 3

# Run length: sixteen lane words, one whole PRBS7 period, after the first pair
COMPARE_BITS = 128
WARM_BITS = 2
SPARE_BITS = 4

# Neighbour data: PRBS15 from two seeds, unrelated to the victim's PRBS7
NEIGHBOUR_SEEDS = (0x1D2B, 0x6A51)

# Receive latency in UI, from the middle of a bit's transmit current to the middle of
# rxd's valid window. The aperture ends in the eye, 0.02 UI after the middle of the
# current at tt. rx_retime takes each bit 937.5 ps (1.5 UI) after its slicer clock and
# hands the pair out on the next fall of its ck, 1 UI later; the pair then holds for
# 2 UI, so the middle lies 3.5 UI after integrator A's aperture (rxd0) and 2.5 UI after
# integrator B's (rxd1), the UI after it. The gates of the hand-out put it 0.31 UI
# later at tt (190 ps), and they span about 300 ps over corner.
RECEIVE_UI = {"rxd0": 3.8, "rxd1": 2.8}

# rx_demux takes a word on the rising edge of clk200 that follows 4.66 to 4.90 ns (tt, ss,
# ff) after its newest pair changes at rxd, so 4.16 ns after that pair's middle; q0 holds
# rxd0 of the oldest pair and q7 rxd1 of the newest. Any error below half a pair period
# (625 ps) leaves the bit index unchanged.
DEMUX_S = 4.16e-9
WORD_ORDER = ("q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7")
# shifts allowed either side of the expected one
SHIFT_SLACK = 1

# Spine load of the other fifteen lanes
OTHER_LANES = 15

# deskew_line's inverter nodes, n1 to n65
LINE_NODES = 65

# Supplies in the energy figure: the clock lane is shared by sixteen data lanes
ENERGY_SHARES = (("i_tx", 1.0), ("i_rx", 1.0), ("i_txck", 1.0 / 16), ("i_rxck", 1.0 / 16))

LANE_VECTORS = ["rxd0", "rxd1", "i", "int_a", "int_b", "clk_a", "clk_b", "a_p", "a_n", "b_p", "b_n",
                "i_tx", "i_txck", "i_rx", "i_rxck", "clk200", *WORD_ORDER, "amp"]
SAVED = ["v(rxd0)", "v(rxd1)", "v(i)", "v(int_a)", "v(int_b)", "v(clk_a)", "v(clk_b)",
         "v(xslc.hold_ap)", "v(xslc.hold_an)", "v(xslc.hold_bp)", "v(xslc.hold_bn)",
         "i(vtx)", "i(vtxck)", "i(vrx)", "i(vrxck)", "v(clk200)", *(f"v({name})" for name in WORD_ORDER),
         "v(ampp)", "v(ampn)"]


class Timing:
    """When bit k is sent and when it should come out of the lane."""

    def __init__(self, pulse_time, pulse):
        # bit k occupies d from first + k UI (serialiser latency from its bench at tt)
        self.first = (START_NS + stimulus.serial_latency_ns()) * 1e-9
        # middle of its coil current, after the driver's own delay, at this corner
        self.transmit = pulse_centre(pulse_time, pulse)

    @property
    def current(self):
        """Middle of bit 0's transmit current."""
        return self.first + self.transmit

    def expected(self, instant, output):
        """Index of the bit that output should carry at a sampling instant."""
        return int(measure.sent_index(instant - RECEIVE_UI[output] * UI, self.current, UI)[0])


# Lane deck

def lane_body(context, pattern, pulse_time, pulse, deskew_code, coarse, trim_a, trim_b, drive_code, stop_ns):
    sources = stimulus.tx_sources(pattern, START_NS, vdd_node="vdd_stim")
    start = (START_NS + stimulus.serial_latency_ns()) * 1e-9
    neighbours = [neighbour_source(name, plus, minus, neighbour_pwl(pulse_time, pulse, bits, start))
                  for (name, plus, minus), bits in zip((("a1", "a1n", "a1p"), ("a2", "a2n", "a2p")),
                                                       neighbour_patterns(len(pattern)))]
    drive = code_bits(drive_code, 2)
    deskew = " ".join(rail(bit, "vdd_rx") for bit in code_bits(deskew_code, 7))
    trims = " ".join(rail(bit, "vdd_rx") for bit in trim_bits(trim_a) + trim_bits(trim_b))
    c4, c3, c2, c1, c0 = (rail(bit, "vdd_rx") for bit in coarse_bits(coarse))
    commands = [f"wrdata lane.txt {' '.join(SAVED[:-2])} v(ampp,ampn)"]
    return f"""
* supplies: data transmit, clock transmit, data receive, clock receive, bench
vtx vdd_tx 0 {{vdd}}
vtxck vdd_txck 0 {{vdd}}
vrx vdd_rx 0 {{vdd}}
vrxck vdd_rxck 0 {{vdd}}
vstim vdd_stim 0 {{vdd}}
vother vdd_other 0 {{vdd}}

* bench clocks and parallel data
{sources}

* transmit die, data
xser d7 d6 d5 d4 d3 d2 d1 d0 ck200 ck200b ck400 ck400b ck800 ck800b d db vdd_tx 0 ser_tree
xdrv d db ck0 ck90 {rail(drive[0], 'vdd_tx')} {rail(drive[1], 'vdd_tx')} vdd_tx txp txn vdd_tx 0 tx_driver
xcpt txp vdd_tx 0 coil_clamp
xcnt txn vdd_tx 0 coil_clamp

* transmit die, clock
xckd ck0 ck90 ctxp ctxn vdd_txck 0 clk_driver
xcpc ctxp vdd_txck 0 coil_clamp
xcnc ctxn vdd_txck 0 coil_clamp

* coils and neighbours, PRBS15 currents
xch txp txn rxp rxn a1p a1n a2p a2n coils
{neighbours[0]}
{neighbours[1]}
xchc ctxp ctxn crxp crxn ca1p ca1n ca2p ca2n coils
rca1 ca1p ca1n 500
rca2 ca2p ca2n 500

* receive die, data
xcpr rxp vdd_rx 0 coil_clamp
xcnr rxn vdd_rx 0 coil_clamp
xbias vbn vcm vdd_rx 0 rx_bias
xpre rxp rxn ampp ampn vbn vcm {c4} {c3} {c2} {c1} {c0} vdd_rx 0 rx_preamp
xslc ampp ampn int_a pre_a clk_a int_b pre_b clk_b {trims} qa qb vbn vdd_rx 0 rx_slicer
xret qa qb i rxd0 rxd1 vdd_rx 0 rx_retime
xdmx rxd0 rxd1 i q7 q6 q5 q4 q3 q2 q1 q0 clk200 vdd_rx 0 rx_demux
* logic flop inputs on the word and its clock
xwl0 q0 q0b vdd_rx 0 load_inverter
xwl1 q1 q1b vdd_rx 0 load_inverter
xwl2 q2 q2b vdd_rx 0 load_inverter
xwl3 q3 q3b vdd_rx 0 load_inverter
xwl4 q4 q4b vdd_rx 0 load_inverter
xwl5 q5 q5b vdd_rx 0 load_inverter
xwl6 q6 q6b vdd_rx 0 load_inverter
xwl7 q7 q7b vdd_rx 0 load_inverter
xwlc clk200 clk200b vdd_rx 0 load_inverter

* receive die, clock
xcprc crxp vdd_rxck 0 coil_clamp
xcnrc crxn vdd_rxck 0 coil_clamp
xbiasc vbnc vcmc vdd_rxck 0 rx_bias
xcamp crxp crxn ck ckb vbnc vcmc vdd_rxck 0 clk_rx_amp
xspine ck spine vdd_rxck 0 clk_spine
* fifteen other lanes on the spine, as deskew input stages
xolp spine_other spine vdd_other vdd_other sg13_lv_pmos w=0.95u l=0.13u m={OTHER_LANES}
xoln spine_other spine 0 0 sg13_lv_nmos w=0.5u l=0.13u m={OTHER_LANES}
xolw spine_other 0 cparasitic c=60f
xdsk spine dck {deskew} vdd_rx 0 deskew_line
xdiv dck i q vdd_rx 0 rx_div2
xtim i q int_a pre_a clk_a int_b pre_b clk_b vdd_rx 0 rx_timing

* logic input, kit inverter
.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* start state, held through the operating point: a high spine, the line's stages
* alternating from it and the divider in the state that high ck gives; the StrongARMs
* reset with their output latches low; rx_retime and rx_demux holding zeros behind them,
* their dividers as i high gives; the serialiser and the driver's data latches at the
* first word. As .nodeset they were lost in gmin stepping, which failed at tt and at ss
* left the divider at its metastable middle.
{start_guess(context.vdd)}
{slicer_guess(context.vdd, context.view("rx_slicer") == "extracted")}
{retime_guess(context.vdd)}
{demux_guess(context.vdd)}
{transmit_guess(context.vdd, pattern)}

.option reltol=1e-3 method=gear
.tran {LANE_STEP_PS:g}p {stop_ns:.3f}n
{control_block(stop_ns, commands, save=SAVED)}
"""


def initial(values, per_line=5):
    """.ic lines from node names and voltages: held through the operating point, free from t = 0."""
    guesses = [f"v({node})={value:g}" for node, value in values.items()]
    return "\n".join(".ic " + " ".join(guesses[k:k + per_line]) for k in range(0, len(guesses), per_line))


def start_guess(vdd, nodes=LINE_NODES):
    """Start state of the receive clock path: a high spine, the deskew line and the divider.

    clk_rx_amp's output latches hold ck high. dck is high, so the divider's latch open on
    high ck passes: y follows w and i is high.
    """
    if nodes % 2 != 1:
        raise BenchError(f"a line of {nodes} stages does not end high from a high spine")
    values = {"xcamp.y1": 0, "xcamp.y2": vdd, "xcamp.z1": vdd, "xcamp.z2": 0, "ck": vdd, "ckb": 0,
              "spine": vdd, "xdsk.in1": 0, "xdsk.in2": vdd}
    values.update({f"xdsk.n{node}": 0 if node % 2 else vdd for node in range(1, nodes + 1)})
    values.update({"dck": vdd, "xdiv.y": vdd, "xdiv.yb": 0, "xdiv.w": vdd, "xdiv.wb": 0, "i": vdd, "q": 0})
    return initial(values)


# rx_demux's dividers with i high: the master latches hold, the slaves pass, clk200 high
DEMUX_DIVIDERS = {"c8": 1, "c8b": 0, "v4m_s": 1, "v4m": 0, "v4s_s": 1, "t4": 0, "c4b": 1, "c4": 0,
                  "v2m_s": 1, "v2m": 0, "v2s_s": 1, "t2": 0, "c2b": 1, "c2": 0}
DEMUX_OUTPUTS = ("clk200", *WORD_ORDER)


def retime_guess(vdd):
    """Start state of rx_retime, holding the StrongARMs' low q, with i high.

    ck follows i, so the first latch of d0 and the second of d1 hold; both chains carry
    zeros from qa and qb low.
    """
    values = {"xret.ck": vdd, "xret.ckb": 0,
              "xret.a1": vdd, "xret.a2": 0, "xret.a3": vdd, "rxd0": 0,
              "xret.bb": vdd, "xret.b1": 0, "xret.b2": vdd, "rxd1": 0}
    return initial(values)


def demux_latches(text):
    """Storage nodes (NAME_s) of rx_demux's data latches, from its schematic."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x") and words[1].endswith("_s") \
                and words[1] not in found:
            found.append(words[1])
    missing = [node for node in DEMUX_DIVIDERS if node.endswith("_s") and node not in found]
    if missing:
        raise BenchError(f"rx_demux has no divider latch {', '.join(missing)}")
    latches = [node for node in found if node not in DEMUX_DIVIDERS]
    if not latches:
        raise BenchError("rx_demux has no data latch")
    return latches


def demux_guess(vdd, text=None):
    """Start state of rx_demux: every data latch holding a zero, the dividers as i high gives."""
    text = (ROOT / "spice" / "rx_demux.sp").read_text() if text is None else text
    values = {f"xdmx.{node}": vdd for node in demux_latches(text)}
    values.update({f"xdmx.{node}": vdd * level for node, level in DEMUX_DIVIDERS.items()})
    values.update({node: vdd if node == "clk200" else 0 for node in DEMUX_OUTPUTS})
    return initial(values)


def tree_muxes(text):
    """ser_tree's muxes in the order of its schematic: name, d0 and d1 inputs, outputs."""
    muxes = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in ("ser_mux2", "ser_mux2_hs"):
            outputs = words[5:-3]
            if len(words) < 9 or len(outputs) != (2 if words[-1] == "ser_mux2_hs" else 1):
                raise BenchError(f"ser_tree: cannot read {line.strip()!r}")
            muxes.append((words[0], words[1], words[2], outputs))
    if not muxes:
        raise BenchError("ser_tree holds no mux")
    return muxes


def transmit_guess(vdd, pattern, text=None):
    """Start state of ser_tree and tx_driver's data latches at the first word.

    Every bench clock that is not a complement starts low (stimulus.clock_pulse), so each
    mux passes its d0 input and its d1 latch is open: each stream carries its d0 input's
    bit and each latch its d1 input's. ck0 and ck90 start low, so tx_driver's window is
    open and its data latches hold; they hold the bit at d as if it came before the window.
    """
    text = (ROOT / "spice" / "ser_tree.sp").read_text() if text is None else text
    first = {name: int(bits[0]) for name, bits in stimulus.to_streams(pattern).items()}
    ports = set(first) | {"d", "db"}
    level = dict(first)
    values = {}
    for name, data, held, outputs in tree_muxes(text):
        for node in (data, held):
            if node not in level:
                raise BenchError(f"ser_tree: {name} reads {node} before it is driven")
        level[outputs[0]] = level[data]
        values.update({f"xser.{name}.held": vdd * level[held], f"xser.{name}.held_n": vdd * (1 - level[held]),
                       f"xser.{name}.mux_n": vdd * (1 - level[data])})
        for output, value in zip(outputs, (level[data], 1 - level[data])):
            values[output if output in ports else f"xser.{output}"] = vdd * value
    if "d" not in level:
        raise BenchError("ser_tree does not drive d")
    bit = level["d"]
    values.update({"xdrv.d_held": vdd * bit, "xdrv.d_store_n": vdd * (1 - bit),
                   "xdrv.db_held": vdd * (1 - bit), "xdrv.db_store_n": vdd * bit})
    return initial(values)


def slicer_guess(vdd, extracted=True):
    """Start state of both StrongARMs: reset nodes high (clk_a and clk_b are low with i high),
    q low and its complement high.

    The extracted slicer is flat (xsa_op); the schematic keeps its hierarchy (xsa.op).
    """
    join = "_" if extracted else "."
    values = {}
    for side in "ab":
        values.update({f"xslc.xs{side}{join}{node}": vdd for node in ("op", "on", "dp", "dn")})
        values.update({f"q{side}": 0, f"xslc.q{side}_b": vdd})
    return initial(values, per_line=4)


def neighbour_patterns(length):
    return [prbs.prbs15(length=length, seed=seed) for seed in NEIGHBOUR_SEEDS]


def neighbour_source(name, plus, minus, pwl):
    """Neighbour coil current from a behavioural PWL, which sets no time-step breakpoints.

    A PWL source stops the time step at each of its corners (about 13 a bit); the same
    corners through a B source cost the lane about 8% fewer Newton iterations.
    """
    values = pwl.split()
    pairs = ",".join(f"{float(at[:-1]) * 1e-9:.6e},{float(value):.5e}"
                     for at, value in zip(values[::2], values[1::2]))
    return f"b{name} {plus} {minus} i=pwl(time,{pairs})"


def lane_pattern(compare_bits=COMPARE_BITS):
    """Victim bits: PRBS7 from the all-ones seed, in whole words.

    One word more than the compared bits, since the demultiplexer's word boundary
    falls anywhere after the warm-up.
    """
    bits = WARM_BITS + WORD + compare_bits + SPARE_BITS
    words = -(-bits // WORD)
    return np.resize(prbs.prbs7(seed=0x7F, length=127), words * WORD)


def last_compared_bit(compare_bits=COMPARE_BITS, warm_bits=WARM_BITS):
    """Latest bit that the comparison reads: the first whole word after the warm-up starts
    anywhere in the WORD bits that follow it, since the demultiplexer has no reset."""
    return warm_bits + WORD - 1 + compare_bits - 1


def stop_time_ns(timing, last_bit):
    """The word that holds last_bit, taken by rx_demux, with half a UI spare."""
    last = timing.current + last_bit * UI + RECEIVE_UI["rxd1"] * UI + DEMUX_S + 0.5 * UI
    return last * 1e9


def run_lane(context, pulse_time, pulse, deskew_code=DESKEW_CODE, coarse=COARSE, trim_a=TRIM_A, trim_b=TRIM_B,
             drive_code=DRIVE_CODE, compare_bits=COMPARE_BITS, name="lane"):
    """Whole transistor lane at its codes; the figures, the waves and the run's CPU seconds."""
    if compare_bits < 127:
        raise BenchError(f"{compare_bits} compared bits is less than one PRBS7 period (127)")
    timing = Timing(pulse_time, pulse)
    pattern = lane_pattern(compare_bits)
    stop_ns = stop_time_ns(timing, last_compared_bit(compare_bits))
    body = lane_body(context, pattern, pulse_time, pulse, deskew_code, coarse, trim_a, trim_b, drive_code, stop_ns)
    statistics = run_timed(context.deck(f"lane at {context.corner}", body), context.folder, name,
                           f"lane at {context.corner}", stop_ns)
    wave = waves.read_wrdata(context.folder / "lane.txt", LANE_VECTORS)
    result = analyse(wave, pattern, timing, context.vdd, compare_bits)
    result.update(cpu_s=statistics["cpu_s"], cpu_s_per_bit=statistics["cpu_s"] / len(pattern),
                  sent_bits=len(pattern), statistics=statistics,
                  codes={"deskew_code": deskew_code, "coarse": coarse, "trim_a": trim_a, "trim_b": trim_b,
                         "drive_code": drive_code})
    return result


# Analysis

def received_stream(wave, timing, vdd, warm_bits=WARM_BITS):
    """rxd0 and rxd1 sampled in the middle of their valid window, in the order sent.

    Returns the bits, the sampling instants and the index of the bit sent that the first
    one should carry, from the lane's latency.
    """
    time = wave["time"]
    half = vdd / 2
    clock = edges(time, wave["i"], half, rising=True)
    if len(clock) < 16:
        raise BenchError(f"only {len(clock)} rising edges of i, the receive clock did not run")
    period = float(np.median(np.diff(clock)))
    changes = np.concatenate([edges(time, wave[name], half, rising=rising)
                              for name in ("rxd0", "rxd1") for rising in (True, False)])
    changes = changes[changes > timing.current + (warm_bits + RECEIVE_UI["rxd1"]) * UI]
    if changes.size >= 4:
        middle, spread = measure.valid_middle(changes, clock, period)
    else:
        # a stuck output: sample a UI after i, and let the comparison count it
        middle, spread = UI, float("nan")
    instants = clock + middle
    instants = instants[instants + UI / 2 < time[-1]]
    # keep the pairs whose rxd0 bit comes after the warm-up
    first = np.array([timing.expected(at, "rxd0") for at in instants])
    instants = instants[first >= warm_bits]
    if len(instants) < 16:
        raise BenchError(f"only {len(instants)} retimed pairs after the warm-up")
    pairs = np.column_stack([measure.sample_bits(time, wave[name] - half, instants) for name in ("rxd0", "rxd1")])
    # distance of the first sample from its nominal instant, in UI
    nominal = (instants[0] - RECEIVE_UI["rxd0"] * UI - timing.current) / UI
    return {"bits": np.ravel(pairs), "instants": instants, "expected": timing.expected(instants[0], "rxd0"),
            "middle": middle, "spread": spread, "period": period, "residual": nominal - np.rint(nominal)}


def received_words(wave, timing, vdd, sent, warm_bits=WARM_BITS):
    """Lane words taken at each rising edge of clk200, as one stream in the order sent.

    Returns the bits, the word instants and the index of the bit sent that the first
    one should carry, from the lane's latency. Only words that lie wholly after the
    warm-up and inside the bits sent are kept.
    """
    time = wave["time"]
    half = vdd / 2
    strobes = edges(time, wave["clk200"], half, rising=True)
    if len(strobes) < 4:
        raise BenchError(f"only {len(strobes)} rising edges of clk200, the demultiplexer clock did not run")
    # q6 holds rxd0 of the newest pair, so the word starts six bits before it
    first = np.array([timing.expected(at - DEMUX_S, "rxd0") for at in strobes]) - 6
    keep = (first >= warm_bits) & (first + WORD <= sent)
    strobes, first = strobes[keep], first[keep]
    if len(strobes) < 2:
        raise BenchError(f"only {len(strobes)} whole lane words after the warm-up")
    if (np.diff(first) != WORD).any():
        raise BenchError(f"lane words are not {WORD} bits apart: {np.diff(first).tolist()}")
    words = np.column_stack([measure.sample_bits(time, wave[name] - half, strobes) for name in WORD_ORDER])
    return {"bits": np.ravel(words), "instants": strobes, "expected": int(first[0])}


def held_signal(wave, timing, pattern, vdd, first, count):
    """Held integrator outputs at each StrongARM clock, with the bit sent that each should hold.

    Each aperture ends in the eye of the bit whose current it integrates, so the bit is the
    one whose current's middle lies nearest the aperture's end.
    """
    time = wave["time"]
    half = vdd / 2
    sides = []
    for side in ("a", "b"):
        strobes = edges(time, wave[f"clk_{side}"], half, rising=True)
        ends = edges(time, wave[f"int_{side}"], half, rising=False)
        if len(strobes) < 4 or len(ends) < 4:
            raise BenchError(f"integrator {side} has no aperture or StrongARM clock")
        index = np.searchsorted(ends, strobes) - 1
        valid = index >= 0
        strobes, ends = strobes[valid], ends[index[valid]]
        bits = measure.sent_index(ends, timing.current, UI)
        keep = (bits >= first) & (bits < first + count) & (strobes < time[-1])
        if keep.sum() < 8:
            raise BenchError(f"integrator {side} held only {int(keep.sum())} compared bits")
        held = wave[f"{side}_p"] - wave[f"{side}_n"]
        sides.append((strobes[keep], held, pattern[bits[keep]]))
    return sides


def signal_height(time, sides):
    """Smallest held differential in mV, signed by the bit sent, over both integrators.

    A wrongly decided bit shows as a negative height.
    """
    heights = [measure.eye_height_mv(time, held, strobes, bits) for strobes, held, bits in sides]
    return measure.worst(heights, key="min")[0]


def analyse(wave, pattern, timing, vdd, compare_bits=COMPARE_BITS):
    """Errors against the bits sent at the lane's latency, held signal, energy."""
    time = wave["time"]
    period = prbs.prbs7(seed=0x7F, length=127)
    if not np.array_equal(pattern[:127], period):
        raise BenchError("lane pattern does not start with the PRBS7 period")

    # retimed pairs, for the sampling phase and the diagnosis
    stream = received_stream(wave, timing, vdd)
    pairs = stream["bits"][:compare_bits]
    pair_window = measure.shift_window(stream["expected"], SHIFT_SLACK, len(period))
    pair_errors = measure.compare_bits(pairs, period, shifts=pair_window)[0]

    # lane words, which carry the figures
    words = received_words(wave, timing, vdd, len(pattern))
    received = words["bits"][:compare_bits]
    if received.size < compare_bits:
        raise BenchError(f"only {received.size} bits received in lane words of the {compare_bits} to compare")
    window = measure.shift_window(words["expected"], SHIFT_SLACK, len(period))
    errors, bits, shift = measure.compare_bits(received, period, shifts=window)

    sides = held_signal(wave, timing, pattern, vdd, stream["expected"], compare_bits)
    height = signal_height(time, sides)

    start = stream["instants"][0]
    stop = start + compare_bits * UI
    if stop > time[-1]:
        raise BenchError("the run ends before the compared bits")
    energy = sum(share * measure.energy_pj_per_bit(time, wave[name], vdd, start, stop, compare_bits)
                 for name, share in ENERGY_SHARES)
    return {"errors": errors, "bits": bits, "energy_pj_per_bit": energy, "signal_mv": height,
            "shift": shift, "expected_shift": words["expected"] % len(period), "window": window,
            "pair_errors": pair_errors, "pair_bits": int(pairs.size),
            "middle_ps": stream["middle"] * 1e12, "spread_ps": stream["spread"] * 1e12,
            "residual_ui": stream["residual"],
            "wave": wave, "sides": sides}


def aperture_scan(result, timing, shifts_ps=range(-350, 351, 25)):
    """Smallest signed preamplifier integral over half-UI apertures moved from the lane's own.

    A shift range with a positive minimum is the eye in aperture phase; its centre sets the deskew code.
    """
    wave = result["wave"]
    time = wave["time"]
    step = 1e-12
    grid = np.arange(time[0], time[-1], step)
    area = np.concatenate([[0.0], np.cumsum(np.interp(grid, time, wave["amp"])) * step])
    width = int(round(UI / 2 / step))
    rows = []
    for shift in shifts_ps:
        smallest = np.inf
        for strobes, _, bits in result["sides"]:
            starts = strobes - UI / 2 + shift * 1e-12
            index = np.round((starts - grid[0]) / step).astype(int)
            inside = (index >= 0) & (index + width < len(area))
            signed = (area[index[inside] + width] - area[index[inside]]) * np.where(bits[inside] > 0, 1, -1)
            smallest = min(smallest, float(signed.min()))
        rows.append((shift, smallest * 1e12))
    return rows


def plot_eye(result, corner, path, slicer="schematic"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    wave = result["wave"]
    time = wave["time"]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for strobes, held, bits in result["sides"]:
        for strobe, bit in zip(strobes, bits):
            window = (time > strobe - 2 * UI) & (time < strobe + 0.5 * UI)
            axis.plot((time[window] - strobe) * 1e12, held[window] * 1e3,
                      color="tab:blue" if bit else "tab:orange", lw=0.4, alpha=0.4)
    axis.axvline(0, color="k", lw=0.8)
    axis.set_xlabel("time from StrongARM clock (ps)")
    axis.set_ylabel("integrator output (mV)")
    axis.set_title(f"StrongARM inputs at {corner}, {slicer} slicer, {result['bits']} bits")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    say(f"eye plot written to {path}")


# Benches

def lane_codes(context):
    """The corner's committed model tables, and the codes the logic trains on them.

    The model bench at the same corner rebuilds the tables from block runs and fails when they
    lie more than a code or 5% from the committed ones, so the lane does not rebuild them. The
    logic trains a reference lane with no drawn skew or offset, which stands for the transistor
    lane as simulated.
    """
    path = model.table_path(context.corner)
    table = model.load_table(path)
    if table.get("corner") != context.corner:
        raise BenchError(f"{path} holds the tables of corner {table.get('corner')!r}, not {context.corner}")
    say(f"lane at {context.corner}: model tables {path.relative_to(ROOT)}")
    trained = logic.train_reference(path, context.folder / "logic")
    codes = {"deskew_code": int(trained["deskew"]), "coarse": int(trained["coarse"]),
             "trim_a": int(trained["trim_a"]), "trim_b": int(trained["trim_b"]), "drive_code": DRIVE_CODE}
    say(f"lane at {context.corner}: reference lane {trained.get('lane', 'without drawn skew or offset')}, "
        f"logic codes deskew {codes['deskew_code']}, coarse {codes['coarse']}, trims {codes['trim_a']} and {codes['trim_b']}, "
        f"drive code {DRIVE_CODE}")
    return table, codes


def eye_error_pct(model_mv, lane_mv):
    """Model eye height against the transistor lane's, in % of the lane's."""
    for name, value in (("model", model_mv), ("lane", lane_mv)):
        if not np.isfinite(value):
            raise BenchError(f"{name} eye height is not finite: {value!r}")
    if lane_mv <= 0:
        raise BenchError(f"the lane's eye height is {lane_mv:.1f} mV, so it has no eye to compare with")
    return 100.0 * abs(model_mv - lane_mv) / lane_mv


def lane_bench(context, args):
    pulse_time, pulse = driver_pulse(context)
    table, codes = lane_codes(context)
    result = run_lane(context, pulse_time, pulse, compare_bits=args.bits, **codes)
    model_mv = model.eye_height_mv(table, codes["deskew_code"], (codes["trim_a"], codes["trim_b"]))
    agreement = eye_error_pct(model_mv, result["signal_mv"])
    say(f"lane at {context.corner}: shift {result['shift']}, expected {result['expected_shift']} "
        f"(window {result['window']}), rxd sampled {result['middle_ps']:.0f} ps after i rises, "
        f"changes within {result['spread_ps']:.0f} ps, {result['residual_ui']:+.2f} UI from the nominal latency")
    say(f"lane at {context.corner}: {result['pair_errors']} errors in {result['pair_bits']} bits at rxd0 and rxd1, "
        f"{result['errors']} in {result['bits']} in the lane words")
    say(f"lane at {context.corner}: {result['sent_bits']} bits sent, {result['cpu_s']:.0f} CPU s in the lane run")
    say(f"lane at {context.corner}: eye height {result['signal_mv']:.1f} mV on transistors, "
        f"{model_mv:.1f} mV on the model at the same code")
    say("signal_mv is the smallest held integrator output signed by the bit sent: a wrong decision is negative")
    print(measure.format_figures({
        "errors": result["errors"],
        "bits": result["bits"],
        "energy_pj_per_bit": result["energy_pj_per_bit"],
        "signal_mv": result["signal_mv"],
        "model_eye_mv": model_mv,
        "eye_error_pct": agreement,
        "cpu_s_per_bit": result["cpu_s_per_bit"],
        "deskew_code": codes["deskew_code"],
        "coarse": codes["coarse"],
        "trim_a": codes["trim_a"],
        "trim_b": codes["trim_b"],
    }), end="", flush=True)
    if args.scan:
        for shift, smallest in aperture_scan(result, Timing(pulse_time, pulse)):
            say(f"aperture shift {shift:5d} ps  smallest signed integral {smallest:7.2f} pV s")
    if args.plot:
        plot_eye(result, context.corner, context.folder / f"eye_{context.corner}.png", context.view("rx_slicer"))
    if args.doc_plot:
        plot_eye(result, context.corner, ROOT / "doc" / "plots" / f"eye_{context.corner}.png", context.view("rx_slicer"))


BENCHES = {"lane": lane_bench}


def main(argv):
    parser = argparse.ArgumentParser(description="PRBS7 through the transistor lane at one corner.")
    parser.add_argument("--bench", choices=sorted(BENCHES), default="lane")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--plot", action="store_true", help="write the eye plot into the run folder")
    parser.add_argument("--doc-plot", action="store_true", help="renew the committed doc/plots/eye_<corner>.png")
    parser.add_argument("--scan", action="store_true", help="aperture scan of the preamplifier output")
    parser.add_argument("--bits", type=int, default=COMPARE_BITS, help="bits to compare, at least 127")
    parser.add_argument("--schematic", action="store_true", help="schematics in place of extracted layouts (hand runs)")
    args = parser.parse_args(argv)
    if args.bits < 127:
        parser.error("at least 127 bits (one PRBS7 period) must be compared")
    try:
        context = Context(args.corner, schematic=args.schematic)
        BENCHES[args.bench](context, args)
    except (BenchError, model.ModelError, eye.EyeError, logic.LogicError, spice.SpiceError,
            waves.WaveError, ValueError) as error:
        say(f"{args.bench} bench failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
