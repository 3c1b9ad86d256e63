#!/usr/bin/env python3
"""Slicer bench: rx_slicer alone, each StrongARM deciding 10 mV held against its previous decision.

A differential source of 100 ohm with 40 ps edges drives rx_preamp, biased by
rx_bias as in the lane, and the preamplifier drives the slicer pair. rx_bias's
vbn also feeds the slicer's tails. rx_timing makes the six phases from I and Q
as in the lane, where they are rx_div2's quadrature 800 MHz outputs: here two
sources through 100 ohm with the divider's output edge at the corner. Both
trims are at code 0, and qa and qb each drive one unit inverter, the input of
rx_retime.

Each StrongARM decides a large input of one sign and then a small one of the
other, for both signs. The source stays still through every measured decision. The
small inputs are scaled from run to run until the differential held at each strobe
is 10 mV. The figure is the worst time from clk rising to q crossing, both at half
the supply, over the four decisions.
"""

import argparse
import os
import pathlib
import sys
import time as clock_time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import measure, spice, stimulus, waves  # noqa: E402
from sikir.bench import UI, BenchError, Context, edges, say  # noqa: E402

PERIOD = 2 * UI

# Held input against which each decision is timed, mV
TARGET_MV = 10.0
TOLERANCE_MV = 0.5
# Runs stop once every held input is this close to the target
AIM_MV = 0.25
RUNS = 4

# Differential source at the preamplifier input, mV: large inputs set the previous
# decision, small ones start here (about 1.6 times more at the preamplifier output)
LARGE_MV = 50.0
FIRST_MV = 3.0
# A previous decision counts as large from this held magnitude
LARGE_HELD_MV = 40.0

# Integration window of each input, A at even windows and B at odd ones, in the
# order of rx_timing: A integrates from I rising, B from I falling, each for half
# a UI, and each decides in the half UI after. A case's input is set one window
# early and held one window late, so it has settled when its integrator starts
# and nothing moves the integrator inputs while its StrongARM decides.
SEQUENCE = ("large-", "a+", "a+", "a+", "large+", "a-", "a-", "a-",
            "large+", "large+", "b-", "b-", "b-", "large-", "b+", "b+", "b+")
# side, sign and window of each measured decision
CASES = {"a+": ("a", 1, 2), "a-": ("a", -1, 6), "b-": ("b", -1, 11), "b+": ("b", 1, 15)}

# I at rx_timing's input, ns: first rise, the edge that opens the first window
START_NS = 0.4
TAIL_NS = 0.4

# I and Q: rx_div2's outputs, unit pulses through 100 ohm, Q half a UI behind I.
# 20-80 % edge of i and q at rx_timing's input in the clock bench, ps
DIVIDER_OHM = 100.0
DIVIDER_EDGE_PS = {"tt": 47.0, "ss": 65.0, "ff": 36.0}
# 20-80 % of a linear edge
LINEAR_20_80 = 0.6

# rx_timing opens a window this long after its edge of I and closes it this long
# after Q's edge half a UI later, ps (125 ps at ff to 250 ps at ss)
WINDOW_DELAY_PS = (100.0, 280.0)

# Input steps start this long after the edge of Q that ends the window before,
# past that window's close, and settle through the preamplifier (about 60 ps at
# ss) before the next window opens
INPUT_DELAY_PS = 300.0
INPUT_EDGE_PS = 40.0
SOURCE_OHM = 100.0
# Largest move of the differential source from a case's window start to the end of its decision
STILL_MV = 0.5

# Largest time step
STEP_PS = 2.0

# blocks that the deck includes when the netlist does not hold them
PARENTS = ("rx_slicer", "rx_timing", "rx_bias", "rx_preamp")

VECTORS = ["int_a", "clk_a", "int_b", "clk_b", "qa", "qb", "held_a", "held_b", "source"]


def window_starts(count=len(SEQUENCE), start_ns=START_NS):
    """Edge of I at rx_timing's input that opens each window, s: rising for A, falling for B."""
    return start_ns * 1e-9 + np.arange(count) * UI


def check_sequence(sequence=SEQUENCE, cases=CASES):
    """A case decides on its side, after a large decision of the other sign on that side, with a still input."""
    names = set(cases) | {"large+", "large-"}
    for index, name in enumerate(sequence):
        if name not in names:
            raise BenchError(f"window {index} holds {name!r}, not a case or a large input")
    for name, (side, sign, index) in cases.items():
        if side not in ("a", "b") or sign not in (1, -1):
            raise BenchError(f"case {name}: side {side!r} and sign {sign!r}")
        if not 2 <= index < len(sequence) - 1:
            raise BenchError(f"case {name}: window {index} has no window before it on its side or after it")
        if index % 2 != (side == "b"):
            raise BenchError(f"case {name}: window {index} belongs to the other integrator")
        if tuple(sequence[index - 1:index + 2]) != (name,) * 3:
            raise BenchError(f"case {name}: windows {index - 1} to {index + 1} must all hold it")
        if sequence[index - 2] != ("large-" if sign > 0 else "large+"):
            raise BenchError(f"case {name}: window {index - 2} must hold a large input of the other sign")


def levels(small_mv, sequence=SEQUENCE, large_mv=LARGE_MV):
    """Differential source of each window, mV; small_mv gives each case's signed value."""
    values = []
    for name in sequence:
        if name in ("large+", "large-"):
            values.append(large_mv if name == "large+" else -large_mv)
        elif name in small_mv:
            values.append(float(small_mv[name]))
        else:
            raise BenchError(f"no input for {name!r}")
    return values


def source_points(values_mv, starts, delay=INPUT_DELAY_PS * 1e-12, edge=INPUT_EDGE_PS * 1e-12):
    """(time, mV) corners of the source: each window's value from delay after the Q edge that ends the one before."""
    if len(values_mv) != len(starts):
        raise BenchError(f"{len(values_mv)} values for {len(starts)} windows")
    points = [(0.0, values_mv[0])]
    for index in range(1, len(values_mv)):
        if values_mv[index] == values_mv[index - 1]:
            continue
        step = starts[index] - UI / 2 + delay
        points += [(step, values_mv[index - 1]), (step + edge, values_mv[index])]
    return points


def pwl(points, scale):
    words = [f"{time * 1e9:.5f}n {value * scale:.6g}m" for time, value in points]
    lines = [" ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def divider_sources(corner, start_ns=START_NS):
    """I and Q through the divider's source impedance, I rising at start_ns, Q half a UI later."""
    if corner not in DIVIDER_EDGE_PS:
        raise BenchError(f"no divider edge for corner {corner!r}")
    edge_ns = DIVIDER_EDGE_PS[corner] / LINEAR_20_80 * 1e-3
    text = ""
    for name, lag_ui in (("i", 0.0), ("q", 0.5)):
        unit = stimulus.clock_pulse(PERIOD * 1e9, start_ns + lag_ui * UI * 1e9, edge_ns, False)
        text += stimulus.driven_source(name, unit, DIVIDER_OHM, "vdd_div")
    return text


def body(corner, small_mv, stop_ns, starts):
    points = source_points(levels(small_mv), starts)
    half = SOURCE_OHM / 2
    return f"""
* supplies: slicer and front end, divider outputs, timing block, next stage
vsup vdd 0 {{vdd}}
vdiv vdd_div 0 {{vdd}}
vtim vdd_tim 0 {{vdd}}
vret vdd_ret 0 {{vdd}}

* divider outputs and the timing block
{divider_sources(corner)}xtim i q int_a pre_a clk_a int_b pre_b clk_b vdd_tim 0 rx_timing

* held input: differential source into the preamplifier, biased by rx_bias,
* coarse offset at code 0
vsig sp sn {pwl(points, 1.0)}
rsp sp rx_p {half:g}
rsn sn rx_n {half:g}
xbias vbn vcm vdd 0 rx_bias
xpre rx_p rx_n inp inn vbn vcm 0 0 0 0 0 vdd 0 rx_preamp

* slicer, trims at code 0
xdut inp inn int_a pre_a clk_a int_b pre_b clk_b 0 0 0 0 0 0 0 0 0 0 0 0 qa qb vbn vdd 0 rx_slicer

* rx_retime's inputs
xla qa qa_load vdd_ret 0 load_inverter
xlb qb qb_load vdd_ret 0 load_inverter

* unit inverter
.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.option method=gear
.option sparse
.tran {STEP_PS:g}p {stop_ns:.4f}n
.control
set num_threads=1
run
wrdata slicer.txt v(int_a) v(clk_a) v(int_b) v(clk_b) v(qa) v(qb) v(xdut.hold_ap,xdut.hold_an) v(xdut.hold_bp,xdut.hold_bn) v(sp,sn)
.endc
"""


def windows(wave, starts, vdd):
    """Open and close of each integration window, s: int_a for even windows, int_b for odd, at half vdd.

    starts are the edges of I that open the windows. Each window must open
    WINDOW_DELAY_PS after its edge of I and close WINDOW_DELAY_PS after Q's edge
    half a UI later, so that the source steps fall between windows.
    """
    half = vdd / 2
    try:
        time = wave["time"]
        phases = {"a": wave["int_a"], "b": wave["int_b"]}
    except KeyError as error:
        raise BenchError(f"the waves lack {error}") from None
    low, high = (delay * 1e-12 for delay in WINDOW_DELAY_PS)
    found = []
    for index, start in enumerate(starts):
        side = "b" if index % 2 else "a"
        rises = edges(time, phases[side], half, True)
        rises = rises[(rises > start) & (rises < start + UI / 2)]
        if rises.size != 1:
            raise BenchError(f"window {index}: int_{side} rises {rises.size} times within half a UI "
                             f"of I's edge at {start * 1e9:.3f} ns, expected once")
        falls = edges(time, phases[side], half, False)
        falls = falls[falls > rises[0]]
        if not falls.size:
            raise BenchError(f"window {index}: int_{side} does not fall after it rises")
        for action, delay in (("opens", rises[0] - start), ("closes", falls[0] - start - UI / 2)):
            if not low <= delay <= high:
                raise BenchError(f"window {index} {action} {delay * 1e12:.1f} ps after its edge of I or Q, "
                                 f"outside {WINDOW_DELAY_PS[0]:g} to {WINDOW_DELAY_PS[1]:g} ps")
        found.append((float(rises[0]), float(falls[0])))
    return np.array(found)


def rise_times(time, signal, vdd, low=0.2, high=0.8):
    """20-80 % time of each whole rising edge, s."""
    starts = edges(time, signal, low * vdd, True)
    ends = edges(time, signal, high * vdd, True)
    drops = edges(time, signal, low * vdd, False)
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size and not ((drops > start) & (drops < later[0])).any():
            found.append(later[0] - start)
    if not found:
        raise BenchError("no whole rising edge")
    return np.array(found)


def strobe_after(time, strobe_clock, half, start):
    """The one rise of the StrongARM clock within a UI after a window's start."""
    rises = edges(time, strobe_clock, half, True)
    rises = rises[(rises > start) & (rises < start + UI)]
    if rises.size != 1:
        raise BenchError(f"{rises.size} strobes within a UI of {start * 1e9:.3f} ns, expected one")
    return float(rises[0])


def decision(time, strobe_clock, q, half, start, sign):
    """Time from the strobe after start to q crossing half toward sign, s."""
    strobe = strobe_after(time, strobe_clock, half, start)
    if (np.interp(strobe, time, q) > half) == (sign > 0):
        raise BenchError(f"q already held the new decision at the strobe at {strobe * 1e9:.3f} ns")
    crossings = edges(time, q, half, rising=sign > 0)
    crossings = crossings[(crossings > strobe) & (crossings < strobe + UI)]
    if not crossings.size:
        raise BenchError(f"q does not switch after the strobe at {strobe * 1e9:.3f} ns")
    if strobe + UI > time[-1] or (np.interp(strobe + UI, time, q) > half) != (sign > 0):
        raise BenchError(f"q does not hold the decision of the strobe at {strobe * 1e9:.3f} ns")
    return float(crossings[0] - strobe)


def held_inputs(wave, starts, vdd, cases=CASES):
    """Held differential at each case's strobe and at the strobe before on its side, mV."""
    half = vdd / 2
    try:
        time, source = wave["time"], wave["source"]
        signals = {side: (wave[f"clk_{side}"], wave[f"held_{side}"]) for side in ("a", "b")}
    except KeyError as error:
        raise BenchError(f"the waves lack {error}") from None
    for name, (_, _, index) in cases.items():
        if index < 2 or index >= len(starts):
            raise BenchError(f"case {name}: window {index} outside the run")
    opens = windows(wave, starts, vdd)[:, 0]
    found = {}
    for name, (side, _, index) in cases.items():
        still = source[(time >= opens[index]) & (time <= opens[index] + UI)]
        if not still.size or np.ptp(still) * 1e3 > STILL_MV:
            raise BenchError(f"case {name}: the source moves during its window or decision")
        clock, held = signals[side]
        found[name] = tuple(1e3 * float(np.interp(strobe_after(time, clock, half, opens[window]), time, held))
                            for window in (index, index - 2))
    return found


def analyse(wave, starts, vdd, cases=CASES):
    """Held input, previous held input and decision time of each case, mV and ps; edges at half vdd."""
    held = held_inputs(wave, starts, vdd, cases)
    try:
        signals = {side: (wave[f"clk_{side}"], wave[f"q{side}"]) for side in ("a", "b")}
    except KeyError as error:
        raise BenchError(f"the waves lack {error}") from None
    opens = windows(wave, starts, vdd)[:, 0]
    results = {}
    for name, (side, sign, index) in cases.items():
        value, previous = held[name]
        if np.sign(value) != sign:
            raise BenchError(f"case {name}: held {value:.2f} mV has the wrong sign")
        if -sign * previous < LARGE_HELD_MV:
            raise BenchError(f"case {name}: previous decision held {previous:.1f} mV, "
                             f"not a large input of the other sign")
        clock, q = signals[side]
        delay = decision(wave["time"], clock, q, vdd / 2, opens[index], sign)
        results[name] = {"held_mv": value, "previous_mv": previous, "decision_ps": delay * 1e12}
    return results


def summary(results, target=TARGET_MV, tolerance=TOLERANCE_MV):
    """Worst decision, smallest held magnitude, and the cases whose held input is off the target."""
    if not results:
        raise BenchError("no decisions measured")
    names = list(results)
    decision_ps, worst = measure.worst([results[name]["decision_ps"] for name in names], "max")
    held_mv, smallest = measure.worst([abs(results[name]["held_mv"]) for name in names], "min")
    off = [name for name in names if abs(abs(results[name]["held_mv"]) - target) > tolerance]
    return {"decision_ps": decision_ps, "worst": names[worst], "held_mv": held_mv,
            "smallest": names[smallest], "off": off}


def next_inputs(history, cases=CASES, target=TARGET_MV, largest=LARGE_MV / 2):
    """Source of each case for the next run, mV.

    history[name] lists (source mV, held mV) of each run so far, both signed. After
    one run a line through the two cases of each side gives its gain and offset;
    after more, each case follows the secant through its last two runs. An offset
    larger than the first inputs may take a source of the other sign.
    """
    counts = {len(history.get(name) or []) for name in cases}
    if len(counts) != 1 or 0 in counts:
        raise BenchError("every case needs the same number of runs, at least one")
    inputs = {}
    for name, (side, sign, _) in cases.items():
        runs = history[name]
        source, held = runs[-1]
        if len(runs) == 1:
            points = np.array([history[other][-1] for other, (where, _, _) in cases.items() if where == side])
            if len(set(points[:, 0])) < 2:
                raise BenchError(f"side {side} needs two sources to find its gain and offset")
            slope, intercept = np.polyfit(points[:, 0], points[:, 1], 1)
        elif runs[-2][0] != source:
            slope = (held - runs[-2][1]) / (source - runs[-2][0])
            intercept = held - slope * source
        else:
            raise BenchError(f"case {name}: two runs with one source")
        if not np.isfinite(slope) or slope <= 0:
            raise BenchError(f"case {name}: the held input does not grow with the source")
        value = (sign * target - intercept) / slope
        if not abs(value) <= largest:
            raise BenchError(f"case {name}: the next source, {value:.3f} mV, is beyond {largest:g} mV")
        inputs[name] = float(value)
    return inputs


def converged(held, cases=CASES, target=TARGET_MV, aim=AIM_MV):
    """Whether every case's held input, mV, lies within aim of its signed target."""
    return all(abs(held[name] - sign * target) <= aim for name, (_, sign, _) in cases.items())


def simulate(context, small_mv, run):
    """One run of the sequence: its waves, the edges of I that open the windows and ngspice's time in s."""
    starts = window_starts()
    stop_ns = starts[-1] * 1e9 + UI * 1e9 + TAIL_NS
    # rx_timing, rx_bias and rx_preamp are no cells of the slicer's configuration: an analog
    # configuration takes only blocks that it draws, so their schematics are included here
    deck = context.deck(f"slicer at {context.corner}, run {run}",
                        body(context.corner, small_mv, stop_ns, starts), parents=PARENTS)
    folder = context.folder / f"run{run}"
    began = clock_time.monotonic()
    spice.run(deck, folder, "slicer")
    seconds = clock_time.monotonic() - began
    return waves.read_wrdata(folder / "slicer.txt", VECTORS), starts, seconds


def main(argv):
    parser = argparse.ArgumentParser(description="rx_slicer decision on 10 mV held at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--runs", type=int, default=RUNS)
    args = parser.parse_args(argv)
    if args.runs < 2:
        parser.error("at least 2 runs are needed to scale the input")
    try:
        check_sequence()
        context = Context(args.corner, bench="slicer")
        small = {name: sign * FIRST_MV for name, (_, sign, _) in CASES.items()}
        history = {name: [] for name in CASES}
        for run in range(1, args.runs + 1):
            say(f"slicer at {context.corner}, run {run}: sources "
                + ", ".join(f"{name} {value:.3f} mV" for name, value in small.items()))
            wave, starts, seconds = simulate(context, small, run)
            held = {name: value for name, (value, _) in held_inputs(wave, starts, context.vdd).items()}
            say(f"run {run} took {seconds:.0f} s: held "
                + ", ".join(f"{name} {held[name]:.3f} mV" for name in CASES))
            for name in CASES:
                history[name].append((small[name], held[name]))
            if converged(held) or run == args.runs:
                break
            small = next_inputs(history)
        results = analyse(wave, starts, context.vdd)
        figures = summary(results)
        clock_rise = {side: rise_times(wave["time"], wave[f"clk_{side}"], context.vdd) for side in ("a", "b")}
    except (BenchError, spice.SpiceError, waves.WaveError, measure.MeasureError) as error:
        say(f"slicer bench failed: {error}")
        return 1
    say(", ".join(f"clk_{side} rises 20-80 % in {1e12 * np.median(rise):.1f} ps "
                  f"(median of {rise.size}, {1e12 * np.min(rise):.1f} to {1e12 * np.max(rise):.1f})"
                  for side, rise in clock_rise.items()))
    for name in CASES:
        say(f"{name}: held {results[name]['held_mv']:.2f} mV after {results[name]['previous_mv']:.0f} mV, "
            f"decides in {results[name]['decision_ps']:.1f} ps")
    print(measure.format_figures({"decision_ps": figures["decision_ps"], "held_mv": figures["held_mv"]}),
          end="", flush=True)
    if figures["off"]:
        say(f"slicer bench failed: held input of {', '.join(figures['off'])} is off "
            f"{TARGET_MV:g} +- {TOLERANCE_MV:g} mV")
        return 1
    say(f"worst decision {figures['decision_ps']:.1f} ps ({figures['worst']})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
