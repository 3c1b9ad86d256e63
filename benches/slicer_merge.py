#!/usr/bin/env python3
"""Merged slicer against Magic's: the slicer bench's decisions on both netlists.

The netlist under test is the one the benches simulate, Magic's netlist of rx_slicer
with its parallel fingers merged by m. The reference is Magic's own netlist from
`make extract`, swapped in for it. The slicer bench's source steps are scaled on the
merged netlist until every case holds 10 mV, and Magic's netlist then runs the same
sources once. The figures are the largest differences over the four cases of the
decision time (ps) and of the held input (% of Magic's).
"""

import argparse
import copy
import importlib.util
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import measure, spice, waves  # noqa: E402
from sikir.bench import BenchError, Context, say  # noqa: E402

_spec = importlib.util.spec_from_file_location("slicer_bench", ROOT / "benches" / "slicer.py")
slicer = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(slicer)

CELL = "rx_slicer"
TRANSISTOR = re.compile(r"(?im)^x\S*(?:[ \t]+\S+){4}[ \t]+sg13_(?:lv|hv)_[np]mos\b")


def subckt(text, name=CELL):
    """The .subckt block of name in a netlist: its span and its text."""
    found = list(re.finditer(rf"(?ims)^[ \t]*\.subckt[ \t]+{re.escape(name)}[ \t].*?^[ \t]*\.ends\b[^\n]*",
                             text))
    if len(found) != 1:
        raise BenchError(f"the netlist holds {len(found)} .subckt {name} blocks, expected one")
    return found[0].span(), found[0].group(0)


def swapped(netlist, block, name=CELL):
    """The netlist with its .subckt name replaced by the one in block."""
    (start, end), _ = subckt(netlist, name)
    return netlist[:start] + subckt(block, name)[1] + netlist[end:]


def transistors(block):
    return len(TRANSISTOR.findall(block))


def magic_netlist(root=ROOT):
    """Magic's netlist of the slicer, from `make extract`, newer than its layout and schematic."""
    path = root / "build" / "extracted" / f"{CELL}.spice"
    if not path.is_file():
        raise BenchError(f"Magic's netlist {path} is missing: run `make extract`")
    sources = spice.schematic_files(CELL, root=root) + [root / "build" / "gds" / f"{CELL}.gds"]
    newer = [str(source) for source in sources if source.is_file() and source.stat().st_mtime > path.stat().st_mtime]
    if newer:
        raise BenchError(f"Magic's netlist {path} is older than {', '.join(newer)}: run `make extract`")
    return path.read_text()


def differences(reference, merged):
    """Largest |merged - reference| decision time, ps, and held input, % of the reference's."""
    if not reference or set(reference) != set(merged):
        raise BenchError(f"cases differ: {sorted(reference)} against {sorted(merged)}")
    decision, held = [], []
    for name in sorted(reference):
        try:
            ours, theirs = merged[name], reference[name]
            decision.append(abs(ours["decision_ps"] - theirs["decision_ps"]))
            if not abs(theirs["held_mv"]) > 0:
                raise BenchError(f"case {name}: Magic's netlist held {theirs['held_mv']!r} mV")
            held.append(100.0 * abs(ours["held_mv"] - theirs["held_mv"]) / abs(theirs["held_mv"]))
        except (KeyError, TypeError) as error:
            raise BenchError(f"case {name}: no {error}") from None
    try:
        decision_ps, worst_decision = measure.worst(decision, "max")
        held_pct, worst_held = measure.worst(held, "max")
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    names = sorted(reference)
    return {"decision_diff_ps": decision_ps, "held_diff_pct": held_pct,
            "decision_case": names[worst_decision], "held_case": names[worst_held]}


def timed(context, small, run):
    """slicer.simulate with the CPU seconds of its ngspice run."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave, starts, _ = slicer.simulate(context, small, run)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return wave, starts, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def converge(context, runs):
    """The slicer bench's scaled runs: the last waves, their starts, the sources and CPU s a run."""
    small = {name: sign * slicer.FIRST_MV for name, (_, sign, _) in slicer.CASES.items()}
    history = {name: [] for name in slicer.CASES}
    cpu = []
    for run in range(1, runs + 1):
        say(f"merged slicer at {context.corner}, run {run}: sources "
            + ", ".join(f"{name} {value:.3f} mV" for name, value in small.items()))
        wave, starts, seconds = timed(context, small, run)
        cpu.append(seconds)
        held = {name: value for name, (value, _) in slicer.held_inputs(wave, starts, context.vdd).items()}
        say(f"run {run} took {seconds:.0f} CPU s: held " + ", ".join(f"{name} {held[name]:.3f} mV" for name in held))
        for name in slicer.CASES:
            history[name].append((small[name], held[name]))
        if slicer.converged(held) or run == runs:
            return wave, starts, small, cpu
        small = slicer.next_inputs(history)


def main(argv):
    parser = argparse.ArgumentParser(description="rx_slicer decisions, merged netlist against Magic's.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--runs", type=int, default=slicer.RUNS)
    args = parser.parse_args(argv)
    if args.runs < 2:
        parser.error("at least 2 runs are needed to scale the input")
    try:
        slicer.check_sequence()
        merged = Context(args.corner, bench="slicer_merge")
        (_, _), block = subckt(merged.netlist)
        magic_block = magic_netlist()
        counts = transistors(block), transistors(subckt(magic_block)[1])
        if not counts[0] or counts[0] >= counts[1]:
            raise BenchError(f"the netlist under test holds {counts[0]} transistors against Magic's {counts[1]}: "
                             f"it is not the merged one")
        reference = copy.copy(merged)
        reference.netlist = swapped(merged.netlist, magic_block)
        root = merged.folder
        merged.folder, reference.folder = root / "merged", root / "magic"
        say(f"slicer at {merged.corner}: {counts[0]} merged devices against Magic's {counts[1]} transistors")
        wave, starts, small, cpu = converge(merged, args.runs)
        ours = slicer.analyse(wave, starts, merged.vdd)
        say(f"Magic's slicer at {merged.corner}: the same sources")
        wave, starts, seconds = timed(reference, small, 1)
        theirs = slicer.analyse(wave, starts, reference.vdd)
        found = differences(theirs, ours)
    except (BenchError, spice.SpiceError, waves.WaveError, measure.MeasureError) as error:
        say(f"slicer merge bench failed: {error}")
        return 1
    for name in slicer.CASES:
        say(f"{name}: held {ours[name]['held_mv']:.3f} against {theirs[name]['held_mv']:.3f} mV, decides in "
            f"{ours[name]['decision_ps']:.2f} against {theirs[name]['decision_ps']:.2f} ps (merged, Magic's)")
    say(f"CPU a run: merged {np.mean(cpu):.1f} s (mean of {len(cpu)}), Magic's {seconds:.1f} s")
    print(measure.format_figures({"decision_diff_ps": found["decision_diff_ps"],
                                  "held_diff_pct": found["held_diff_pct"]}), end="", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
