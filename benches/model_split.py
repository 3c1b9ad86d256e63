#!/usr/bin/env python3
"""Model-to-lane eye height gap by block: phase, data, preamplifier and integrator, from a lane run and a model table."""

import argparse
import importlib.util
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sikir import eye, measure, model, prbs, spice, stimulus, waves  # noqa: E402
from sikir.bench import BenchError, edges, say  # noqa: E402
from sikir.transmit import START_NS, fit_pulse  # noqa: E402

spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

UI_PS = model.UI_PS
PULSE_BITS = 24


def height_at(table, phase_ps):
    """Model eye height (mV, eq. 10) at an aperture phase, either neighbour at its worst."""
    fine, cursors = eye.refine(table["cursors_mv"], table["phase_ps"], UI_PS, 1.0)
    _, neighbour = eye.refine(table["neighbour_mv"], table["phase_ps"], UI_PS, 1.0)
    height = eye.eye_height(cursors, table["cursor_first"], [neighbour, neighbour])
    return float(np.interp(phase_ps % UI_PS, np.append(fine, UI_PS), np.append(height, height[0])))


def plane_held(table, phase_ps, bits, neighbours, index):
    """Held values (mV) of the cursor plane (eq. 4) on the bits a lane sent, signed by each held bit.

    bits and neighbours are +-1 in the order sent; index holds the bit each aperture holds.
    """
    _, cursors = eye.refine(table["cursors_mv"], table["phase_ps"], UI_PS, 1.0)
    _, neighbour = eye.refine(table["neighbour_mv"], table["phase_ps"], UI_PS, 1.0)
    row = int(round(phase_ps % UI_PS)) % cursors.shape[0]
    first = int(table["cursor_first"])
    index = np.asarray(index)
    if index.min() + first < 0 or index.max() + first + cursors.shape[1] - 1 >= len(bits):
        raise BenchError("an aperture's cursors reach outside the bits sent")
    held = np.zeros(index.size)
    for column in range(cursors.shape[1]):
        lag = first + column
        held += cursors[row, column] * bits[index - lag]
        for sequence in neighbours:
            held += neighbour[row, column] * sequence[index - lag]
    return held * bits[index]


def integrated(integrator, time_ps, amp_v, starts_ps):
    """Held values (V) of eq. 2 on a recorded preamplifier output, one an aperture start."""
    starts = np.asarray(starts_ps, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or not np.isfinite(starts).all():
        raise BenchError("aperture starts must be a non-empty finite list")
    if starts.min() < time_ps[0] or starts.max() + integrator.samples - 1 > time_ps[-1]:
        raise BenchError("an aperture lies outside the recorded preamplifier output")
    samples = starts[:, None] + np.arange(integrator.samples)[None, :]
    return integrator.held(np.interp(samples, time_ps, amp_v))


def aperture_phase(starts_ps, bits_index, first_ps, origin_ps):
    """Phase (ps, eq. 11) of each aperture from its bit's receiver UI start.

    Bit k drives the coil from first_ps + k UI less the final mux delay, as the model's front
    run places its bits, and its receiver UI starts origin_ps after that.
    """
    return np.asarray(starts_ps, dtype=float) - (first_ps + np.asarray(bits_index) * UI_PS
                                                 - stimulus.MUX_DELAY_NS * 1e3 + origin_ps)


def split(model_at_code_mv, model_at_phase_mv, data_mv, integrated_mv, lane_mv):
    """The gap, model at the lane's code less the lane, in parts that add up to it.

    data_mv is the cursor plane on the lane's own bits at the lane's phase, which parts the
    worst case over all data from the preamplifier's response.
    """
    values = (model_at_code_mv, model_at_phase_mv, data_mv, integrated_mv, lane_mv)
    if not np.isfinite(values).all():
        raise BenchError(f"split of figures that are not finite: {values}")
    return {"phase_mv": model_at_code_mv - model_at_phase_mv,
            "data_mv": model_at_phase_mv - data_mv,
            "preamplifier_mv": data_mv - integrated_mv,
            "integrator_mv": integrated_mv - lane_mv,
            "gap_mv": model_at_code_mv - lane_mv}


def lane_sides(folder, corner):
    """The lane run's held values, apertures and preamplifier output, as the lane bench reads them."""
    folder = pathlib.Path(folder)
    vdd = float(spice.corners()[corner]["vdd"])
    pattern = prbs.prbs7(seed=0x3C, length=PULSE_BITS)
    first = stimulus.serial_latency_ns() * 1e-9 + START_NS * 1e-9
    pulse = waves.read_wrdata(folder / "pulse.txt", ["i_coil"])
    timing = lane.Timing(*fit_pulse(pulse["time"], pulse["i_coil"], pattern, first))
    wave = waves.read_wrdata(folder / "lane.txt", lane.LANE_VECTORS)
    result = lane.analyse(wave, lane.lane_pattern(), timing, vdd)
    time_ps = wave["time"] * 1e12
    sides = {}
    for side, (strobes, held, bits) in zip("ab", result["sides"]):
        strobes_ps = strobes * 1e12
        opens = edges(time_ps, wave[f"int_{side}"], vdd / 2, True)
        closes = edges(time_ps, wave[f"int_{side}"], vdd / 2, False)
        starts = np.array([opens[opens < at][-1] for at in strobes_ps])
        ends = np.array([closes[closes < at][-1] for at in strobes_ps])
        index = measure.sent_index(ends * 1e-12, timing.current, lane.UI)
        sides[side] = {"starts_ps": starts, "bits_index": index, "sign": 2.0 * bits - 1.0,
                       "held_v": np.interp(strobes_ps, time_ps, held)}
    sent = lane.lane_pattern()
    # the lane drives its neighbour coils the other way round from the victim's driver
    neighbours = [1.0 - 2.0 * np.asarray(bits) for bits in lane.neighbour_patterns(len(sent))]
    return {"time_ps": time_ps, "amp_v": wave["amp"], "first_ps": timing.first * 1e12, "sides": sides,
            "sent": 2.0 * np.asarray(sent) - 1.0, "neighbours": neighbours,
            "signal_mv": result["signal_mv"], "bits": result["bits"], "errors": result["errors"]}


def gap(run, table, code):
    """Model eye height at the lane's code against the lane's held signal, split by block."""
    integrator = model.Integrator.from_table(table)
    rows = {}
    for side, data in run["sides"].items():
        phases = aperture_phase(data["starts_ps"], data["bits_index"], run["first_ps"], table["receiver_origin_ps"])
        held = integrated(integrator, run["time_ps"], run["amp_v"], data["starts_ps"])
        rows[side] = {"phase_ps": float(np.mean(phases)), "phase_spread_ps": float(np.ptp(phases)),
                      "model_at_phase_mv": height_at(table, float(np.mean(phases))),
                      "data_mv": float(plane_held(table, float(np.mean(phases)), run["sent"], run["neighbours"],
                                                  data["bits_index"]).min()),
                      "integrated_mv": float((1e3 * held * data["sign"]).min()),
                      "lane_mv": float((1e3 * data["held_v"] * data["sign"]).min()),
                      "held_error_pct": float(100 * np.mean((held - data["held_v"]) / data["held_v"]))}
    worst = {key: min(row[key] for row in rows.values())
             for key in ("model_at_phase_mv", "data_mv", "integrated_mv", "lane_mv")}
    at_code = model.eye_height_mv(table, code)
    parts = split(at_code, worst["model_at_phase_mv"], worst["data_mv"], worst["integrated_mv"], worst["lane_mv"])
    parts.update(model_at_code_mv=at_code, lane_mv=worst["lane_mv"], error_pct=100 * parts["gap_mv"] / worst["lane_mv"])
    return parts, rows


def main(argv):
    parser = argparse.ArgumentParser(description="Model-to-lane eye height gap split by block at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lane", help="lane run folder (default build/lane/<corner>)")
    parser.add_argument("--table", help="model table (default the committed one)")
    parser.add_argument("--code", type=int, required=True, help="deskew code the lane ran at")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(args.lane or ROOT / "build" / "lane" / args.corner)
        table = model.load_table(args.table or model.table_path(args.corner))
        parts, rows = gap(lane_sides(folder, args.corner), table, args.code)
    except (BenchError, model.ModelError, eye.EyeError, spice.SpiceError, waves.WaveError, ValueError) as error:
        say(f"model split failed: {error}")
        return 1
    for side, row in rows.items():
        say(f"integrator {side}: " + ", ".join(f"{key} {value:.2f}" for key, value in row.items()))
    print(measure.format_figures(parts), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
