"""Logic bench: model tables to simulator files, the Verilator run and the reference lane."""

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from sikir import model, prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
# sources of each die's top, which the benches and the synthesis bench read
RX_RTL = ("sikir_prbs.sv", "sikir_rx_fifo.sv", "sikir_trim_search.sv", "sikir_run_finder.sv", "sikir_rx_engine.sv",
          "sikir_rx_lane.sv", "sikir_rx.sv")
TX_RTL = ("sikir_prbs.sv", "sikir_tx.sv")
RTL = RX_RTL + tuple(name for name in TX_RTL if name not in RX_RTL)
BENCH = "sikir_bench.sv"
NOISE_POINTS = 65536
REFERENCE_LANE = 4
COARSE_CODES = 31

# offset search limits at reset (register CAL)
MID_LIMIT = 8
GAP_LIMIT = 8

# words counted at each code in the tie case, and the margin its placement needs
TIE_WORDS = 64
TIE_SIGMAS = 3.0

# case, corner, seed
CASES = (
    ("train", "tt", 11), ("train", "ss", 12), ("train", "ff", 13),
    ("offset", "tt", 21), ("not_idle", "tt", 22), ("stuck", "tt", 23),
    ("coarse", "ss", 25), ("tie", "tt", 26),
    ("scan", "tt", 71), ("scan", "ss", 72), ("scan", "ff", 73), ("scan_clip", "tt", 74), ("scan_closed", "tt", 75),
    ("drift", "tt", 31), ("drift", "ss", 32), ("drift", "ff", 33),
    ("timeout", "tt", 24), ("timer", "tt", 41),
    ("windows", "tt", 61), ("fifo", "ss", 62), ("missed_window", "tt", 63), ("idle_start", "tt", 64),
    ("check_return", "tt", 65), ("tight_timeout", "tt", 66), ("missed_first", "tt", 67), ("largest_sweep", "tt", 68),
)


class LogicError(RuntimeError):
    pass


def say(text):
    print(str(text).replace("=", " to "), file=sys.stderr, flush=True)


# tables

def load_table(path):
    """Read and check one corner's model table."""
    try:
        return model.load_table(path)
    except model.ModelError as error:
        raise LogicError(str(error)) from None


def check_coarse(table):
    """The preamplifier's coarse offset steps: 31 numbers, codes -15..15, in the sense of trim_mv."""
    if "coarse_mv" not in table:
        raise LogicError("model table has no 'coarse_mv'")
    try:
        coarse = np.asarray(table["coarse_mv"], dtype=float)
    except (TypeError, ValueError) as error:
        raise LogicError(f"model table 'coarse_mv' is not numeric: {error}") from None
    if coarse.shape != (COARSE_CODES,):
        raise LogicError(f"model table 'coarse_mv' has shape {coarse.shape}, expected ({COARSE_CODES},)")
    if not np.all(np.isfinite(coarse)):
        raise LogicError("model table 'coarse_mv' holds a value that is not finite")
    trim = np.asarray(table["trim_mv"], dtype=float)
    step = np.diff(coarse)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise LogicError("coarse_mv must be monotonic")
    if np.sign(step[0]) != np.sign(trim[-1] - trim[0]):
        raise LogicError("coarse_mv must move with the code the way trim_mv does")
    return coarse


def write_bench_files(table, folder, corner):
    """The table as plain numbers for the bench, and the noise and PRBS files."""
    check_coarse(table)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{table['ui_ps']} {table['noise_mv']} {len(table['phase_ps'])} "
             f"{len(table['cursors_mv'][0])} {table['cursor_first']}",
             " ".join(f"{value:.6g}" for value in table["phase_ps"])]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in table["cursors_mv"]]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in table["neighbour_mv"]]
    lines.append(" ".join(f"{value:.6g}" for value in table["clock_neighbour_mv"]))
    lines.append(f"{table['offset_mv']['a']:.6g} {table['offset_mv']['b']:.6g}")
    lines.append(" ".join(f"{value:.6g}" for value in table["trim_mv"]))
    lines.append(" ".join(f"{value:.6g}" for value in table["coarse_mv"]))
    lines.append(" ".join(f"{value:.6g}" for value in table["code_delay_ps"]))
    path_delay = table["path_delay_ps"]
    lines.append(f"{table['code0_phase_ps']:.6g} {path_delay['fast']:.6g} "
                 f"{path_delay['nominal']:.6g} {path_delay['slow']:.6g}")
    target = folder / f"model_{corner}.txt"
    target.write_text("\n".join(lines) + "\n")

    # standard normal quantiles in thousandths, drawn by index in the bench
    from scipy.special import ndtri
    quantile = ndtri((np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS)
    (folder / "noise.txt").write_text("\n".join(str(int(round(1000 * value))) for value in quantile) + "\n")

    reference = list(prbs.prbs7(254)) + list(prbs.prbs15(512))
    (folder / "prbs.txt").write_text(" ".join(str(int(bit)) for bit in reference) + "\n")
    return target


# reference model of the eye and of the RTL's choice

def lane_cursors(table, phi_ps):
    """Cursors, neighbour cursors and clock offset at aperture phase phi, and the whole-bit part."""
    ui = float(table["ui_ps"])
    phase = np.asarray(table["phase_ps"], dtype=float)
    cursors = np.asarray(table["cursors_mv"], dtype=float)
    neighbour = np.asarray(table["neighbour_mv"], dtype=float)
    clock = np.asarray(table["clock_neighbour_mv"], dtype=float)
    whole = math.floor(phi_ps / ui)
    position = (phi_ps - whole * ui) / (phase[1] - phase[0])
    index = min(int(position), phase.size - 1)
    fraction = min(position - index, 1.0)

    def shifted(rows):
        # past the last point the next bit at phase 0
        return np.append(rows[0, 1:], 0.0)

    high_own = cursors[index + 1] if index + 1 < phase.size else shifted(cursors)
    high_neighbour = neighbour[index + 1] if index + 1 < phase.size else shifted(neighbour)
    high_clock = clock[index + 1] if index + 1 < phase.size else clock[0]
    own = cursors[index] + fraction * (high_own - cursors[index])
    other = neighbour[index] + fraction * (high_neighbour - neighbour[index])
    offset = clock[index] + fraction * (high_clock - clock[index])
    return own, other, offset, whole


def eye_map(table, skew_ps=0.0, drift_ps=0.0, residual_mv=0.0, neighbours=2):
    """Per deskew code: 1 in a true eye, -1 in an inverted eye, 0 closed.

    A code is open when the largest cursor clears the others, the neighbours and
    the residual offset for every pattern by three noise sigmas.
    """
    threshold = 3.0 * float(table["noise_mv"])
    classes = np.zeros(128, dtype=int)
    for code in range(128):
        phi = float(table["code0_phase_ps"]) + float(table["code_delay_ps"][code]) + skew_ps + drift_ps
        own, other, _, _ = lane_cursors(table, phi)
        spread = np.abs(own).sum() + neighbours * np.abs(other).sum() + abs(residual_mv)
        worst = 2 * np.abs(own) - spread
        best = int(np.argmax(worst))
        if worst[best] > threshold:
            classes[code] = 1 if own[best] > 0 else -1
    return classes


def runs(flags):
    """(start, end) of every run of true flags."""
    found, start = [], None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            found.append((start, index - 1))
            start = None
    return found


def choose_eye(passes, tolerance=3, min_width=3):
    """The RTL's choice, made as the codes go by: of the runs within tolerance of the
    widest seen so far, the one with most room both ways (the first on a tie).

    A new widest run drops a best that falls out of tolerance, and a run passed
    over earlier is not recalled, so this can differ from choose_eye_two_pass:
    a narrow run with much room beats a wider one, and a later, wider still run
    then leaves only itself. Returns (start, end, centre) or None when no run passes.
    """
    best, widest = None, 0
    for start, end in runs(passes):
        width = end - start + 1
        room = min(start, 127 - end)
        widest = max(widest, width)
        holds = best is not None and best[3] + tolerance >= widest
        if width >= min_width and width + tolerance >= widest and (not holds or room > best[0]):
            best = (room, start, end, width)
    if best is None:
        return None
    return best[1], best[2], (best[1] + best[2]) // 2


def choose_eye_two_pass(passes, tolerance=3, min_width=3):
    """The same rule with every run known first: among runs within tolerance of the widest, the most room."""
    candidates = runs(passes)
    if not candidates:
        return None
    widest = max(end - start + 1 for start, end in candidates)
    best = None
    for start, end in candidates:
        width = end - start + 1
        room = min(start, 127 - end)
        if width >= min_width and width + tolerance >= widest and (best is None or room > best[0]):
            best = (room, start, end)
    if best is None:
        return None
    return best[1], best[2], (best[1] + best[2]) // 2


def inverted_spacing(inverted, centre, min_width=3):
    """Codes from the centre to the nearest whole inverted eye, or None.

    The RTL keeps the last whole inverted eye below the chosen run and the first
    above it, which gives the same distance.
    """
    distances = [abs((start + end) // 2 - centre) for start, end in runs(inverted)
                 if end - start + 1 >= min_width and start > 0 and end < 127]
    return min(distances) if distances else None


def nearest_run(passes, target):
    """A scan row's run: the one holding the target code, else the nearest (the first on a tie), or None."""
    best = None
    for start, end in runs(passes):
        distance = start - target if target < start else target - end if target > end else 0
        if best is None or distance < best[0]:
            best = (distance, start, end)
    return None if best is None else best[1:]


def find_runs(outcomes, tolerance=3, min_width=3, target=None):
    """The run finder on one map of 128 outcomes (0 failing, 1 passing, 2 inverted).

    Returns (start, end, spacing): the chosen run, or the scan row's run when a
    target is given, and the spacing to the nearest whole inverted eye (None
    when there is none, and always None for a scan row); (None, None, None) when
    no run passes.
    """
    try:
        outcomes = np.asarray(outcomes)
        values = outcomes.astype(int)
    except (TypeError, ValueError):
        raise LogicError("outcomes must be numbers") from None
    if values.shape != (128,) or not np.array_equal(values, outcomes) or not np.isin(values, (0, 1, 2)).all():
        raise LogicError("outcomes must be 128 codes of 0, 1 or 2")
    if target is not None:
        if isinstance(target, bool) or not isinstance(target, (int, np.integer)) or not 0 <= target <= 127:
            raise LogicError("target must be a code from 0 to 127")
        chosen = nearest_run(values == 1, int(target))
        return (None, None, None) if chosen is None else (chosen[0], chosen[1], None)
    chosen = choose_eye(values == 1, tolerance, min_width)
    if chosen is None:
        return None, None, None
    return chosen[0], chosen[1], inverted_spacing(values == 2, chosen[2], min_width)


# offset search, as the RTL runs it

def _counts(values, decisions, name):
    try:
        counts = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LogicError(f"{name} must be numbers") from None
    if counts.ndim != 1 or counts.size < 2 or not np.all(np.isfinite(counts)):
        raise LogicError(f"{name} must be a list of at least two counts")
    if np.any(counts < 0) or np.any(counts > decisions):
        raise LogicError(f"{name} must lie between 0 and {decisions}")
    return counts


def offset_search(ones, decisions, pair_ones=None, mid_limit=MID_LIMIT, gap_limit=GAP_LIMIT):
    """The RTL's search on the ones counted at consecutive codes, lowest code first.

    ones are one StrongARM's counts of `decisions` each; with pair_ones (the other
    StrongARM's, for the coarse code) the steps are filed on the sum and mid codes on
    either. Returns (index, tie, flag): index the middle code, or the lower of the two
    middle ones when tie, and flag "", "not_idle" or "range".
    """
    if isinstance(decisions, bool) or not isinstance(decisions, (int, np.integer)) or decisions <= 0:
        raise LogicError("decisions must be a positive integer")
    ones = _counts(ones, decisions, "ones")
    pair = pair_ones is not None
    other = _counts(pair_ones, decisions, "pair_ones") if pair else np.zeros_like(ones)
    if other.shape != ones.shape:
        raise LogicError("ones and pair_ones must be counted at the same codes")
    total = (2 if pair else 1) * decisions
    both = ones + other
    low = np.nonzero(both * 10 <= total)[0]
    high = np.nonzero(both * 10 >= 9 * total)[0]

    def mid(counts):
        return (4 * counts >= decisions) & (4 * counts <= 3 * decisions)

    mids = int(np.sum(mid(ones) | (mid(other) if pair else False)))
    if low.size and high.size and low[-1] < high[0]:
        below, above = int(low[-1]), int(high[0])
    elif low.size and high.size and high[-1] < low[0]:
        below, above = int(high[-1]), int(low[0])
    else:
        return 0, False, "not_idle" if mids >= mid_limit else "range"
    if mids >= mid_limit or (not pair and above - below > gap_limit):
        return 0, False, "not_idle"
    return (below + above) // 2, (below + above) % 2 == 1, ""


def nearer_half(index, lower_ones, upper_ones, total):
    """Of the two middle codes index and index + 1, the one whose count is nearer half."""
    for value in (lower_ones, upper_ones):
        if not np.isfinite(value) or not 0 <= value <= total:
            raise LogicError(f"a count must lie between 0 and {total}")
    return index + 1 if abs(2 * upper_ones - total) < abs(2 * lower_ones - total) else index


def _ones(held_mv, noise_mv):
    from scipy.special import ndtr
    return ndtr(np.atleast_2d(np.asarray(held_mv, dtype=float)) / noise_mv)


def expected_search(held_mv, noise_mv, decisions):
    """The search on the expected counts of held values (one row a StrongARM, one column a code).

    Returns (index, kept, tie, flag, sigmas): the middle code index (the lower one on
    a tie), the one kept after the tie, whether the middle fell between two codes,
    the flag, and how many count sigmas every code's class and the tie's choice
    stand from changing.
    """
    ones = _ones(held_mv, noise_mv)
    index, tie, flag = offset_search(decisions * ones[0], decisions,
                                     decisions * ones[1] if len(ones) == 2 else None)
    fraction = ones.mean(axis=0)
    sigma = np.sqrt((ones * (1 - ones)).sum(axis=0) / (len(ones) ** 2 * decisions))
    edge = np.minimum(np.abs(fraction - 0.1), np.abs(fraction - 0.9))
    with np.errstate(divide="ignore", invalid="ignore"):
        sigmas = float(np.where(sigma > 0, edge / sigma, np.inf).min())
    if flag or not tie:
        return index, index, tie, flag, sigmas
    lower, upper = np.abs(2 * fraction[index:index + 2] - 1)
    spread = 2 * np.hypot(sigma[index], sigma[index + 1])
    sigmas = min(sigmas, abs(lower - upper) / spread if spread > 0 else np.inf)
    return index, index + int(upper < lower), tie, flag, sigmas


def tie_offsets(table, words=TIE_WORDS, sigmas=TIE_SIGMAS):
    """Offsets whose searches end between two codes, for the tie case.

    Each StrongARM carries the table's own offset plus the offsets placed here and
    counts `words` words at each code. "lower" and "upper" are shared offsets whose
    coarse search keeps the lower or the upper of its two middle codes; "fine" holds
    an offset each for the StrongARMs of a lane whose trim search keeps the lower
    middle code on A and the upper on B, and the lane's coarse code. Every class of
    every code, and each tie's choice, stands `sigmas` count sigmas from changing.
    """
    coarse = check_coarse(table)
    trim = np.asarray(table["trim_mv"], dtype=float)
    noise = float(table["noise_mv"])
    if noise <= 0:
        raise LogicError("noise_mv must be positive")
    decisions = 8 * words
    own = np.array([float(table["offset_mv"]["a"]), float(table["offset_mv"]["b"])])

    # coarse ties, both StrongARMs at the shared offset
    span = min(abs(coarse[0]), abs(coarse[-1]))
    best = {}
    for shared in np.arange(-span, span, 0.1):
        index, kept, tie, flag, score = expected_search(own[:, None] + shared + coarse[None, :], noise, decisions)
        if flag or not tie:
            continue
        side = "upper" if kept > index else "lower"
        if side not in best or score > best[side][0]:
            best[side] = (score, float(round(shared, 2)), kept - 15)
    for side in ("lower", "upper"):
        if side not in best or best[side][0] < sigmas:
            found = f"{best[side][0]:.1f}" if side in best else "none"
            raise LogicError(f"no shared offset gives a coarse tie kept at the {side} code by "
                             f"{sigmas} sigmas (best {found})")
    placed = {side: {"offset_mv": best[side][1], "code": best[side][2], "sigmas": round(float(best[side][0]), 2)}
              for side in ("lower", "upper")}

    # trim ties: A kept at its lower middle code, B at its upper, from the held value
    # that each trim search starts from; then a coarse code that the lane keeps there
    candidates = {0: [], 1: []}
    for slicer in (0, 1):
        for start in np.arange(-8.0, 8.0, 0.02):
            index, kept, tie, flag, score = expected_search(start + trim, noise, decisions)
            if not flag and tie and score >= sigmas and kept - index == slicer:
                candidates[slicer].append((score, float(start), kept - 31))
    pairs = []
    for first in sorted(candidates[0], reverse=True)[:15]:
        for second in sorted(candidates[1], reverse=True)[:15]:
            for code in range(-14, 15):
                drawn = np.array([first[1], second[1]]) - own - coarse[code + 15]
                _, kept, _, flag, score = expected_search((own + drawn)[:, None] + coarse[None, :], noise, decisions)
                if not flag and kept == code + 15:
                    pairs.append((min(first[0], second[0], score), tuple(drawn.round(2)), code, first[2], second[2]))
    if not pairs or max(pairs)[0] < sigmas:
        found = f"{max(pairs)[0]:.1f}" if pairs else "none"
        raise LogicError(f"no StrongARM offsets give trim ties kept at both middle codes by {sigmas} sigmas "
                         f"(best {found})")
    score, drawn, code, trim_a, trim_b = max(pairs)
    placed["fine"] = {"offset_a_mv": float(drawn[0]), "offset_b_mv": float(drawn[1]), "coarse": code,
                      "trim_a": trim_a, "trim_b": trim_b, "sigmas": round(float(score), 2)}
    return placed


# synthetic tables for development and tests

def synthetic_table(corner="tt", code_step_ps=None, lsb_mv=None, eye_sigma_ui=0.11, amplitude_mv=150.0,
                    crosstalk=0.04, coarse_mv=None):
    """A table with a known eye: BPM pulses integrated over half a UI.

    The coil current of one bit is on for the second half of its UI, smoothed
    with a Gaussian; the held value at aperture start f is i(f + UI/2) - i(f).
    """
    step = {"tt": 14.0, "ss": 22.0, "ff": 8.5}[corner] if code_step_ps is None else code_step_ps
    lsb = {"tt": 2.0, "ss": 2.2, "ff": 1.8}[corner] if lsb_mv is None else lsb_mv
    ui = 625.0
    phase = np.arange(0.0, ui, 5.0)
    first = -1
    count = 5

    from scipy.special import ndtr

    def current(time_ui):
        rise = ndtr((time_ui - 0.5) / eye_sigma_ui)
        fall = ndtr((time_ui - 1.0) / eye_sigma_ui)
        return rise - fall

    cursors = np.zeros((phase.size, count))
    for column in range(count):
        offset = first + column
        start = phase / ui - offset
        cursors[:, column] = amplitude_mv * (current(start + 0.5) - current(start))
    neighbour = crosstalk * cursors
    clock = 9.0 + 4.0 * np.sin(2 * np.pi * phase / ui)
    codes = np.arange(128)
    delay = step * codes * (1.0 + 0.0004 * (codes - 64) / 64)
    delay -= delay[0]
    trims = np.arange(-31, 32)
    trim = -lsb * trims * (1.0 + 0.03 * np.sin(trims / 5.0))
    coarse_step = {"tt": 8.0, "ss": 6.5, "ff": 9.0}[corner] if coarse_mv is None else coarse_mv
    coarse = synthetic_coarse(coarse_step)
    path = {"tt": (2933.0, 3320.0, 3736.0), "ss": (3210.0, 3650.0, 4160.0),
            "ff": (2720.0, 3050.0, 3420.0)}[corner]
    return {
        "generated_by": f"python3 -m sikir.logic --synthetic (generated, synthetic {corner})",
        "corner": corner,
        "ui_ps": ui,
        "noise_mv": 2.0,
        "jitter_ps": 4.0,
        "phase_ps": phase.tolist(),
        "cursor_first": first,
        "cursors_mv": cursors.round(4).tolist(),
        "neighbour_mv": neighbour.round(4).tolist(),
        "clock_neighbour_mv": clock.round(4).tolist(),
        "offset_mv": {"a": 0.8, "b": -0.6},
        "trim_mv": trim.round(4).tolist(),
        "coarse_mv": coarse.tolist(),
        "code_delay_ps": delay.round(3).tolist(),
        "code0_phase_ps": {"tt": 180.0, "ss": 90.0, "ff": 300.0}[corner],
        "path_delay_ps": dict(zip(("fast", "nominal", "slow"), path)),
    }


def synthetic_coarse(step_mv):
    """Coarse offsets of codes -15..15 with steps of about step_mv, a positive code adding a negative offset."""
    codes = np.arange(-15, 16)
    return (-step_mv * codes * (1.0 + 0.03 * np.sin(codes / 4.0))).round(4)


def write_synthetic(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        (folder / f"model_{corner}.json").write_text(json.dumps(synthetic_table(corner)) + "\n")
    return folder


# simulator

def build(folder):
    """Compile the bench once with Verilator."""
    folder = pathlib.Path(folder).resolve()
    if shutil.which("verilator") is None:
        raise LogicError("verilator is not on PATH")
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "tb" / BENCH)]
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise LogicError(f"missing source {source}")
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--unroll-count", "4", "--top-module", "sikir_bench", "-Mdir", str(folder / "obj"), "-o", "sikir_bench",
               "-CFLAGS", "-O1"] + sources
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError("verilator failed:\n" + result.stdout[-3000:] + result.stderr[-3000:])
    return folder / "obj" / "sikir_bench"


def run_case(binary, folder, case, corner, seed, trace=None, options=()):
    arguments = [str(binary), f"+case={case}", f"+tables=model_{corner}.txt", f"+seed={seed}"] + list(options)
    if trace:
        arguments.append(f"+trace={trace}")
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    found = re.findall(r"^failures = (\d+)$", result.stdout, flags=re.M)
    lines = [line for line in result.stderr.splitlines() if line.startswith("FAIL")]
    if result.returncode != 0 or len(found) != 1:
        raise LogicError(f"case {case} at {corner} did not finish (exit {result.returncode}):\n"
                         + result.stdout[-2000:] + result.stderr[-2000:])
    return int(found[0]), lines, result.stdout


def table_folder(tables):
    return pathlib.Path(tables) if tables else ROOT / "tables"


def prepare(folder, tables):
    """Bench files of every corner; returns the tables."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loaded = {}
    for corner in CORNERS:
        table = load_table(table_folder(tables) / f"model_{corner}.json")
        if table["corner"] != corner:
            raise LogicError(f"model_{corner}.json holds corner {table['corner']}")
        write_bench_files(table, folder, corner)
        loaded[corner] = table
    return loaded


def case_options(case, table):
    """Plusargs that a case takes from the table."""
    if case != "tie":
        return []
    placed = tie_offsets(table)
    fine = placed["fine"]
    say(f"logic: tie case shared offsets {placed['lower']['offset_mv']} mV (coarse {placed['lower']['code']}) and "
        f"{placed['upper']['offset_mv']} mV (coarse {placed['upper']['code']}), StrongARM offsets "
        f"{fine['offset_a_mv']} and {fine['offset_b_mv']} mV (coarse {fine['coarse']}, trims {fine['trim_a']} "
        f"and {fine['trim_b']})")
    return [f"+tie_words={TIE_WORDS}",
            f"+tie_lower_mv={placed['lower']['offset_mv']}", f"+tie_lower_code={placed['lower']['code']}",
            f"+tie_upper_mv={placed['upper']['offset_mv']}", f"+tie_upper_code={placed['upper']['code']}",
            f"+tie_fine_a_mv={fine['offset_a_mv']}", f"+tie_fine_b_mv={fine['offset_b_mv']}",
            f"+tie_fine_coarse={fine['coarse']}", f"+tie_trim_a={fine['trim_a']}", f"+tie_trim_b={fine['trim_b']}"]


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def bench(folder, tables=None, cases=CASES):
    """Every case of the logic bench; returns the count of failed checks."""
    start = time.process_time()
    loaded = prepare(folder, tables)
    options = {(case, corner): case_options(case, loaded[corner]) for case, corner, _ in cases}
    say("logic: compiling the bench")
    before = children_cpu()
    binary = build(folder)
    say(f"logic: build {children_cpu() - before:.1f} CPU s")
    failures = 0
    for case, corner, seed in cases:
        say(f"logic: case {case} at {corner}")
        before = children_cpu()
        count, lines, stdout = run_case(binary, folder, case, corner, seed, options=options[(case, corner)])
        say(f"logic: case {case} at {corner} {children_cpu() - before:.1f} CPU s, {count} failed checks")
        failures += count
        for line in lines:
            print(f"{line} ({corner})", file=sys.stderr)
        # margin scan rows, eye centre and training length
        for line in stdout.splitlines():
            if line.startswith(("scan ", "scan_centre ")):
                print(line)
            elif line.startswith("training_words "):
                print(f"{line} case {case} corner {corner}")
    children = os.times()
    return failures, time.process_time() - start + children.children_user + children.children_system


def reset_test(folder):
    """Both dies in Icarus: count output bits that are unknown during and after reset."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "tb" / "logic_reset.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "logic_reset.vvp", "-s", "logic_reset"] + sources,
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise LogicError("iverilog failed or warned:\n" + compiled.stdout[-3000:] + compiled.stderr[-3000:])
    result = subprocess.run(["vvp", "-n", "logic_reset.vvp"], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, flags=re.M)
    if result.returncode != 0 or len(found) != 1:
        raise LogicError("reset test did not finish:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    for line in result.stdout.splitlines():
        if "unknown output bits" in line:
            say(f"logic_reset: {line}")
    return int(found[0])


def parse_reference(stdout, lane=REFERENCE_LANE):
    for line in stdout.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "lane" and words[1] == str(lane) and "deskew" in words:
            values = dict(zip(words[2::2], words[3::2]))
            try:
                return {
                    "lane": lane,
                    "deskew": int(values["deskew"]),
                    "coarse": int(values["coarse"]),
                    "trim_a": int(values["trim_a"]),
                    "trim_b": int(values["trim_b"]),
                    "edges": [int(values["edge_low"]), int(values["edge_high"])],
                    "spacing": int(values["spacing"]),
                    "latency_bits": int(values["whole"]),
                    "phase_ps": float(values["phase_ps"]),
                }
            except KeyError as error:
                raise LogicError(f"the reference run printed no {error.args[0]} for lane {lane}") from None
            except ValueError as error:
                raise LogicError(f"the reference run printed a garbled code for lane {lane}: {error}") from None
    raise LogicError(f"the reference run printed no codes for lane {lane}")


def train_reference(tables_path, folder):
    """Train a lane with no drawn skew or offset on one corner's table and return its codes."""
    table = load_table(tables_path)
    check_coarse(table)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = table["corner"]
    write_bench_files(table, folder, corner)
    binary = build(folder)
    count, lines, stdout = run_case(binary, folder, "reference", corner, 51)
    if count:
        raise LogicError(f"reference lane at {corner} failed {count} checks: " + "; ".join(lines))
    codes = parse_reference(stdout)
    codes["corner"] = corner
    # the same choice on the eye without noise
    chosen = choose_eye(eye_map(table) == 1)
    codes["model_centre"] = chosen[2] if chosen else None
    say(f"logic: reference lane {codes['lane']} at {corner}: deskew {codes['deskew']}, coarse {codes['coarse']}, "
        f"trim_a {codes['trim_a']}, trim_b {codes['trim_b']} (noiseless eye centre {codes['model_centre']})")
    return codes


def plot(folder, tables=None, target=ROOT / "doc" / "plots" / "training_tt.png"):
    """Eye of the reference lane at tt, and the codes of three lanes through training and drift."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(folder)
    prepare(folder, tables)
    table = load_table(table_folder(tables) / "model_tt.json")
    binary = build(folder)
    count, _, _ = run_case(binary, folder, "drift", "tt", 31, trace="trace.txt")
    rows = np.loadtxt(folder / "trace.txt", ndmin=2)
    classes = eye_map(table)
    start, end, centre = choose_eye(classes == 1)

    figure, (eye, trace) = plt.subplots(1, 2, figsize=(9, 3.4), gridspec_kw={"width_ratios": [1, 2]})
    codes = np.arange(128)
    eye.fill_between(codes, 0, (classes == 1).astype(int), step="mid", color="tab:green", alpha=0.5, label="true eye")
    eye.fill_between(codes, 0, -(classes == -1).astype(int), step="mid", color="tab:red", alpha=0.5, label="inverted eye")
    eye.axvline(centre, color="k", linewidth=1, label=f"centre {centre}")
    eye.set_xlabel("deskew code")
    eye.set_yticks([])
    eye.set_title("reference lane, tt, no noise")
    eye.legend(fontsize=7, loc="lower left")
    for lane in (0, 7, 12):
        mine = rows[rows[:, 1] == lane]
        # edge probes last 25 words, sweep codes 41
        held = np.append(np.diff(mine[:, 0]), np.inf) >= 35
        trace.step(mine[held, 0] / 100.0, mine[held, 2], where="post", linewidth=0.8, label=f"lane {lane}")
    trace.set_xlabel("time (us)")
    trace.set_ylabel("deskew code (probes left out)")
    trace.set_ylim(0, 127)
    trace.set_title(f"sweep, training, drift fast to slow and back ({count} failed checks)")
    trace.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sikir logic bench on the model tables")
    parser.add_argument("--tables", help="folder of model_<corner>.json (default tables/)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/logic/<bench>)")
    parser.add_argument("--synthetic", metavar="FOLDER", help="write synthetic tables there and stop")
    parser.add_argument("--reference", metavar="CORNER", help="train the reference lane at one corner")
    parser.add_argument("--plot", action="store_true", help="write doc/plots/training_tt.png")
    parser.add_argument("--reset", action="store_true", help="reset test of both dies in Icarus")
    parser.add_argument("--case", action="append", help="run only these cases (name or name:corner)")
    arguments = parser.parse_args(argv)

    default = ROOT / "build" / "logic" / ("reset" if arguments.reset else "bench")
    folder = pathlib.Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or default).resolve()
    try:
        if arguments.synthetic:
            print(f"wrote {write_synthetic(arguments.synthetic)}")
            return 0
        if arguments.reference:
            codes = train_reference(table_folder(arguments.tables) / f"model_{arguments.reference}.json", folder)
            print(json.dumps(codes))
            return 0
        if arguments.reset:
            start = time.process_time()
            unknown = reset_test(folder)
            children = os.times()
            print(f"cpu_s = {time.process_time() - start + children.children_user + children.children_system:.1f}")
            print(f"unknown_outputs = {unknown}")
            return 0
        if arguments.plot:
            print(f"wrote {plot(folder, arguments.tables)}")
            return 0
        cases = CASES
        if arguments.case:
            cases = [entry for entry in CASES if entry[0] in arguments.case
                     or f"{entry[0]}:{entry[1]}" in arguments.case]
            if not cases:
                raise LogicError(f"no case matches {arguments.case}")
        failures, cpu = bench(folder, arguments.tables, cases)
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
