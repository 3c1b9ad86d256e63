"""Statistical eye model: integrator, cursors, table reader and figures of a table."""

import json
import math
import pathlib

import numpy as np

from sikir import eye
from sikir.bench import ROOT, UI, trim_bits

UI_PS = UI * 1e12
PHASE_STEP_PS = 5.0
CURSOR_FIRST = -1
CURSORS = 5
NOISE_MV = 2.0
JITTER_PS = 4.0
TABLE_KEYS = ("generated_by", "corner", "ui_ps", "noise_mv", "jitter_ps", "phase_ps", "cursor_first",
              "cursors_mv", "neighbour_mv", "clock_neighbour_mv", "offset_mv", "trim_mv", "code_delay_ps",
              "code0_phase_ps", "path_delay_ps")


class ModelError(RuntimeError):
    pass


# Integrator

def integrator_rate(levels, held, window_ps):
    """Held change per ps at each preamplifier level, made odd (V/ps against V)."""
    positive_side = levels > 0
    magnitude = np.abs(levels[positive_side])
    rate = []
    for value in magnitude:
        plus = np.interp(value, levels, held)
        minus = np.interp(-value, levels, held)
        rate.append(0.5 * (plus - minus) / window_ps)
    order = np.argsort(magnitude)
    magnitude, rate = magnitude[order], np.array(rate)[order]
    return np.concatenate([-magnitude[::-1], [0.0], magnitude]), np.concatenate([-rate[::-1], [0.0], rate])


# Cursors

def fit_cursors(victim, neighbours, clock, levels, rates, window_ps, phases_ps):
    """Linear cursors (mV) fitted over every data pattern of the victim and of each neighbour with it.

    The integrator's compression makes the held value slightly nonlinear in the bits, so the
    cursors are the least-squares plane through the exact held values of all patterns.
    """
    window = int(round(window_ps))
    offsets = [UI_PS * (CURSOR_FIRST + k) for k in range(CURSORS)]
    victim_parts = np.stack([eye.aperture_parts(victim, phases_ps, offset, window) for offset in offsets])
    patterns = eye.patterns(CURSORS)
    held = eye.held_values(patterns, victim_parts, levels, rates)
    cursors = patterns.T @ held / len(patterns)   # eq. 2
    residual = held - patterns @ cursors
    results = {"cursors": cursors.T * 1e3}

    main = cursors[-CURSOR_FIRST]
    inside = main > 0.5 * main.max()
    worst = float(np.abs(residual[:, inside]).max()) * 1e3
    joint = eye.patterns(2 * CURSORS)
    neighbour_tables = []
    for response in neighbours:
        parts = np.concatenate([victim_parts, np.stack([eye.aperture_parts(response, phases_ps, offset, window)
                                                       for offset in offsets])])
        held = eye.held_values(joint, parts, levels, rates)
        coefficients = joint.T @ held / len(joint)   # eq. 2
        residual = held - joint @ coefficients
        worst = max(worst, float(np.abs(residual[:, inside]).max()) * 1e3)
        neighbour_tables.append(coefficients[CURSORS:].T * 1e3)
    results["neighbours"] = neighbour_tables

    # clock coil: a periodic voltage of one UI, the same for every bit
    fixed = eye.aperture_parts(np.tile(clock, 3), phases_ps, 0.0, window)
    held = eye.held_values(patterns, victim_parts, levels, rates, fixed=fixed)
    results["clock"] = held.mean(axis=0) * 1e3
    results["fit_error_mv"] = worst
    return results


# Tables

def table_path(corner):
    return ROOT / "tables" / f"model_{corner}.json"


CORNERS = ("tt", "ss", "ff")
# the logic bench holds at most 1024 phases of at most 5 ps
LARGEST_PHASE_STEP_PS = 5.0
LARGEST_PHASES = 1024


def number(value, name):
    """A finite real number of a table."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def check_table(table):
    """A model table with every key of its format, of the right shapes."""
    if not isinstance(table, dict):
        raise ModelError("model table is not an object")
    missing = [key for key in TABLE_KEYS if key not in table]
    if missing:
        raise ModelError(f"model table lacks {', '.join(missing)}")
    if table["corner"] not in CORNERS:
        raise ModelError(f"model table names corner {table['corner']!r}, not one of {', '.join(CORNERS)}")
    try:
        ui = eye.positive(table["ui_ps"], "ui_ps")
        eye.positive(table["noise_mv"], "noise_mv")
        eye.positive(table["jitter_ps"], "jitter_ps")
        phases, step = eye.check_phases(table["phase_ps"], ui)
        if step > LARGEST_PHASE_STEP_PS + 1e-9 or phases.size > LARGEST_PHASES:
            raise ModelError(f"phase_ps must step by at most {LARGEST_PHASE_STEP_PS:g} ps in at most "
                             f"{LARGEST_PHASES} phases")
        first = table["cursor_first"]
        if isinstance(first, bool) or not isinstance(first, int):
            raise ModelError("cursor_first must be an integer")
        columns = len(table["cursors_mv"][0]) if table["cursors_mv"] else 0
        eye.check_cursors(table["cursors_mv"], "cursors_mv", columns)
        if not first <= 0 < first + columns:
            raise ModelError("cursor_first must put the main cursor inside cursors_mv")
        for key in ("cursors_mv", "neighbour_mv"):
            if len(table[key]) != phases.size:
                raise ModelError(f"{key} has {len(table[key])} rows for {phases.size} phases")
            eye.check_cursors(table[key], key, columns)
        eye.refine_values(table["clock_neighbour_mv"], table["phase_ps"], ui)
    except (TypeError, eye.EyeError) as error:
        raise ModelError(str(error)) from None
    trim = np.asarray(table["trim_mv"], dtype=float)
    if trim.shape != (63,) or not np.isfinite(trim).all() or not (np.all(np.diff(trim) > 0) or np.all(np.diff(trim) < 0)):
        raise ModelError("trim_mv must hold 63 finite monotonic values")
    delay = np.asarray(table["code_delay_ps"], dtype=float)
    if delay.shape != (128,) or not np.isfinite(delay).all() or delay[0] != 0 or np.any(np.diff(delay) <= 0):
        raise ModelError("code_delay_ps must hold 128 finite rising values from 0 at code 0")
    number(table["code0_phase_ps"], "code0_phase_ps")
    for key, names in (("offset_mv", ("a", "b")), ("path_delay_ps", ("fast", "nominal", "slow"))):
        if not isinstance(table[key], dict) or set(table[key]) != set(names):
            raise ModelError(f"{key} must hold exactly {', '.join(names)}")
        for name in names:
            number(table[key][name], f"{key} {name}")
    return table


def load_table(path):
    """The one reader of a model table: read, parsed and checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"model table {path} is missing")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"model table {path} is not JSON: {error}") from None
    return check_table(table)


# Figures of a table

FINE_PS = 1.0
THRESHOLDS_MV = np.arange(-10.0, 10.5, 1.0)
STEP_MV = 0.1


def eye_of(table, clock_lane=False, thresholds_mv=(0.0,)):
    """BER against phase (fine grid) and threshold for the reference lane, or a lane beside the clock coil.

    Threshold 0 is the trimmed slicer: the decision threshold exactly cancels the lane's offset.
    """
    ui = float(table["ui_ps"])
    fine, cursors = eye.refine(table["cursors_mv"], table["phase_ps"], ui, FINE_PS)
    _, neighbour = eye.refine(table["neighbour_mv"], table["phase_ps"], ui, FINE_PS)
    neighbours = [neighbour] if clock_lane else [neighbour, neighbour]
    offset = eye.refine_values(table["clock_neighbour_mv"], table["phase_ps"], ui, FINE_PS) if clock_lane else 0.0
    ber = eye.ber_map(cursors, table["cursor_first"], neighbours, offset, thresholds_mv,
                      table["noise_mv"], table["jitter_ps"], FINE_PS, STEP_MV)
    return fine, cursors, neighbours, ber


def both_sides(passing, table):
    """Phases that pass on integrator A and on B, whose aperture sits ab_skew_ps later."""
    shift = int(round(float(table.get("ab_skew_ps", 0.0)) / FINE_PS))
    return passing & np.roll(passing, -shift)


def code_phase(table, code, skew_ps=0.0, drift_ps=0.0):
    """Aperture phase of a deskew code within its UI (ps), and the whole UIs of latency."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 128:
        raise ModelError(f"deskew code must be an integer 0..127, got {code!r}")
    phase = table["code0_phase_ps"] + table["code_delay_ps"][code] + skew_ps + drift_ps   # eq. 9
    whole = math.floor(phase / table["ui_ps"])
    return phase - whole * table["ui_ps"], whole


def centre_code(table, passing_fine):
    """Deskew code at the centre of the widest run of passing codes, preferring room both ways (ties within 2)."""
    ok = []
    for code in range(128):
        phase, _ = code_phase(table, code)
        ok.append(bool(passing_fine[int(phase / FINE_PS) % passing_fine.size]))
    runs, start = [], None
    for code, good in enumerate(ok + [False]):
        if good and start is None:
            start = code
        elif not good and start is not None:
            runs.append((start, code - 1))
            start = None
    if not runs:
        raise ModelError("no deskew code passes on the model")
    widest = max(last - first + 1 for first, last in runs)
    near = [run for run in runs if run[1] - run[0] + 1 >= widest - 2]
    first, last = max(near, key=lambda run: (min(run[0], 127 - run[1]), run[1] - run[0]))
    return (first + last) // 2, (first, last)


def figures(table):
    """Margin, eye height, centre and supporting figures of one corner's table."""
    ui = float(table["ui_ps"])
    fine, cursors, neighbours, ber = eye_of(table, thresholds_mv=np.concatenate([[0.0], THRESHOLDS_MV]))
    trimmed = both_sides(ber[:, 0] < eye.TARGET_BER, table)
    best = both_sides(ber[:, 1:].min(axis=1) < eye.TARGET_BER, table)
    first, length = eye.open_run(trimmed)
    if length == 0:
        raise ModelError("the model eye is closed at BER 1e-12")
    centre_index = (first + length // 2) % fine.size
    centre = fine[centre_index]
    height = eye.eye_height(cursors, table["cursor_first"], neighbours)
    _, best_length = eye.open_run(best)
    clock_passing = both_sides(eye_of(table, clock_lane=True)[3][:, 0] < eye.TARGET_BER, table)
    code, run = centre_code(table, trimmed)
    main = cursors[centre_index, -table["cursor_first"]]
    crosstalk = sum(np.abs(item[centre_index]).sum() for item in neighbours)
    trim = np.asarray(table["trim_mv"])
    return {
        "margin_ui": length * FINE_PS / ui,
        "margin_best_ui": best_length * FINE_PS / ui,
        "margin_clock_lane_ui": eye.open_run(clock_passing)[1] * FINE_PS / ui,
        "eye_height_mv": float(height[centre_index]),
        "eye_centre_ps": float(centre),
        "centre_code": code,
        "centre_run_codes": run[1] - run[0] + 1,
        "main_cursor_mv": float(main),
        "crosstalk_pct": float(100 * crosstalk / main),
        "clock_offset_mv": float(eye.refine_values(table["clock_neighbour_mv"], table["phase_ps"], ui, FINE_PS)[centre_index]),
        "trim_lsb_mv": float(abs(trim[-1] - trim[0]) / 62),
        "drift_ps": float(table["path_delay_ps"]["slow"] - table["path_delay_ps"]["fast"]),
        "noise_mv": float(table["noise_mv"]),
        "jitter_ps": float(table["jitter_ps"]),
    }, (fine, ber[:, 0])


def distance(fresh, committed, fresh_centre, committed_centre):
    """How far fresh tables lie from committed ones: centre in codes, trim step, offset and drift in %.

    An offset near zero has no useful relative error, so its difference is taken against the
    larger of the committed offset and one trim step.
    """
    def step(table):
        trim = np.asarray(table["trim_mv"], dtype=float)
        return abs(trim[-1] - trim[0]) / 62

    def drift(table):
        return table["path_delay_ps"]["slow"] - table["path_delay_ps"]["fast"]

    if step(committed) <= 0 or drift(committed) == 0:
        raise ModelError("committed table has no trim step or no drift to compare with")
    errors = {"trim_step": abs(step(fresh) - step(committed)) / step(committed),
              "drift": abs(drift(fresh) - drift(committed)) / abs(drift(committed))}
    for side in ("a", "b"):
        scale = max(abs(committed["offset_mv"][side]), step(committed))
        errors[f"offset_{side}"] = abs(fresh["offset_mv"][side] - committed["offset_mv"][side]) / scale
    worst = max(errors, key=errors.get)
    return {"centre_error_codes": abs(fresh_centre - committed_centre),
            "table_error_pct": 100 * errors[worst]}, worst


def eye_height_mv(table, code, trims=(0, 0), skew_ps=0.0, drift_ps=0.0):
    """Model eye height (mV) at the deskew code a lane used, as the lane measures signal_mv.

    The smallest correctly signed held value over worst-case data on the victim and both
    neighbours, the lower of integrators A and B. Trims move the decision threshold, not the
    held value, so they are only checked against their range here.
    """
    check_table(table)
    for trim in trims:
        trim_bits(trim)
    ui = float(table["ui_ps"])
    fine, cursors = eye.refine(table["cursors_mv"], table["phase_ps"], ui, FINE_PS)
    _, neighbour = eye.refine(table["neighbour_mv"], table["phase_ps"], ui, FINE_PS)
    height = eye.eye_height(cursors, table["cursor_first"], [neighbour, neighbour])
    phase, _ = code_phase(table, code, skew_ps, drift_ps)
    sides = [phase, (phase + table.get("ab_skew_ps", 0.0)) % ui]
    return float(min(np.interp(side, np.append(fine, ui), np.append(height, height[0])) for side in sides))


def plot_bathtub(table, path, curve=None):
    """log10 BER against aperture phase at the trimmed threshold, with the margin marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if curve is None:
        fine, _, _, ber = eye_of(table)
        ber = ber[:, 0]
    else:
        fine, ber = curve
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(fine, np.log10(np.clip(ber, 1e-30, 1.0)), color="tab:blue", lw=1.0)
    axis.axhline(-12, color="k", lw=0.6, ls="--")
    axis.set_ylim(-20, 0)
    axis.set_xlim(0, table["ui_ps"])
    axis.set_xlabel("aperture start from the receiver UI start (ps)")
    axis.set_ylabel("log10 BER")
    axis.set_title(f"Model bathtub at {table['corner']}, {table['noise_mv']:g} mV rms noise, "
                   f"{table['jitter_ps']:g} ps rms jitter", fontsize=9)
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path

