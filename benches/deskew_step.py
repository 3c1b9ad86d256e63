#!/usr/bin/env python3
"""Deskew code steps in a running line: swallowed or extra clock edges and divider slips.

A 1.6 GHz clock (35 ps edges, 100 ohm) runs through deskew_line into rx_div2,
whose outputs each drive one timing-block input. The code bits come from
sources with 35 ps edges through 100 ohm. In each group the code steps by one
up and down across a binary or thermometer carry, at random phases of the clock
(fixed seed), and returns to the group's base code. Between groups the code
jumps to the next base. Over a window of whole clock periods that starts before
a group's first step and ends after its last step has left the line, the output
must carry exactly one rising and one falling edge a period, and i must keep its
phase.
"""

import argparse
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import measure, spice, waves  # noqa: E402
from sikir.bench import BenchError, Context, edges, say  # noqa: E402

PERIOD = 625e-12
EDGE_PS = 35.0
SOURCE_OHM = 100.0
SEED = 7

# base code, then one-code steps that end on the base again
GROUPS = (
    (0, (1, 0)),
    (3, (4, 3, 4, 3)),
    (7, (8, 7, 8, 7)),
    (15, (16, 15, 16, 15)),
    (31, (32, 31, 32, 31)),
    (63, (64, 63, 64, 63)),
    (95, (96, 95, 96, 95)),
    (126, (127, 126, 127, 126)),
)

START_NS = 1.0      # first clock edge
SETTLE_NS = 7.0     # before the first group: line filled at the base code
STEP_NS = 1.0       # between steps, plus a random part of a period
TAIL_NS = 6.5       # after a group's last step: longest line delay at ss (5.3 ns) plus margin


def schedule(groups=GROUPS, seed=SEED):
    """Code changes as (time in s, code), the base code first at time 0, and one
    window (first step, last step) a group."""
    rng = np.random.default_rng(seed)
    changes = [(0.0, groups[0][0])]
    windows = []
    now = (START_NS + SETTLE_NS) * 1e-9
    for index, (base, steps) in enumerate(groups):
        if index:
            changes.append((now, base))
            now += TAIL_NS * 1e-9
        first = None
        previous = base
        for code in steps:
            if abs(code - previous) != 1:
                raise BenchError(f"step {previous} to {code} is not one code")
            now += rng.uniform(0, PERIOD)
            first = now if first is None else first
            changes.append((now, code))
            previous = code
            now += STEP_NS * 1e-9
        if previous != base:
            raise BenchError(f"group at {base} ends at {previous}, not on its base")
        windows.append((first, now - STEP_NS * 1e-9, base))
        now += TAIL_NS * 1e-9
    return changes, windows, now + 4 * PERIOD


def code_sources(changes, rail_node="vdd_stim"):
    """Seven code bits as unit PWL sources scaled to the rail, through the source resistor."""
    text = []
    edge = EDGE_PS * 1e-12
    for bit in range(7):
        levels = [(code >> bit) & 1 for _, code in changes]
        points = [(0.0, levels[0])]
        for (when, _), level, before in zip(changes[1:], levels[1:], levels[:-1]):
            if level != before:
                points += [(when - edge / 2, before), (when + edge / 2, level)]
        pwl = " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points)
        text.append(f"v_code{bit} code{bit}_unit 0 pwl({pwl})\n"
                    f"b_code{bit} code{bit}_drive 0 v=v({rail_node})*v(code{bit}_unit)\n"
                    f"r_code{bit} code{bit}_drive code{bit} {SOURCE_OHM:g}\n")
    return "".join(text)


def body(changes, stop):
    return f"""
vsup vdd 0 {{vdd}}
vstim vdd_stim 0 {{vdd}}
vclk_unit clk_unit 0 pulse(0 1 {START_NS - EDGE_PS / 2e3:.4f}n {EDGE_PS:g}p {EDGE_PS:g}p {PERIOD * 1e12 / 2 - EDGE_PS:g}p {PERIOD * 1e12:g}p)
bclk clk_drive 0 v=v(vdd_stim)*v(clk_unit)
rclk clk_drive in {SOURCE_OHM:g}
{code_sources(changes)}
xline in out code6 code5 code4 code3 code2 code1 code0 vdd 0 deskew_line
xdiv out phi phq vdd 0 rx_div2
* divider loads, one timing-block input each
xlip li phi vdd vdd sg13_lv_pmos w=1u l=0.13u
xlin li phi 0 0 sg13_lv_nmos w=0.6u l=0.13u
xlqp lq phq vdd vdd sg13_lv_pmos w=1u l=0.13u
xlqn lq phq 0 0 sg13_lv_nmos w=0.6u l=0.13u

.option reltol=1e-3 method=gear
.tran 5p {stop * 1e9:.3f}n
.control
run
wrdata deskew_step.txt v(in) v(out) v(phi)
.endc
"""


def count_window(time, out, phase, half, first, last, tail=TAIL_NS * 1e-9):
    """Output edges and divider phase over whole periods around one group of steps.

    The window opens a quarter period after the last output rising edge before the
    first step, between a rising and a falling edge, and spans an even number of periods past the last step plus the tail.
    Returns (rising edges - periods, falling edges - periods, divider slip 0 or 1,
    narrowest output pulse in s).
    """
    rise = edges(time, out, half, rising=True)
    fall = edges(time, out, half, rising=False)
    before = rise[rise < first]
    if before.size == 0:
        raise BenchError(f"no output edge before the step at {first * 1e9:.3f} ns")
    opened = before[-1] + PERIOD / 4
    # whole divider periods, so that i ends in the phase it started in
    periods = 2 * int(np.ceil((last + tail - opened) / (2 * PERIOD)))
    closed = opened + periods * PERIOD
    if closed + PERIOD > time[-1]:
        raise BenchError(f"window ends at {closed * 1e9:.3f} ns, past the run")
    rising = int(np.sum((rise > opened) & (rise <= closed))) - periods
    falling = int(np.sum((fall > opened) & (fall <= closed))) - periods
    # i against the window's own phase at both ends
    i_rise = edges(time, phase, half, rising=True)
    start = i_rise[i_rise > opened]
    end = i_rise[i_rise > closed]
    if start.size == 0 or end.size == 0:
        raise BenchError("the divider output stopped")
    shift = ((end[0] - closed) - (start[0] - opened)) / PERIOD
    slip = int(round(shift)) % 2
    inside = np.sort(np.concatenate([rise[(rise > opened) & (rise <= closed)],
                                     fall[(fall > opened) & (fall <= closed)]]))
    narrowest = float(np.min(np.diff(inside))) if inside.size > 1 else 0.0
    return rising, falling, slip, narrowest


def main(argv):
    parser = argparse.ArgumentParser(description="Deskew code steps in a running line.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--folder", help="run folder (hand runs)")
    parser.add_argument("--groups", type=int, default=len(GROUPS),
                        help=f"first groups only (1 to {len(GROUPS)}), for quick hand runs")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the waveform already in the run folder and simulate nothing")
    args = parser.parse_args(argv)
    if not 1 <= args.groups <= len(GROUPS):
        parser.error(f"--groups must lie between 1 and {len(GROUPS)}")
    groups = GROUPS[:args.groups]
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        context = Context(args.corner, folder=args.folder, bench="deskew_step")
        changes, windows, stop = schedule(groups)
        say(f"deskew steps at {context.corner}: {len(changes) - 1} code changes, {stop * 1e9:.0f} ns")
        if not args.reuse:
            spice.run(context.deck(f"deskew steps at {context.corner}", body(changes, stop), parents=()),
                      context.folder, "deskew_step")
        wave = waves.read_wrdata(context.folder / "deskew_step.txt", ["in", "out", "phi"])
        half = context.vdd / 2
        swallowed = extra = slips = 0
        narrowest = PERIOD
        steps = 0
        for (first, last, base), (_, group) in zip(windows, groups):
            rising, falling, slip, pulse = count_window(wave["time"], wave["out"], wave["phi"], half, first, last)
            swallowed += max(0, -rising) + max(0, -falling)
            extra += max(0, rising) + max(0, falling)
            slips += slip
            narrowest = min(narrowest, pulse)
            steps += len(group)
            say(f"code {base} steps {group}: rising {rising:+d}, falling {falling:+d}, slip {slip}, "
                f"narrowest pulse {pulse * 1e12:.0f} ps")
    except (BenchError, spice.SpiceError, waves.WaveError, ValueError) as error:
        say(f"deskew step bench failed: {error}")
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    say(f"deskew steps done, ngspice took {cpu:.1f} CPU s")
    print(measure.format_figures({"steps": steps, "swallowed_edges": swallowed, "extra_edges": extra,
                                  "divider_slips": slips, "narrowest_pulse_ps": 1e12 * narrowest}), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
