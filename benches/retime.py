#!/usr/bin/env python3
"""Retime bench: rx_retime behind the real slicer pair, divider and timing block, one corner.

A 1.6 GHz clock through 100 ohm with 40 ps edges drives rx_div2 and rx_timing. A
differential source of 100 ohm with 50 ps edges holds one PRBS7 bit a UI at the
rx_preamp inputs, with rx_bias, and the preamplifier feeds rx_slicer, whose qa and qb
feed rx_retime. d0 and d1 drive one kit inverter each. The bench checks that every
pair of d0 and d1 carries the decisions of integrator A and B on the bits sent, at
the latency of the design, and prints the setup and hold of qa and qb at their
capture edges (ck rising for qa, ck falling for qb).
"""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import measure, prbs, spice, waves  # noqa: E402
from sikir.bench import UI, BenchError, Context, edges, say  # noqa: E402

PERIOD = 2 * UI

# Source: bits of 40 mV differential (about 100 mV held at ss) with 50 ps edges.
# Each bit starts DATA_PHASE_PS after a rising clock edge, midway between the
# apertures at the preamplifier output (apertures end 100, 250 and 0 ps and start
# 390, 540 and 295 ps after a rising clock edge at tt, ss and ff).
AMPLITUDE = 0.040
DATA_EDGE_PS = 50.0
DATA_PHASE_PS = {"tt": 185.0, "ss": 320.0, "ff": 90.0}
CLOCK_START_NS = 0.2
DATA_START_NS = 2.5
BITS = 48
SEED = 0x5A
TAIL_NS = 3.0

# Latency of the design, from the end of each integration window to the falling
# edge of ck that hands its bit out (nominal 1562.5 ps for A, 937.5 ps for B,
# plus the two inverters that ck lags the slicer clocks by)
LATENCY_A = (1250e-12, 1875e-12)
LATENCY_B = (625e-12, 1250e-12)

# Aperture inside its bit: smallest distance from a zero crossing of the
# preamplifier output to an integration window
APERTURE_GUARD = 60e-12

VECTORS = ["i", "int_a", "int_b", "clk_a", "clk_b", "qa", "qb", "ck", "d0", "d1", "amp", "held_a", "held_b", "i_ret"]


def data_start(phase_ps):
    """First bit's start: the first DATA_PHASE_PS after a clock edge past DATA_START_NS."""
    cycles = np.ceil((DATA_START_NS * 1e-9 - CLOCK_START_NS * 1e-9 - phase_ps * 1e-12) / UI)
    return CLOCK_START_NS * 1e-9 + cycles * UI + phase_ps * 1e-12


def body(pattern, start, stop_ns):
    edge = DATA_EDGE_PS * 1e-12
    # the inverse of the first bit before it, so that it starts with a crossing
    level = -AMPLITUDE if pattern[0] else AMPLITUDE
    points = [(0.0, level)]
    for index, bit in enumerate(pattern):
        at = start + index * UI
        new = AMPLITUDE if bit else -AMPLITUDE
        points.append((at, level))
        points.append((at + edge, new))
        level = new
    pwl = " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)
    return f"""
vsup vdd 0 {{vdd}}
vret vdd_ret 0 {{vdd}}

* clock, 1.6 GHz through 100 ohm, 40 ps edges
vck sck 0 pulse(0 {{vdd}} {CLOCK_START_NS}n 40p 40p 272.5p 625p)
rck sck ck 100
xdiv ck i q vdd 0 rx_div2
xtim i q int_a pre_a clk_a int_b pre_b clk_b vdd 0 rx_timing

* held bits, 100 ohm differential source into the preamplifier
vsig sp sn pwl({pwl})
rsp sp inp 50
rsn sn inn 50
xbias vbn vcm vdd 0 rx_bias
xpre inp inn ampp ampn vbn vcm 0 0 0 0 0 vdd 0 rx_preamp
xslc ampp ampn int_a pre_a clk_a int_b pre_b clk_b 0 0 0 0 0 0 0 0 0 0 0 0 qa qb vbn vdd 0 rx_slicer

* retime and its next stage
xret qa qb i d0 d1 vdd_ret 0 rx_retime
xl0 d0 d0b vdd 0 load_inverter
xl1 d1 d1b vdd 0 load_inverter

.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.option reltol=1e-3 method=gear
.tran 5p {stop_ns:.3f}n
.control
run
wrdata retime.txt v(i) v(int_a) v(int_b) v(clk_a) v(clk_b) v(qa) v(qb) v(xret.ck) v(d0) v(d1) v(ampp,ampn) v(xslc.hold_ap,xslc.hold_an) v(xslc.hold_bp,xslc.hold_bn) i(vret)
.endc
"""


def source_bits(count, seed=SEED):
    return prbs.prbs7(length=count, seed=seed)


def windows(time, signal, half):
    """(start, stop) of each whole high pulse."""
    rises = edges(time, signal, half, rising=True)
    falls = edges(time, signal, half, rising=False)
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            pairs.append((rise, after[0]))
    return np.array(pairs).reshape(-1, 2)


def aperture_bits(spans, crossings, first, pattern, guard=APERTURE_GUARD):
    """Bit at the preamplifier output during each integration window, and its margin.

    crossings are the zero crossings of the preamplifier's differential output; the
    bit of a window is the one whose crossing came last before it, counted from the
    first crossing after first (the first bit's start). The margin is the smallest
    distance from a window to a crossing; a window within guard of one is a bench
    error. Windows before the first crossing or after the last bit get -1.
    """
    spans = np.asarray(spans, dtype=float).reshape(-1, 2)
    crossings = np.sort(np.asarray(crossings, dtype=float))
    crossings = crossings[crossings > first]
    if crossings.size < 2:
        raise BenchError("the preamplifier output does not follow the source")
    delay = crossings[0] - first
    bits = np.full(len(spans), -1)
    margins = []
    for number, (start, stop) in enumerate(spans):
        if start < crossings[0] or stop > first + delay + len(pattern) * UI:
            continue
        before = crossings[crossings <= start]
        inside = crossings[(crossings > start) & (crossings < stop)]
        after = crossings[crossings >= stop]
        if inside.size:
            raise BenchError(f"the preamplifier output crosses zero inside the window at "
                             f"{start * 1e9:.3f} ns: move the data edges")
        margin = start - before[-1]
        if after.size:
            margin = min(margin, after[0] - stop)
        margins.append(margin)
        index = int(np.floor((start - first - delay) / UI))
        bits[number] = np.asarray(pattern)[index]
    if not margins:
        raise BenchError("no integration window lies inside the pattern")
    if min(margins) < guard:
        raise BenchError(f"an integration window comes {min(margins) * 1e12:.0f} ps from a crossing "
                         f"of the preamplifier output (at least {guard * 1e12:.0f} ps needed)")
    return bits, min(margins)


def output_errors(time, output, half, updates, spans, bits, latency):
    """Bit errors of one output against the windows' bits, and the bits compared.

    Each window's bit must be on the output half a period after the update edge
    that comes latency[0] to latency[1] after the window ends. A window with no
    such edge counts as an error. Windows outside the pattern (bit -1) or too
    late for the run are left out.
    """
    updates = np.asarray(updates, dtype=float)
    errors = compared = 0
    for (_, stop), bit in zip(np.asarray(spans, dtype=float).reshape(-1, 2), bits):
        if bit < 0 or stop + latency[1] + PERIOD / 2 > time[-1]:
            continue
        compared += 1
        age = updates - stop
        match = updates[(age > latency[0]) & (age <= latency[1])]
        if match.size != 1:
            errors += 1
            continue
        errors += int(measure.sample_bits(time, output - half, match + PERIOD / 2)[0] != bit)
    return errors, compared


def setup_hold(time, data, captures, half, start, stop):
    """Worst setup and hold of data at the capture edges inside start..stop, in s.

    Setup is the time from the last data change to the edge, hold from the edge to
    the next change. Edges with no change before or after within the run are left
    out of that side. Returns (setup, hold, edges used).
    """
    changes = np.sort(np.concatenate([edges(time, data, half, True), edges(time, data, half, False)]))
    captures = np.asarray(captures)
    captures = captures[(captures > start) & (captures < stop)]
    setups, holds = [], []
    for capture in captures:
        before = changes[changes <= capture]
        after = changes[changes > capture]
        if before.size and before[-1] > start:
            setups.append(capture - before[-1])
        if after.size:
            holds.append(after[0] - capture)
    if not setups or not holds:
        raise BenchError("the data never changed around a capture edge")
    return min(setups), min(holds), len(captures)


def decision_delays(time, clock, data, half, start, stop):
    """Clock rise to each data change, for changes inside start..stop."""
    rises = edges(time, clock, half, True)
    changes = np.sort(np.concatenate([edges(time, data, half, True), edges(time, data, half, False)]))
    changes = changes[(changes > start) & (changes < stop)]
    delays = []
    for change in changes:
        before = rises[rises < change]
        if before.size:
            delays.append(change - before[-1])
    if not delays:
        raise BenchError("no decision changed in the run")
    return np.array(delays)


def output_delays(time, clock, outputs, half, start, stop):
    """Latest falling clock edge to each output change inside start..stop."""
    falls = edges(time, clock, half, False)
    delays = []
    for output in outputs:
        changes = np.concatenate([edges(time, output, half, True), edges(time, output, half, False)])
        for change in changes[(changes > start) & (changes < stop)]:
            before = falls[falls < change]
            if before.size:
                delays.append(change - before[-1])
    if not delays:
        raise BenchError("d0 and d1 never changed in the run")
    return np.array(delays)


def analyse(wave, pattern, first, vdd):
    time = wave["time"]
    half = vdd / 2
    last = first + len(pattern) * UI

    crossings = np.concatenate([edges(time, wave["amp"], 0.0, True), edges(time, wave["amp"], 0.0, False)])
    spans_a = windows(time, wave["int_a"], half)
    spans_b = windows(time, wave["int_b"], half)
    bits_a, margin_a = aperture_bits(spans_a, crossings, first, pattern)
    bits_b, margin_b = aperture_bits(spans_b, crossings, first, pattern)

    # outputs, sampled half a period after each falling edge of ck
    updates = edges(time, wave["ck"], half, rising=False)
    errors0, compared0 = output_errors(time, wave["d0"], half, updates, spans_a, bits_a, LATENCY_A)
    errors1, compared1 = output_errors(time, wave["d1"], half, updates, spans_b, bits_b, LATENCY_B)
    errors = errors0 + errors1
    compared = compared0 + compared1
    if compared < len(pattern) - 8:
        raise BenchError(f"only {compared} of {len(pattern)} bits fit in the run")

    # setup and hold at the capture edges, over the run of data
    captures_a = edges(time, wave["ck"], half, rising=True)
    captures_b = updates
    setup_a, hold_a, _ = setup_hold(time, wave["qa"], captures_a, half, first, last + PERIOD)
    setup_b, hold_b, _ = setup_hold(time, wave["qb"], captures_b, half, first, last + PERIOD)
    decide_a = decision_delays(time, wave["clk_a"], wave["qa"], half, first, last + PERIOD)
    decide_b = decision_delays(time, wave["clk_b"], wave["qb"], half, first, last + PERIOD)

    # held differential at each StrongARM clock during the data
    held = []
    for clock, name in (("clk_a", "held_a"), ("clk_b", "held_b")):
        strobes = edges(time, wave[clock], half, True)
        strobes = strobes[(strobes > first + UI) & (strobes < last)]
        held.append(np.abs(np.interp(strobes, time, wave[name])).min())

    delays = output_delays(time, wave["i"], (wave["d0"], wave["d1"]), half, first, time[-1])

    return {
        "out_delay_min_ps": delays.min() * 1e12,
        "out_delay_max_ps": delays.max() * 1e12,
        "held_mv": min(held) * 1e3,
        "errors": errors,
        "bits": compared,
        "setup_ps": min(setup_a, setup_b) * 1e12,
        "hold_ps": min(hold_a, hold_b) * 1e12,
        "setup_a_ps": setup_a * 1e12,
        "setup_b_ps": setup_b * 1e12,
        "decision_ps": max(decide_a.max(), decide_b.max()) * 1e12,
        "aperture_margin_ps": min(margin_a, margin_b) * 1e12,
        "updates": updates,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="rx_retime behind the real slicer and clock blocks at one corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--schematic", action="store_true", help="schematics in place of extracted layouts (hand runs)")
    args = parser.parse_args(argv)
    if args.bits < 16:
        parser.error("at least 16 bits are needed")
    try:
        context = Context(args.corner, bench="retime", schematic=args.schematic)
        if context.corner not in DATA_PHASE_PS:
            raise BenchError(f"no data phase for corner {context.corner!r}")
        pattern = source_bits(args.bits)
        first = data_start(DATA_PHASE_PS[context.corner])
        stop_ns = first * 1e9 + args.bits * UI * 1e9 + TAIL_NS
        say(f"retime at {context.corner}: {args.bits} bits, {stop_ns:.1f} ns")
        spice.run(context.deck(f"retime at {context.corner}", body(pattern, first, stop_ns), parents=("rx_slicer",)),
                  context.folder, "retime")
        wave = waves.read_wrdata(context.folder / "retime.txt", VECTORS)
        result = analyse(wave, pattern, first, context.vdd)
        time = wave["time"]
        window = time > first
        span = float(time[window][-1] - time[window][0])
        power = measure.energy_pj_per_bit(time, wave["i_ret"], context.vdd, time[window][0],
                                          time[window][-1], 1) * 1e-12 / span * 1e3
    except (BenchError, spice.SpiceError, waves.WaveError, measure.MeasureError) as error:
        say(f"retime bench failed: {error}")
        return 1
    say(f"retime at {context.corner}: setup A {result['setup_a_ps']:.0f} ps, B {result['setup_b_ps']:.0f} ps")
    print(measure.format_figures({
        "errors": result["errors"],
        "bits": result["bits"],
        "setup_ps": result["setup_ps"],
        "hold_ps": result["hold_ps"],
        "decision_ps": result["decision_ps"],
        "held_mv": result["held_mv"],
        "aperture_margin_ps": result["aperture_margin_ps"],
        "out_delay_min_ps": result["out_delay_min_ps"],
        "out_delay_max_ps": result["out_delay_max_ps"],
        "power_mw": power,
    }))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
