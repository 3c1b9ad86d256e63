#!/usr/bin/env python3
"""Synthesis bench: sikir_rx and sikir_tx through Yosys on the kit's slow library.

Each top is read with slang from its source list in sikir.logic, flattened, its
flops and latches mapped to the library's by dfflibmap and its logic by abc, and
counted by stat. Both tops run side by side, each in its own folder. The bench
prints, for each top, the cells, the area, the flops and the latches (library
latch cells and any latch that Yosys left unmapped), the CPU time, and the larger
latch count of the two.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import logic, measure  # noqa: E402

LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"

# short name, top module, sources under rtl/
TOPS = (
    ("rx", "sikir_rx", logic.RX_RTL),
    ("tx", "sikir_tx", logic.TX_RTL),
)

# progress line every so many seconds
PROGRESS_S = 30.0
POLL_S = 0.5

# cells that Yosys leaves for a latch it could not map
UNMAPPED_LATCH = re.compile(r"^\$(_DLATCH_|_DLATCHSR_|_SR_|dlatch|adlatch|dlatchsr|sr)")

# cells with no logic of their own
IGNORED = ("$scopeinfo",)


class SynthError(RuntimeError):
    pass


def say(text):
    # signoff reads name = number from stderr too
    print(str(text).replace("=", " to "), file=sys.stderr, flush=True)


# library

def library_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SynthError("PDK_ROOT is not set")
    path = pathlib.Path(root) / LIBRARY
    if not path.is_file():
        raise SynthError(f"missing Liberty file {path}")
    return path


def library_cells(path):
    """Every cell of a Liberty file: 'flop', 'latch' or 'logic'."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SynthError(f"can't read Liberty file {path}: {error}") from None
    starts = list(re.finditer(r"(?m)^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", text))
    if not starts:
        raise SynthError(f"Liberty file {path} holds no cell")
    cells = {}
    for index, found in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        body = text[found.end():end]
        if re.search(r"(?m)^\s*ff(_bank)?\s*\(", body):
            cells[found.group(1)] = "flop"
        elif re.search(r"(?m)^\s*latch(_bank)?\s*\(", body):
            cells[found.group(1)] = "latch"
        else:
            cells[found.group(1)] = "logic"
    if "flop" not in cells.values():
        raise SynthError(f"Liberty file {path} holds no flop")
    return cells


# Yosys

def script(top, sources, liberty):
    """Yosys script for one top."""
    paths = [pathlib.Path(source).resolve() for source in sources]
    liberty = pathlib.Path(liberty).resolve()
    for path in paths + [liberty]:
        if re.search(r"\s", str(path)):
            raise SynthError(f"a Yosys script can't name a path with a space: {path}")
    files = " ".join(str(path) for path in paths)
    return "\n".join([
        f"read_slang --top {top} {files}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -o stat.txt stat -liberty {liberty}",
    ]) + "\n"


def sources_of(names):
    paths = [ROOT / "rtl" / name for name in names]
    for path in paths:
        if not path.is_file():
            raise SynthError(f"missing source {path}")
    return paths


def start(top, sources, folder, liberty):
    """Start Yosys on one top in its own folder; returns the process."""
    if shutil.which("yosys") is None:
        raise SynthError("yosys is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("stat.txt", "yosys.log", "yosys.out"):
        (folder / name).unlink(missing_ok=True)
    (folder / "synth.ys").write_text(script(top, sources, liberty))
    environment = dict(os.environ, YOSYS_MAX_THREADS="1")
    with open(folder / "yosys.out", "w") as output:
        return subprocess.Popen(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=environment)


def last_pass(log):
    """Title of the last pass that a Yosys log has begun."""
    try:
        with open(log, "rb") as handle:
            handle.seek(0, os.SEEK_END)
            handle.seek(max(0, handle.tell() - 65536))
            tail = handle.read().decode(errors="replace")
    except OSError:
        return "starting"
    found = re.findall(r"(?m)^[\d.]+ Executing (\S+) pass", tail)
    return found[-1] if found else "starting"


def failure_text(folder):
    """Error lines of a failed run, or the end of its output."""
    lines = []
    for name in ("yosys.log", "yosys.out"):
        path = pathlib.Path(folder) / name
        if path.is_file():
            lines += path.read_text(errors="replace").splitlines()
    errors = [line for line in lines if "ERROR" in line or line.startswith("error")]
    return "\n".join(errors[-10:] or lines[-20:])


def wait(jobs):
    """Wait for every (name, top, folder, process); returns {name: CPU seconds}.

    Stops the others when one fails.
    """
    running = {name: (top, folder, process) for name, top, folder, process in jobs}
    cpu = {}
    begun = time.monotonic()
    shown = begun
    try:
        while running:
            for name in list(running):
                top, folder, process = running[name]
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid == 0:
                    continue
                process.returncode = os.waitstatus_to_exitcode(status)
                del running[name]
                cpu[name] = usage.ru_utime + usage.ru_stime
                if process.returncode != 0:
                    raise SynthError(f"yosys failed on {top} (exit {process.returncode}) in {folder}:\n"
                                     + failure_text(folder))
                say(f"synth: {top} done, {cpu[name]:.1f} CPU s")
            if running and time.monotonic() - shown >= PROGRESS_S:
                shown = time.monotonic()
                say("synth: " + ", ".join(f"{top} at {last_pass(folder / 'yosys.log')}"
                                          for top, folder, _ in running.values())
                    + f" after {shown - begun:.0f} s")
            if running:
                time.sleep(POLL_S)
    finally:
        for top, folder, process in running.values():
            if process.returncode is None:
                process.kill()
                process.wait()
    return cpu


# stat report

def parse_stat(text, top, library):
    """Cells, area, flops and latches of one flattened top from Yosys' stat report with a Liberty file."""
    modules = re.findall(r"(?m)^=== (\S+) ===\s*$", text)
    if not modules:
        raise SynthError("stat report holds no module")
    if modules != [top]:
        raise SynthError(f"stat report holds {', '.join(modules)}, expected {top} alone")
    lines = text.splitlines()
    totals = [index for index, line in enumerate(lines) if re.match(r"^\s*\S+(\s+\S+)?\s+cells\s*$", line)]
    if len(totals) != 1:
        raise SynthError(f"stat report of {top} has {len(totals)} cell count lines, expected one")
    counted = re.match(r"^\s*(\d+)\s", lines[totals[0]])
    if not counted:
        raise SynthError(f"stat report of {top} has a garbled cell count: {lines[totals[0]].strip()!r}")
    cells = int(counted.group(1))
    types = {}
    for line in lines[totals[0] + 1:]:
        row = re.match(r"^\s+(\d+)\s+(?:\S+\s+)?([\w$\\.]+)\s*$", line)
        if not row:
            break
        types[row.group(2)] = types.get(row.group(2), 0) + int(row.group(1))
    if sum(types.values()) != cells:
        raise SynthError(f"stat report of {top} counts {cells} cells but lists {sum(types.values())}")
    area = re.findall(r"(?m)^\s*Chip area for module '\\?(\S+?)': ([-+0-9.eE]+)\s*$", text)
    if len(area) != 1 or area[0][0] != top:
        raise SynthError(f"stat report of {top} has no chip area line for it")
    try:
        area_um2 = float(area[0][1])
    except ValueError:
        raise SynthError(f"stat report of {top} has a garbled chip area {area[0][1]!r}") from None
    flops = latches = 0
    unmapped = []
    for name, count in types.items():
        kind = library.get(name)
        if kind == "flop":
            flops += count
        elif kind == "latch" or UNMAPPED_LATCH.match(name):
            latches += count
        elif name in IGNORED:
            cells -= count
        elif kind is None:
            unmapped.append(f"{count} {name}")
    if unmapped:
        raise SynthError(f"{top} holds cells that are not in the library: {', '.join(unmapped)}")
    if cells <= 0 or area_um2 <= 0:
        raise SynthError(f"{top} synthesised to nothing ({cells} cells, {area_um2} um2)")
    return {"cells": cells, "area_um2": area_um2, "flops": flops, "latches": latches}


def read_stat(path, top, library):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SynthError(f"no stat report {path}")
    return parse_stat(path.read_text(errors="replace"), top, library)


# bench

def synthesise(tops, folder, liberty):
    """Run Yosys on every (name, top, sources) side by side; returns {name: counts and cpu_s}."""
    library = library_cells(liberty)
    folder = pathlib.Path(folder)
    jobs = []
    try:
        for name, top, sources in tops:
            say(f"synth: {top} from {len(sources)} files in {folder / name}")
            jobs.append((name, top, folder / name, start(top, sources, folder / name, liberty)))
    except BaseException:
        for _, _, _, process in jobs:
            process.kill()
            process.wait()
        raise
    cpu = wait(jobs)
    results = {}
    for name, top, run, _ in jobs:
        results[name] = read_stat(run / "stat.txt", top, library)
        results[name]["cpu_s"] = cpu[name]
        say(f"synth: {top} {results[name]['cells']} cells, {results[name]['area_um2']:.0f} um2, "
            f"{results[name]['flops']} flops, {results[name]['latches']} latches")
    return results


def figures(results):
    """Each top's figures under its name, the larger latch count and the total CPU."""
    if not results:
        raise SynthError("no top was synthesised")
    printed = {}
    for name, counts in results.items():
        for key in ("cells", "area_um2", "flops", "latches", "cpu_s"):
            printed[f"{name}_{key}"] = counts[key]
    printed["latches"] = measure.worst([counts["latches"] for counts in results.values()], key="max")[0]
    printed["cpu_s"] = sum(counts["cpu_s"] for counts in results.values())
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Both logic tops through Yosys on the kit's slow library")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/synth)")
    parser.add_argument("--top", action="append", choices=[name for name, _, _ in TOPS],
                        help="only these tops (default both)")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "synth").resolve()
    chosen = [entry for entry in TOPS if not arguments.top or entry[0] in arguments.top]
    try:
        tops = [(name, top, sources_of(names)) for name, top, names in chosen]
        results = synthesise(tops, folder, library_path())
        text = measure.format_figures(figures(results))
    except (SynthError, measure.MeasureError, OSError) as error:
        say(f"synth bench failed: {error}")
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
