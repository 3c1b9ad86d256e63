#!/usr/bin/env python3
"""Clock path bench: forwarded clock from the clock driver to the integrator phases.

The project's clk_driver, fed with ck0 and ck90 through 100 ohm with 35 ps edges,
drives the clock coil pair with clamps at all four ports. clk_rx_amp rebuilds the
clock, clk_spine carries it to the far end with fifteen other lanes' inputs on
it, and one lane delays it in deskew_line at a fixed code, divides it in rx_div2
and decodes the phases in rx_timing, which drives the lane's rx_slicer (its
preamplifier quiet) and the slicer's rx_retime.
"""

import argparse
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import measure, spice, stimulus, waves  # noqa: E402
from sikir.bench import BenchError, Context, code_bits, edges, rail, say  # noqa: E402

UI = 625e-12
CODE = 64
OTHER_LANES = 15
START_NS = 1.0
STOP_NS = 14.0
WARM_NS = 8.5
# receiver delay from a reversal to its ck edge, bounds for the sign check
AMP_DELAY_PS = (80.0, 450.0)
# ck falls traced to int_a: after the clock has started, early enough to reach int_a
TRACE_FROM_NS = 2.5
TRACE_SPAN_NS = 6.5
SOURCE_OHM = 100.0
EDGE_PS = 35.0

# deskew_line nodes traced every four stages, all of the input's polarity
LINE_TAPS = [f"n{stage}" for stage in range(4, 65, 4)]

VECTORS = (["i_coil", "v_rx", "ck", "spine"] + [f"tap_{tap}" for tap in LINE_TAPS]
           + ["dck", "i", "q", "int_a", "int_b", "clk_a", "clk_b", "pre_a", "pre_b"]
           + ["i_txck", "i_amp", "i_spine", "i_line", "i_div", "i_tim"])

SUPPLIES = {"i_txck": "clk_driver", "i_amp": "clk_rx_amp", "i_spine": "clk_spine",
            "i_line": "deskew_line", "i_div": "rx_div2", "i_tim": "rx_timing"}


def clock_sources(start_ns):
    """ck0 and ck90 at 800 MHz, ck90 half a UI behind, through the bench source impedance."""
    text = ""
    for name, lag_ns in (("ck0", 0.0), ("ck90", UI * 1e9 / 2)):
        unit = stimulus.clock_pulse(2 * UI * 1e9, start_ns + lag_ns, EDGE_PS / 1e3, False)
        text += stimulus.driven_source(name, unit, SOURCE_OHM, "vdd_stim")
    return text


def body(code, stop_ns):
    deskew = " ".join(rail(bit, "vdd_line") for bit in code_bits(code, 7))
    taps = " ".join(f"v(xdsk.{tap})" for tap in LINE_TAPS)
    return f"""
* supplies, one a block so that each one's power can be read
vtxck vdd_txck 0 {{vdd}}
vstim vdd_stim 0 {{vdd}}
vamp vdd_amp 0 {{vdd}}
vspine vdd_spine 0 {{vdd}}
vother vdd_other 0 {{vdd}}
vline vdd_line 0 {{vdd}}
vdiv vdd_div 0 {{vdd}}
vtim vdd_tim 0 {{vdd}}
vrx vdd_rx 0 {{vdd}}

{clock_sources(START_NS)}
* transmit die: clock driver, clamps, probe at the coil port
xckd ck0 ck90 ctxp ctxn vdd_txck 0 clk_driver
xcpc ctxp vdd_txck 0 coil_clamp
xcnc ctxn vdd_txck 0 coil_clamp
vprobe ctxp coilp 0
xchc coilp ctxn crxp crxn ca1p ca1n ca2p ca2n coils
rca1 ca1p ca1n 500
rca2 ca2p ca2n 500

* receive die: clock receiver and spine
xcprc crxp vdd_amp 0 coil_clamp
xcnrc crxn vdd_amp 0 coil_clamp
xbiasc vbnc vcmc vdd_amp 0 rx_bias
xcamp crxp crxn ck ckb vbnc vcmc vdd_amp 0 clk_rx_amp
xspine ck spine vdd_spine 0 clk_spine
* fifteen other lanes on the spine, as deskew input stages
xolp spine_other spine vdd_other vdd_other sg13_lv_pmos w=0.95u l=0.13u m={OTHER_LANES}
xoln spine_other spine 0 0 sg13_lv_nmos w=0.5u l=0.13u m={OTHER_LANES}
xolw spine_other 0 cparasitic c=60f

* this lane, deskew code {code}
xdsk spine dck {deskew} vdd_line 0 deskew_line
xdiv dck i q vdd_div 0 rx_div2
xtim i q int_a pre_a clk_a int_b pre_b clk_b vdd_tim 0 rx_timing

* the phases' loads: the slicer pair with a quiet preamplifier, and its retimer
xbias vbn vcm vdd_rx 0 rx_bias
xpre quiet quiet ampp ampn vbn vcm 0 0 0 0 0 vdd_rx 0 rx_preamp
xslc ampp ampn int_a pre_a clk_a int_b pre_b clk_b 0 0 0 0 0 0 0 0 0 0 0 0 qa qb vbn vdd_rx 0 rx_slicer
xret qa qb i rxd0 rxd1 vdd_rx 0 rx_retime
xdl0 rxd0 rxd0b vdd_rx 0 load_inverter
xdl1 rxd1 rxd1b vdd_rx 0 load_inverter

* demultiplexer input, kit inverter
.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* gmin and source stepping both fail on the clamp diodes at -40 C without the
* shunts and the coil ports' starting guess
.option reltol=1e-3 method=gear rshunt=1e10
.nodeset v(ctxp)=0.6 v(ctxn)=0.6 v(coilp)=0.6 v(crxp)=0.7 v(crxn)=0.7
.tran 5p {stop_ns:.3f}n
.control
run
wrdata clock.txt i(vprobe) v(crxp,crxn) v(ck) v(spine) {taps} v(dck) v(i) v(q) v(int_a) v(int_b) v(clk_a) v(clk_b) v(pre_a) v(pre_b) i(vtxck) i(vamp) i(vspine) i(vline) i(vdiv) i(vtim)
.endc
"""


# Measurements

def next_edge(times, after, limit):
    """First crossing in times later than after and no later than after + limit."""
    later = times[(times > after) & (times <= after + limit)]
    if later.size == 0:
        raise BenchError(f"no edge within {limit * 1e12:.0f} ps after {after * 1e9:.4f} ns")
    return float(later[0])


def reversals(time, current, spike, sign):
    """Current zero crossings whose receive spike has the given sign (+1 or -1)."""
    found = []
    for rising in (True, False):
        for crossing in edges(time, current, 0.0, rising=rising):
            window = (time > crossing - 100e-12) & (time < crossing + 200e-12)
            if not window.any():
                continue
            peak = spike[window][np.argmax(np.abs(spike[window]))]
            if np.sign(peak) == sign:
                found.append(crossing)
    return np.sort(np.array(found))


def trace(wave, half, start):
    """Times of one falling clock edge from the coil current reversal to int_a's fall.

    The reversal is the latest one with a positive receive spike (rx_p above rx_n)
    before the ck fall, since ck falls on a positive spike. Each later stage takes its first edge of the same
    direction within a period, through the deskew line every four stages. Returns
    None when that ck fall makes q fall (it then ends int_b's window, not int_a's).
    """
    time = wave["time"]
    positive = reversals(time, wave["i_coil"], wave["v_rx"], +1)
    ck_fall = start
    before = positive[(positive < ck_fall) & (positive > ck_fall - UI)]
    if before.size == 0:
        raise BenchError(f"no positive spike within a UI before the ck fall at {ck_fall * 1e9:.4f} ns")
    if not AMP_DELAY_PS[0] < 1e12 * (ck_fall - before[-1]) < AMP_DELAY_PS[1]:
        raise BenchError(f"ck falls {1e12 * (ck_fall - before[-1]):.0f} ps after a positive spike, "
                         f"outside {AMP_DELAY_PS} ps: receiver polarity or timing changed")
    points = {"reversal": float(before[-1]), "ck": ck_fall}
    last = ck_fall
    for name in ["spine"] + [f"tap_{tap}" for tap in LINE_TAPS] + ["dck"]:
        last = next_edge(edges(time, wave[name], half, rising=False), last, UI)
        points[name] = last
    q_rise = edges(time, wave["q"], half, rising=True)
    q_fall = edges(time, wave["q"], half, rising=False)
    first_rise = q_rise[q_rise > last]
    first_fall = q_fall[q_fall > last]
    if first_rise.size == 0 or first_fall.size == 0:
        return None
    if first_fall[0] < first_rise[0]:
        return None
    points["q"] = next_edge(q_rise, last, UI)
    points["int_a"] = next_edge(edges(time, wave["int_a"], half, rising=False), points["q"], UI)
    return points


def spacings(first, second, ui=UI):
    """Each edge of first to the next edge of second, and each of those to the next of first."""
    out = []
    for start in first:
        later = second[second > start]
        if later.size == 0:
            break
        out.append(later[0] - start)
        back = first[first > later[0]]
        if back.size == 0:
            break
        out.append(back[0] - later[0])
    if len(out) < 4:
        raise BenchError(f"only {len(out)} spacings between the two phases")
    return np.array(out)


def latest(edges_before, when):
    """Latest edge before when."""
    earlier = edges_before[edges_before < when]
    if earlier.size == 0:
        raise BenchError(f"no source edge before {when * 1e9:.4f} ns")
    return float(earlier[-1])


def either_state(a_edges, b_edges, a_source, b_source, clock_edges, ui=UI):
    """A-to-B and B-to-A spacings as they are and as they would be had the divider
    started in its other state.

    a_source and b_source are the divider edges behind the A and B edges (the latest
    one before each), clock_edges the line output edges behind those. The divider and
    timing blocks add their own offset to the clock interval between the two sources;
    in the other state the same offset rides on the next clock interval. A-to-B and
    B-to-A make up one divider period, two clock periods.
    """
    here, other = [], []
    for early in a_edges:
        later = b_edges[b_edges > early]
        if later.size == 0:
            break
        late = float(later[0])
        c_early = latest(clock_edges, latest(a_source, early))
        c_late = latest(clock_edges, latest(b_source, late))
        following = clock_edges[clock_edges > c_late]
        if following.size == 0:
            break
        offset = (late - early) - (c_late - c_early)
        here.append(late - early)
        other.append(following[0] - c_late + offset)
    if len(here) < 2:
        raise BenchError("fewer than two A-to-B spacings traced to the clock")
    here, other = np.array(here), np.array(other)
    return np.concatenate([here, 2 * ui - here]), np.concatenate([other, 2 * ui - other])


def high_times(time, signal, half):
    """Each high interval (rising to the next falling crossing) and each low one."""
    rise = edges(time, signal, half, rising=True)
    fall = edges(time, signal, half, rising=False)
    high = [fall[fall > start][0] - start for start in rise if (fall > start).any()]
    low = [rise[rise > start][0] - start for start in fall if (rise > start).any()]
    if len(high) < 2 or len(low) < 2:
        raise BenchError("the signal toggles fewer than twice")
    return np.array(high), np.array(low)


def analyse(wave, vdd, warm):
    """Figures of the clock path from a waveform dict (SI units in, ps and mW out)."""
    missing = [name for name in ["time"] + VECTORS if name not in wave]
    if missing:
        raise BenchError(f"waveform lacks {', '.join(missing)}")
    time = wave["time"]
    if time[-1] - warm < 4 * UI:
        raise BenchError(f"only {(time[-1] - warm) * 1e9:.2f} ns after warm-up, need 2.5 ns")
    half = vdd / 2
    window = time >= warm
    cut = {name: values[window] for name, values in wave.items()}

    # phases
    t = cut["time"]
    i_high, i_low = high_times(t, cut["i"], half)
    q_high, q_low = high_times(t, cut["q"], half)
    ck_high, ck_low = high_times(t, cut["ck"], half)
    end = spacings(edges(t, cut["int_a"], half, rising=False), edges(t, cut["int_b"], half, rising=False))
    begin = spacings(edges(t, cut["int_a"], half, rising=True), edges(t, cut["int_b"], half, rising=True))
    # apertures end on q (from falling dck) and start on i (from rising dck)
    # (sources from the whole run, so that the first edges after warm-up have theirs)
    full = wave["time"]
    dck_up, dck_down = (edges(full, wave["dck"], half, rising=r) for r in (True, False))
    end_here, end_other = either_state(
        edges(t, cut["int_a"], half, rising=False), edges(t, cut["int_b"], half, rising=False),
        edges(full, wave["q"], half, rising=True), edges(full, wave["q"], half, rising=False), dck_down)
    begin_here, begin_other = either_state(
        edges(t, cut["int_a"], half, rising=True), edges(t, cut["int_b"], half, rising=True),
        edges(full, wave["i"], half, rising=True), edges(full, wave["i"], half, rising=False), dck_up)
    strobe = spacings(edges(t, cut["clk_a"], half, rising=True), edges(t, cut["clk_b"], half, rising=True))
    # precharge end ahead of the integration start (negative: it ends after)
    leads = []
    for pre, integrate in (("pre_a", "int_a"), ("pre_b", "int_b")):
        ended = edges(t, cut[pre], half, rising=True)
        for start in edges(t, cut[integrate], half, rising=True):
            near = ended[np.abs(ended - start) < UI / 4]
            if near.size:
                leads.append(start - near[0])
    if not leads:
        raise BenchError("no precharge ends within a quarter UI of an integration start")

    # path delay, from every ck fall in the window that ends int_a's window
    traced = []
    for ck_fall in edges(time, wave["ck"], half, rising=False):
        if ck_fall < TRACE_FROM_NS * 1e-9 or ck_fall > time[-1] - TRACE_SPAN_NS * 1e-9:
            continue
        points = trace(wave, half, ck_fall)
        if points is not None and points["int_a"] < time[-1]:
            traced.append(points)
    if len(traced) < 2:
        raise BenchError(f"only {len(traced)} clock edges traced to int_a")
    delay = np.array([p["int_a"] - p["reversal"] for p in traced])
    if np.ptp(delay) > 10e-12:
        raise BenchError(f"path delay varies by {np.ptp(delay) * 1e12:.1f} ps between edges")
    part = {key: np.mean([p[b] - p[a] for p in traced]) for key, a, b in (
        ("amp", "reversal", "ck"), ("spine", "ck", "spine"), ("line", "spine", "dck"),
        ("divider_timing", "dck", "int_a"))}

    # the driver's own share: consecutive reversals of one sign come alternately
    # from a rising and a falling edge of ck0 (or of ck90)
    alternation = []
    for sign in (+1, -1):
        same = reversals(t, cut["i_coil"], cut["v_rx"], sign)
        if same.size < 3:
            raise BenchError("fewer than three clock current reversals of one sign after warm-up")
        alternation.append(np.ptp(np.diff(same)) / 2)
    dck_rise = edges(t, cut["dck"], half, rising=True)
    if dck_rise.size < 3:
        raise BenchError("the deskew line output toggles fewer than three times after warm-up")

    figures = {
        "driver_alternation_ps": 1e12 * max(alternation),
        "dck_alternation_ps": 1e12 * np.ptp(np.diff(dck_rise)) / 2,
        "i_high_ps": 1e12 * i_high.mean(),
        "i_low_ps": 1e12 * i_low.mean(),
        "q_high_ps": 1e12 * q_high.mean(),
        "duty_error_ps": 1e12 * max(np.abs(np.concatenate([i_high, i_low, q_high, q_low]) - UI)),
        "strobe_spacing_ps": 1e12 * end[0::2].mean(),
        "strobe_error_ps": 1e12 * max(np.abs(np.concatenate([end_here, end_other, begin_here, begin_other]) - UI)),
        "strobe_error_this_state_ps": 1e12 * max(np.abs(np.concatenate([end, begin]) - UI)),
        "aperture_end_offset_ps": 1e12 * (np.mean(end_here[:end_here.size // 2] + end_other[:end_other.size // 2]) / 2 - UI),
        "aperture_start_offset_ps": 1e12 * (np.mean(begin_here[:begin_here.size // 2] + begin_other[:begin_other.size // 2]) / 2 - UI),
        "clk_spacing_error_ps": 1e12 * max(np.abs(strobe - UI)),
        "ck_high_ps": 1e12 * ck_high.mean(),
        "pre_lead_ps": 1e12 * min(leads),
        "path_delay_ps": 1e12 * delay.mean(),
        "amp_delay_ps": 1e12 * part["amp"],
        "spine_delay_ps": 1e12 * part["spine"],
        "line_delay_ps": 1e12 * part["line"],
        "divider_timing_delay_ps": 1e12 * part["divider_timing"],
    }
    for vector, block in SUPPLIES.items():
        figures[f"{block}_mw"] = 1e3 * -vdd * float(np.mean(cut[vector]))
    return figures


# Corner header with a changed supply or temperature, for hand runs

def retarget(header, vdd=None, temp=None):
    if vdd is not None:
        header, count = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}", header, flags=re.M)
        if count != 1:
            raise BenchError("the corner header has no single '.param vdd=' line to change")
    if temp is not None:
        header, count = re.subn(r"^\.temp \S+", f".temp {temp}", header, flags=re.M)
        if count != 1:
            raise BenchError("the corner header has no single '.temp' line to change")
    return header


def main(argv):
    parser = argparse.ArgumentParser(description="Receive clock path from the clock driver to the slicer phases.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--code", type=int, default=CODE, help="deskew code, 0 to 127")
    parser.add_argument("--vdd", type=float, help="supply instead of the corner's (hand runs)")
    parser.add_argument("--temp", type=float, help="temperature instead of the corner's (hand runs)")
    parser.add_argument("--folder", help="run folder (hand runs)")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the waveform already in the run folder and simulate nothing")
    parser.add_argument("--schematic", action="store_true", help="schematics in place of extracted layouts (hand runs)")
    args = parser.parse_args(argv)
    if not 0 <= args.code <= 127:
        parser.error(f"code {args.code} is outside 0..127")
    if args.vdd is not None and not 0.9 <= args.vdd <= 1.5:
        parser.error(f"supply {args.vdd} V is outside 0.9..1.5 V")
    if args.temp is not None and not -55 <= args.temp <= 150:
        parser.error(f"temperature {args.temp} C is outside -55..150 C")
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        context = Context(args.corner, folder=args.folder, bench="clock", schematic=args.schematic)
        context.header = retarget(context.header, args.vdd, args.temp)
        if args.vdd is not None:
            context.vdd = args.vdd
        say(f"clock path at {context.corner}, {context.vdd} V, code {args.code}")
        deck = context.deck(f"clock path at {context.corner}", body(args.code, STOP_NS),
                            parents=("rx_slicer",))
        if not args.reuse:
            spice.run(deck, context.folder, "clock")
        wave = waves.read_wrdata(context.folder / "clock.txt", VECTORS)
        figures = analyse(wave, context.vdd, WARM_NS * 1e-9)
    except (BenchError, spice.SpiceError, waves.WaveError, ValueError) as error:
        say(f"clock path bench failed: {error}")
        return 1
    figures["code"] = args.code
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    say(f"clock path done, ngspice took {cpu:.1f} CPU s")
    print(measure.format_figures(figures), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
