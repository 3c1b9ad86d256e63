#!/usr/bin/env python3
"""Demux bench: rx_demux alone at one corner, PRBS7 pairs timed as rx_retime delivers them.

i (800 MHz, 60 ps edges) and the pairs rxd0 and rxd1 come from sources through 500 ohm,
the output resistance of the inverters that drive them. Each pair changes OUT_DELAY_PS
after i falls, the delay rx_retime gives at that corner. q7..q0 drive a kit inverter
and 5 fF of wire each, clk200 a two-unit inverter and 10 fF. The bench takes the word
at every rising edge of clk200 and compares it with the four pairs sent before it, at
the design's latency, with q0 the earliest bit. It prints errors, bits compared, the
setup and hold of the word at clk200 and of the pairs at the first stage, the latency
and the supply power.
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
WORD = 8
PAIRS = WORD // 2

# i falling to the change of rx_retime's d0 and d1 (retime bench, middle of the
# smallest and largest at each corner)
OUT_DELAY_PS = {"tt": 349.0, "ss": 500.0, "ff": 246.0}

SOURCE_OHM = 500
EDGE_PS = 60.0
CLOCK_START_NS = 0.5
SEND_WORDS = 21
WARM_WORDS = 3
SEED = 0x7F

# Latency from a pair's change at rxd0 and rxd1 to the rising clk200 edge that
# takes it as the word's last pair; one period wide, so that exactly one pair fits
LATENCY = (4.15e-9, 5.4e-9)

OUTPUTS = [f"q{index}" for index in range(WORD)]
VECTORS = ["i", "d0", "d1", "c4", "clk200"] + OUTPUTS + ["i_dem"]


def pair_times(count, out_delay_ps):
    """Change time of each pair: OUT_DELAY_PS after each falling edge of i."""
    first_fall = CLOCK_START_NS * 1e-9 + UI
    return first_fall + np.arange(count) * PERIOD + out_delay_ps * 1e-12


def pwl(times, bits, vdd, edge=EDGE_PS * 1e-12):
    level = vdd if bits[0] else 0.0
    points = [(0.0, level)]
    for at, bit in zip(times, bits):
        new = vdd if bit else 0.0
        points.append((at, level))
        points.append((at + edge, new))
        level = new
    return " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)


def body(bits, out_delay_ps, vdd, stop_ns):
    first = bits[0::2]
    second = bits[1::2]
    times = pair_times(len(first), out_delay_ps)
    loads = "\n".join(f"xl{name} {name} {name}b vdd 0 load_inverter\nxw{name} {name} 0 cparasitic c=5f"
                      for name in OUTPUTS)
    ports = " ".join(reversed(OUTPUTS))
    return f"""
vsup vdd 0 {{vdd}}
vdem vdd_dem 0 {{vdd}}

* i, 800 MHz with 60 ps edges through 500 ohm
vi si 0 pulse(0 {{vdd}} {CLOCK_START_NS}n {EDGE_PS}p {EDGE_PS}p {UI * 1e12 - EDGE_PS:.1f}p {PERIOD * 1e12:.1f}p)
ri si i {SOURCE_OHM}

* pairs, as rx_retime's d0 and d1
vd0 sd0 0 pwl({pwl(times, first, vdd)})
rd0 sd0 d0 {SOURCE_OHM}
vd1 sd1 0 pwl({pwl(times, second, vdd)})
rd1 sd1 d1 {SOURCE_OHM}

xdem d0 d1 i {ports} clk200 vdd_dem 0 rx_demux

* next stage: logic inputs and wire
{loads}
xlckp clk200b clk200 vdd vdd sg13_lv_pmos w=2u l=0.13u
xlckn clk200b clk200 0 0 sg13_lv_nmos w=1u l=0.13u
xwck clk200 0 cparasitic c=10f

.subckt load_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.option reltol=1e-3 method=gear
.tran 10p {stop_ns:.3f}n
.control
run
wrdata demux.txt v(i) v(d0) v(d1) v(xdem.c4) v(clk200) {" ".join(f"v({name})" for name in OUTPUTS)} i(vdem)
.endc
"""


def expected_words(captures, times, bits, latency=LATENCY):
    """Word each capture edge should see, q0 first, or None where the run has no such word.

    The word's last pair is the one whose change lies latency[0] to latency[1]
    before the edge; the three pairs before it fill q0 to q5.
    """
    bits = np.asarray(bits)
    pairs = bits.reshape(-1, 2)
    words = []
    for capture in captures:
        age = capture - np.asarray(times)
        match = np.nonzero((age >= latency[0]) & (age < latency[1]))[0]
        if match.size > 1:
            raise BenchError(f"{match.size} pairs fit the latency of the edge at {capture * 1e9:.3f} ns")
        if not match.size or match[0] < PAIRS - 1 or match[0] >= len(pairs):
            words.append(None)
            continue
        last = match[0]
        words.append(pairs[last - PAIRS + 1:last + 1].ravel())
    return words


def word_errors(time, outputs, captures, expected, half):
    """Bit errors of the words sampled at the capture edges against those expected."""
    errors = compared = 0
    for capture, want in zip(captures, expected):
        if want is None:
            continue
        got = np.array([measure.sample_bits(time, outputs[index] - half, [capture])[0]
                        for index in range(WORD)])
        errors += int(np.sum(got != want))
        compared += WORD
    return errors, compared


def margins(changes, captures):
    """Smallest setup (last change to edge) and hold (edge to next change) in s.

    Edges with no change before (or after) them are left out of that side; no
    change on either side of any edge is an error.
    """
    changes = np.sort(np.asarray(changes, dtype=float))
    setups, holds = [], []
    for capture in captures:
        before = changes[changes <= capture]
        after = changes[changes > capture]
        if before.size:
            setups.append(capture - before[-1])
        if after.size:
            holds.append(after[0] - capture)
    if not setups or not holds:
        raise BenchError("no data change on both sides of the capture edges")
    return min(setups), min(holds)


def crossings(time, signals, half):
    return np.concatenate([np.concatenate([edges(time, signal, half, True), edges(time, signal, half, False)])
                           for signal in signals])


def analyse(wave, bits, out_delay_ps, vdd):
    time = wave["time"]
    half = vdd / 2
    times = pair_times(len(bits) // 2, out_delay_ps)
    outputs = [wave[name] for name in OUTPUTS]

    # words at rising clk200, after the warm-up, with a whole word of data behind
    captures = edges(time, wave["clk200"], half, rising=True)
    captures = captures[(captures > times[0] + WARM_WORDS * WORD / 2 * PERIOD) & (captures < time[-1] - UI)]
    expected = expected_words(captures, times, bits)
    errors, compared = word_errors(time, outputs, captures, expected, half)
    if compared < 127:
        raise BenchError(f"only {compared} bits compared, fewer than a PRBS7 period")
    used = np.array([capture for capture, want in zip(captures, expected) if want is not None])

    # word against clk200
    word_changes = crossings(time, outputs, half)
    setup, hold = margins(word_changes, used)

    # pairs against the first stage's clock (both edges of c4)
    stage = np.sort(crossings(time, [wave["c4"]], half))
    stage = stage[(stage > times[1]) & (stage < times[-1])]
    pair_changes = crossings(time, [wave["d0"], wave["d1"]], half)
    input_setup, input_hold = margins(pair_changes, stage)

    # latency: a pair's change to the word change that carries it as the last pair
    latency = []
    for capture in used:
        age = capture - times
        last = np.nonzero((age >= LATENCY[0]) & (age < LATENCY[1]))[0][0]
        change = word_changes[word_changes < capture]
        if change.size:
            latency.append(change.max() - times[last])
    return {
        "errors": errors,
        "bits": compared,
        "words": len(used),
        "setup_ps": setup * 1e12,
        "hold_ps": hold * 1e12,
        "input_setup_ps": input_setup * 1e12,
        "input_hold_ps": input_hold * 1e12,
        "latency_ps": float(np.median(latency)) * 1e12,
        "capture_latency_ps": float(np.median([capture - times[np.nonzero(
            (capture - times >= LATENCY[0]) & (capture - times < LATENCY[1]))[0][0]] for capture in used])) * 1e12,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="rx_demux alone at one corner, PRBS7 words.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--words", type=int, default=SEND_WORDS)
    parser.add_argument("--delay", type=float, default=None, help="i falling to the pair change (ps)")
    args = parser.parse_args(argv)
    if args.words < WARM_WORDS + 17:
        parser.error(f"at least {WARM_WORDS + 17} words are needed to compare 127 bits after warm-up")
    try:
        context = Context(args.corner, bench="demux")
        if ".subckt rx_demux" not in context.netlist:
            # hand runs, while the configuration does not list the cell
            context.netlist += "\n" + spice.leaf_netlist(["rx_demux"])
        if args.delay is None and context.corner not in OUT_DELAY_PS:
            raise BenchError(f"no rx_retime delay for corner {context.corner!r}")
        delay = OUT_DELAY_PS[context.corner] if args.delay is None else args.delay
        bits = prbs.prbs7(length=args.words * WORD, seed=SEED)
        stop_ns = CLOCK_START_NS + UI * 1e9 + len(bits) / 2 * PERIOD * 1e9 + 6.0
        say(f"demux at {context.corner}: {len(bits)} bits, pairs {delay:.0f} ps after i falls, {stop_ns:.0f} ns")
        spice.run(context.deck(f"demux at {context.corner}", body(bits, delay, context.vdd, stop_ns), parents=()),
                  context.folder, "demux")
        wave = waves.read_wrdata(context.folder / "demux.txt", VECTORS)
        result = analyse(wave, bits, delay, context.vdd)
        time = wave["time"]
        start = CLOCK_START_NS * 1e-9 + 2 * PERIOD
        power = measure.energy_pj_per_bit(time, wave["i_dem"], context.vdd, start, time[-1], 1) \
            * 1e-12 / (time[-1] - start) * 1e3
    except (BenchError, spice.SpiceError, waves.WaveError, measure.MeasureError) as error:
        say(f"demux bench failed: {error}")
        return 1
    say(f"demux at {context.corner}: {result['words']} words, q0 first")
    print(measure.format_figures({
        "errors": result["errors"],
        "bits": result["bits"],
        "setup_ps": result["setup_ps"],
        "hold_ps": result["hold_ps"],
        "input_setup_ps": result["input_setup_ps"],
        "input_hold_ps": result["input_hold_ps"],
        "latency_ps": result["latency_ps"],
        "capture_latency_ps": result["capture_latency_ps"],
        "power_mw": power,
    }))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
