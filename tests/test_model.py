import importlib.util
import json
import math
import pathlib
import re

import numpy as np
import pytest

from sikir import eye, model, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)
UI = 625.0


def synthetic_table(main_peak=100.0, offset=0.4, lsb=2.2, drift=(3000.0, 3300.0, 3700.0)):
    """A table of the model's format with a trapezoid eye from 150 to 450 ps."""
    phases = np.arange(0.0, UI, 5.0)
    rise = np.clip((phases - 150.0) / 50.0, 0, 1)
    fall = np.clip((450.0 - phases) / 50.0, 0, 1)
    main = main_peak * np.minimum(rise, fall) - 40.0 * (1 - np.minimum(rise, fall))
    cursors = np.stack([np.zeros_like(main), main, 0.05 * main, np.zeros_like(main), np.zeros_like(main)], axis=1)
    neighbour = np.stack([np.zeros_like(main), 0.03 * main, np.zeros_like(main), np.zeros_like(main),
                          np.zeros_like(main)], axis=1)
    codes = np.arange(128)
    return {
        "generated_by": "tests", "corner": "tt", "ui_ps": UI, "noise_mv": 2.0, "jitter_ps": 4.0,
        "phase_ps": phases.tolist(), "cursor_first": -1, "cursors_mv": cursors.tolist(),
        "neighbour_mv": neighbour.tolist(), "clock_neighbour_mv": (5.0 * np.sin(2 * np.pi * phases / UI)).tolist(),
        "offset_mv": {"a": offset, "b": offset}, "trim_mv": (-lsb * np.arange(-31, 32)).tolist(),
        "coarse_mv": (-5.0 * np.arange(-15, 16)).tolist(),
        "code_delay_ps": (12.0 * codes).tolist(), "code0_phase_ps": 3 * UI + 10.0,
        "path_delay_ps": {"fast": drift[0], "nominal": drift[1], "slow": drift[2]},
    }


# distance of fresh tables from committed ones

def test_distance_of_a_table_from_itself_is_zero():
    table = synthetic_table()
    gap, _ = model.distance(table, table, 40, 40)
    assert gap == {"centre_error_codes": 0, "table_error_pct": 0.0}


def test_distance_catches_trim_step_offset_and_drift():
    committed = synthetic_table()
    gap, worst = model.distance(synthetic_table(lsb=2.2 * 1.1), committed, 41, 40)
    assert gap["table_error_pct"] == pytest.approx(10.0)
    assert worst == "trim_step"
    assert gap["centre_error_codes"] == 1
    gap, worst = model.distance(synthetic_table(drift=(3000.0, 3300.0, 3770.0)), committed, 40, 40)
    assert gap["table_error_pct"] == pytest.approx(10.0)
    assert worst == "drift"
    gap, worst = model.distance(synthetic_table(offset=8.0), synthetic_table(offset=4.0), 40, 43)
    assert gap["table_error_pct"] == pytest.approx(100.0)
    assert worst.startswith("offset")
    assert gap["centre_error_codes"] == 3


def test_distance_of_a_small_offset_is_taken_against_one_trim_step():
    gap, _ = model.distance(synthetic_table(offset=0.2), synthetic_table(offset=0.1), 40, 40)
    assert gap["table_error_pct"] == pytest.approx(100 * 0.1 / 2.2)


def test_distance_picks_the_largest_in_both_orders():
    committed = synthetic_table()
    one = synthetic_table(lsb=2.2 * 1.03, drift=(3000.0, 3300.0, 3756.0))
    other = synthetic_table(lsb=2.2 * 1.08, drift=(3000.0, 3300.0, 3721.0))
    assert model.distance(one, committed, 0, 0)[0]["table_error_pct"] == pytest.approx(8.0)
    assert model.distance(other, committed, 0, 0)[0]["table_error_pct"] == pytest.approx(8.0)
    assert model.distance(one, committed, 0, 0)[1] == "drift"
    assert model.distance(other, committed, 0, 0)[1] == "trim_step"


# committed and garbled tables

def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_table(tmp_path / "model_tt.json")


def test_garbled_table_is_an_error():
    with pytest.raises(model.ModelError):
        model.load_table(CASES / "model_garbled.json")


def test_table_without_a_key_is_an_error():
    with pytest.raises(model.ModelError):
        model.load_table(CASES / "model_missing_key.json")


@pytest.mark.parametrize("key, value", [("trim_mv", list(range(62))), ("code_delay_ps", [0.0] * 127),
                                        ("cursors_mv", [[1.0, 2.0]]), ("trim_mv", [0.0] * 63),
                                        ("offset_mv", {"a": 1.0})])
def test_table_of_the_wrong_shape_is_an_error(key, value):
    table = synthetic_table()
    table[key] = value
    with pytest.raises((model.ModelError, eye.EyeError)):
        model.check_table(table)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_tables_are_complete(corner):
    table = model.load_table(model.table_path(corner))
    assert table["corner"] == corner
    assert "generated" in table["generated_by"]
    assert table["noise_mv"] == 2.0 and table["jitter_ps"] == 4.0


# phase of a code and the eye centre

def test_code_phase_splits_whole_uis():
    table = synthetic_table()
    assert model.code_phase(table, 0) == (pytest.approx(10.0), 3)
    assert model.code_phase(table, 60) == (pytest.approx(10.0 + 720.0 - UI), 4)
    with pytest.raises(model.ModelError):
        model.code_phase(table, 128)


def test_centre_code_takes_the_widest_run_in_both_orders():
    table = synthetic_table()
    table["code0_phase_ps"] = 0.0
    table["code_delay_ps"] = list(np.arange(128) * 5.0)
    passing = np.zeros(625, dtype=bool)
    passing[100:200] = True                  # codes 20..39
    passing[400:450] = True                  # codes 80..89 and 205..214 ps later wraps
    code, run = model.centre_code(table, passing)
    assert run == (20, 39) and code == 29
    passing = np.zeros(625, dtype=bool)
    passing[100:150] = True
    passing[400:500] = True                  # codes 80..99 wider
    code, run = model.centre_code(table, passing)
    assert run == (80, 99) and code == 89


def test_centre_code_prefers_room_both_ways_when_runs_tie():
    table = synthetic_table()
    table["code0_phase_ps"] = 0.0
    table["code_delay_ps"] = list(np.arange(128) * 10.0)
    passing = np.zeros(625, dtype=bool)
    passing[0:100] = True                    # codes 0..9, 63..72, 125..127
    code, run = model.centre_code(table, passing)
    assert run == (63, 72)


def test_no_passing_code_is_an_error():
    with pytest.raises(model.ModelError):
        model.centre_code(synthetic_table(), np.zeros(625, dtype=bool))


# figures of a table

def test_figures_of_the_synthetic_eye():
    result, (fine, ber) = model.figures(synthetic_table())
    # 300 ps at 100 mV with 50 ps ramps, ISI 5 %, two neighbours 3 % each, 56 ps of jitter
    assert 0.3 < result["margin_ui"] < 0.45
    assert result["eye_height_mv"] == pytest.approx(100.0 - 5.0 - 6.0, abs=0.5)
    assert result["eye_centre_ps"] == pytest.approx(300.0, abs=3.0)
    assert result["trim_lsb_mv"] == pytest.approx(2.2)
    assert result["drift_ps"] == pytest.approx(700.0)
    smaller, _ = model.figures(synthetic_table(main_peak=50.0))
    assert smaller["margin_ui"] < result["margin_ui"] - 10 / UI
    assert smaller["eye_height_mv"] == pytest.approx(50.0 - 2.5 - 3.0, abs=0.5)


def test_eye_height_at_a_code_matches_the_cursors():
    table = synthetic_table()
    table["code0_phase_ps"] = 0.0
    table["code_delay_ps"] = list(np.arange(128) * 10.0)
    assert model.eye_height_mv(table, 30, (0, 0)) == pytest.approx(89.0, abs=0.1)
    assert model.eye_height_mv(table, 30, (0, 0), skew_ps=-250.0) < 0
    with pytest.raises(Exception):
        model.eye_height_mv(table, 30, (0, 40))
    with pytest.raises(model.ModelError):
        model.eye_height_mv(table, -1, (0, 0))


def test_eye_height_takes_the_lower_integrator():
    table = synthetic_table()
    table["code0_phase_ps"] = 0.0
    table["code_delay_ps"] = list(np.arange(128) * 10.0)
    table["ab_skew_ps"] = 260.0
    early = model.eye_height_mv(table, 18, (0, 0))
    table["ab_skew_ps"] = -260.0
    late = model.eye_height_mv(table, 42, (0, 0))
    assert early < 30 and late < 30


# margin at the residual offset, noise and jitter apart

def square_table(main_mv, noise_mv=2.0, jitter_ps=4.0):
    """A table whose held value is main_mv from 150 to 450 ps and -main_mv elsewhere, no interference."""
    table = synthetic_table()
    phases = np.asarray(table["phase_ps"])
    main = np.where((phases >= 150.0) & (phases < 450.0), main_mv, -main_mv)
    zeros = np.zeros_like(main)
    table["cursors_mv"] = np.stack([zeros, main, zeros, zeros, zeros], axis=1).tolist()
    table["neighbour_mv"] = np.zeros((phases.size, 5)).tolist()
    table["noise_mv"], table["jitter_ps"] = noise_mv, jitter_ps
    return table


def jitter_width_ui(jitter_ps, edges_ps=(147.5, 447.5)):
    # half the BER from one edge: 0.5 Q(d / sigma) = 1e-12
    reach = -float(eye.ndtri(2e-12)) * jitter_ps
    return (edges_ps[1] - edges_ps[0] - 2 * reach) / UI


def test_margin_takes_jitter_from_the_edges_and_noise_from_the_height():
    result, _ = model.figures(square_table(30.0))
    assert result["margin_ui"] == pytest.approx(jitter_width_ui(4.0), abs=3 / UI)
    # twice the jitter narrows the eye by 28 ps; twice the noise closes it at 8 mV of residual offset
    assert model.figures(square_table(30.0, jitter_ps=8.0))[0]["margin_ui"] == \
        pytest.approx(jitter_width_ui(8.0), abs=5 / UI)
    assert model.figures(square_table(30.0, noise_mv=4.0))[0]["margin_ui"] == 0.0
    assert model.figures(square_table(30.0, noise_mv=4.0, jitter_ps=2.0))[0]["margin_ui"] == 0.0


def test_margin_is_taken_at_the_residual_offset():
    # 20 mV clears 2 mV of noise by 10 sigma at zero offset, by 6 sigma at 8 mV
    result, _ = model.figures(square_table(20.0))
    assert result["margin_ui"] == 0.0
    assert result["margin_zero_offset_ui"] == pytest.approx(jitter_width_ui(4.0), abs=3 / UI)
    assert result["margin_best_ui"] >= result["margin_zero_offset_ui"]


def test_residual_margin_is_the_worse_sign_in_both_orders():
    table = square_table(30.0)
    wide = np.full(625, 1e-20)
    narrow = wide.copy()
    narrow[:300] = 1.0
    assert model.residual_margin(wide, narrow, table)[0] == pytest.approx(325 / UI)
    assert model.residual_margin(narrow, wide, table)[0] == pytest.approx(325 / UI)
    assert model.residual_margin(narrow, wide, table)[1] is narrow


def test_skew_and_drift_move_the_aperture_later():
    table = synthetic_table()
    table["code0_phase_ps"] = 0.0
    table["code_delay_ps"] = list(np.arange(128) * 10.0)
    # code 10 starts 100 ps into the UI, before the eye opens at 150 ps
    assert model.eye_height_mv(table, 10) < 0
    assert model.eye_height_mv(table, 10, skew_ps=200.0) > 80.0
    assert model.eye_height_mv(table, 10, skew_ps=-100.0) < 0
    assert model.eye_height_mv(table, 10, drift_ps=200.0) > 80.0
    assert model.code_phase(table, 10, skew_ps=30.0) == (pytest.approx(130.0), 0)
    assert model.code_phase(table, 10, skew_ps=-130.0) == (pytest.approx(595.0), -1)


# block-run readers and reductions

def test_receiver_origin_is_half_a_ui_before_the_current_rises():
    time = np.arange(0, 1.5e-9, 2e-12)
    pulse = -0.012 * np.clip((time - 600e-12) / 60e-12, 0, 1) * np.clip((950e-12 - time) / 60e-12, 0, 1)
    origin = blocks.receiver_origin_ps(time, pulse)
    assert origin == pytest.approx(630 + 186 - 312.5, abs=1.5)
    with pytest.raises(model.ModelError):
        blocks.receiver_origin_ps(time, np.zeros_like(time))


# integrator with state

def linear_integrator(gain_per_ps=0.004, samples=313, weight=None):
    """r(v, V) = gain v for any V, over an aperture of samples steps of 1 ps."""
    level = np.array([-1.0, 0.0, 1.0])
    held = np.array([-1.0, 1.0])
    rates = gain_per_ps * np.array([[-1.0, -1.0], [0.0, 0.0], [1.0, 1.0]])
    return model.Integrator(level, held, rates, np.ones(samples) if weight is None else weight)


def test_linear_integrator_holds_gain_times_area():
    integrator = linear_integrator()
    assert integrator.held(np.full(313, 0.1)) == pytest.approx(0.004 * 0.1 * 313)
    assert integrator.held(np.full((2, 3, 313), -0.05)) == pytest.approx(np.full((2, 3), -0.0626))
    with pytest.raises(model.ModelError):
        integrator.held(np.zeros(312))


def test_aperture_weight_favours_a_late_lobe():
    weight = np.concatenate([np.full(150, 0.5), np.full(150, 1.5)])
    integrator = linear_integrator(samples=300, weight=weight)
    early, late = np.zeros(300), np.zeros(300)
    early[20:120] = 0.2
    late[180:280] = 0.2
    assert integrator.held(early) == pytest.approx(0.004 * 0.2 * 100 * 0.5)
    assert integrator.held(late) == pytest.approx(0.004 * 0.2 * 100 * 1.5)


def test_held_value_compresses_with_its_state():
    # r = g v (1 - V / Vs): V(T) = Vs (1 - exp(-g v T / Vs))
    gain, limit, level = 0.004, 0.3, 0.2
    grid = np.linspace(-0.6, 0.6, 121)
    levels = np.array([-0.4, 0.0, 0.4])
    rates = gain * levels[:, None] * (1 - np.sign(levels)[:, None] * grid[None, :] / limit)
    integrator = model.Integrator(levels, grid, rates, np.ones(300))
    expected = limit * (1 - math.exp(-gain * level * 300 / limit))
    assert integrator.held(np.full(300, level)) == pytest.approx(expected, rel=0.01)
    assert integrator.held(np.full(300, -level)) == pytest.approx(-expected, rel=0.01)


def weighted_trajectories(levels, weight, gain=0.004, limit=0.5):
    """Held paths of a known integrator, r = g v / (1 + |v| / limit), at constant levels."""
    rate = gain * levels / (1 + np.abs(levels) / limit)
    return np.cumsum(rate[:, None] * weight[None, :], axis=1) - rate[:, None] * weight[None, :1]


def test_integrator_fit_recovers_weight_and_rate():
    weight = np.concatenate([np.linspace(0.0, 1.2, 80), np.full(220, 1.2), np.linspace(1.2, 0.0, 17)])
    weight *= 312.0 / weight.sum()
    levels = np.array([0.07, -0.07, 0.14, -0.14, 0.22, -0.22, 0.32, -0.32, 0.45, -0.45])
    integrator = model.fit_integrator(levels, weighted_trajectories(levels, weight), 312.0)
    assert integrator.weight[150] == pytest.approx(weight[150], rel=0.01)
    assert integrator.weight[40] == pytest.approx(weight[40], rel=0.05)
    # a 100 ps lobe at 450 mV late in the aperture, against the rate at the same level
    lobe = np.zeros(weight.size)
    lobe[200:300] = 0.45
    expected = 0.004 * 0.45 / (1 + 0.45 / 0.5) * weight[200:300].sum()
    assert integrator.held(lobe) == pytest.approx(expected, rel=0.01)
    assert integrator.held(-lobe) == pytest.approx(-expected, rel=0.01)


def test_integrator_fit_refuses_unpaired_or_garbled_levels():
    weight = np.ones(300)
    levels = np.array([0.07, -0.07, 0.14, -0.14])
    paths = weighted_trajectories(levels, weight)
    with pytest.raises(model.ModelError):
        model.fit_integrator(levels[:3], paths[:3], 300.0)
    with pytest.raises(model.ModelError):
        model.fit_integrator(levels, paths[:, :5], 300.0)
    garbled = paths.copy()
    garbled[1, 50] = math.nan
    with pytest.raises(model.ModelError):
        model.fit_integrator(levels, garbled, 300.0)
    with pytest.raises(model.ModelError):
        model.fit_integrator(levels, -paths, 300.0)


def test_weight_of_another_aperture_from_its_trajectory():
    integrator = linear_integrator(samples=300)
    # an aperture that starts 30 ps late and closes 20 ps early, on 20 mV
    weight = np.concatenate([np.zeros(30), np.ones(250), np.zeros(20)])
    path = np.cumsum(0.004 * 0.02 * weight)
    other = integrator.reweighted(0.02, path)
    assert other.weight.sum() == pytest.approx(250.0, abs=1.0)
    assert other.held(np.full(300, 0.1)) == pytest.approx(0.004 * 0.1 * 250, rel=0.01)
    # the level-0 part of the held value is taken out in proportion
    offset = integrator.reweighted(0.02, path + 0.001 * weight.cumsum() / 250, offset_v=0.001)
    assert offset.weight.sum() == pytest.approx(250.0, abs=1.0)
    with pytest.raises(model.ModelError):
        integrator.reweighted(-0.02, path)


def test_integrator_round_trips_through_its_table():
    integrator = linear_integrator(weight=np.linspace(0.5, 1.5, 313))
    again = model.Integrator.from_table(json.loads(json.dumps(integrator.to_table())))
    voltage = np.sin(np.arange(313) / 40.0) * 0.2
    assert again.held(voltage) == pytest.approx(integrator.held(voltage), rel=1e-4)
    with pytest.raises(model.ModelError):
        model.Integrator.from_table({"integrator_level_mv": [0.0, 1.0]})


# known answers through the front run's reader and the cursor fit

GAIN = 0.004          # V per V and ps of the linear integrator
APERTURE = 312.5
FRONT_START = 1400.0


def ramp_square(time, rises, width, vdd=1.2, edge=10.0):
    points, values = [0.0], [0.0]
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        values += [0.0, vdd, vdd, 0.0]
    return np.interp(time, points, values)


def doublet(time, at, amplitude=0.2):
    """BPM doublet at the preamplifier: a lobe 500 to 600 ps after the bit, the opposite one 812 to 912 ps,
    and a small tail a UI after the first lobe."""
    shifted = time - at
    return amplitude * (((shifted >= 500) & (shifted < 600)) * 1.0 - ((shifted >= 812) & (shifted < 912))
                        + 0.25 * ((shifted >= 1125) & (shifted < 1225)))


def front_file(path):
    """A front run of known answers: a linear integrator, one doublet of each sign, neighbours at a tenth."""
    time = np.arange(0.0, blocks.FRONT_STOP_PS + 2.0, 1.0)
    (first, first_sign), (second, second_sign) = blocks.VICTIM_AT_PS
    waves_ = {"victim": first_sign * doublet(time, first) + second_sign * doublet(time, second)}
    waves_["neighbour"] = 0.1 * (doublet(time, blocks.NEIGHBOUR_AT_PS[0]) + doublet(time, blocks.NEIGHBOUR_AT_PS[1]))
    waves_["clock"] = np.zeros_like(time)
    count = len(blocks.LEVELS_MV)
    starts = FRONT_START + UI * np.arange(count + 3)
    waves_["int_a"] = ramp_square(time, starts[::2], APERTURE)
    waves_["int_b"] = ramp_square(time, starts[1::2], APERTURE)
    waves_["clk_a"] = ramp_square(time, starts[::2] + APERTURE + 4.0, APERTURE)
    waves_["clk_b"] = ramp_square(time, starts[1::2] + APERTURE + 4.0, APERTURE)
    level = np.zeros_like(time)
    for index, millivolts in enumerate(blocks.LEVELS_MV):
        level[time >= FRONT_START + (index - 0.4) * UI] = 2e-3 * millivolts
    waves_["level"] = level
    waves_["level_p"] = 0.8 + level / 2
    for side, first_index in (("a", 0), ("b", 1)):
        held = np.zeros_like(time)
        for start in starts[first_index::2]:
            inside = (time >= start) & (time < start + APERTURE)
            after = (time >= start + APERTURE) & (time < start + UI)
            held[inside] = GAIN * np.cumsum(level[inside])
            held[after] = held[inside][-1] if inside.any() else 0.0
        waves_[f"level_{side}"] = held
        waves_[f"victim_{side}"] = np.zeros_like(time)
    waves_["clock_current"] = np.zeros_like(time)
    columns = []
    for name in blocks.FRONT_VECTORS:
        columns += [time * 1e-12, waves_[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def known_front(tmp_path_factory):
    path = front_file(tmp_path_factory.mktemp("front") / "front.txt")
    return blocks.read_front(path, 1.2, FRONT_START)


def test_front_reader_and_cursor_fit_give_the_cursors_worked_by_hand(known_front):
    front = known_front
    integrator = model.fit_integrator(front["trajectory_levels"], front["trajectories"], front["window_dc_ps"])
    assert integrator.held(np.full(integrator.samples, 0.1)) == pytest.approx(GAIN * 0.1 * APERTURE, rel=0.01)
    fit = model.fit_cursors(front["victim"], front["neighbours"], front["clock"], integrator,
                            np.array([480.0, 700.0]))
    # at 480 ps the aperture holds the whole first lobe (100 ps at 0.2 V), and the tail a UI later;
    # at 700 ps the whole opposite lobe
    assert fit["cursors"][0] == pytest.approx([0.0, 80.0, 20.0, 0.0, 0.0], abs=1.0)
    assert fit["cursors"][1] == pytest.approx([0.0, -80.0, 0.0, 0.0, 0.0], abs=1.0)
    for neighbour in fit["neighbours"]:
        assert neighbour[0] == pytest.approx([0.0, 8.0, 2.0, 0.0, 0.0], abs=0.2)
    assert fit["clock"] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert front["asymmetry"] == pytest.approx(0.0, abs=1e-6)


def test_integrator_check_is_signed_and_picks_the_larger_error():
    integrator = linear_integrator()
    wave = np.zeros(4000)
    wave[1000:1100] = 0.2            # held 80 mV on an aperture from 980
    wave[2000:2100] = -0.2           # held -80 mV on an aperture from 1980

    def front(one, zero):
        return {"victim_wave": wave, "held_offset": {"a": 0.001, "b": -0.001},
                "checks": [("a", 980.0, one + 0.001), ("b", 1980.0, zero - 0.001), ("a", 2980.0, 0.001)]}

    # the slicer held 10 % more than the model on the 1 and 5 % less on the 0
    check_mv, check_pct = blocks.integrator_check(front(0.088, -0.076), integrator)
    assert check_pct == pytest.approx(100 * (0.080 - 0.088) / 0.088)
    assert check_mv == pytest.approx(-8.0)
    check_mv, check_pct = blocks.integrator_check(front(0.084, -0.072), integrator)
    assert check_pct == pytest.approx(100 * (0.080 - 0.072) / 0.072)
    assert check_mv == pytest.approx(8.0)
    with pytest.raises(model.ModelError):
        blocks.integrator_check(front(-0.01, -0.072), integrator)


def linear_trips(step=2.0, side_offset={"a": 0.5, "b": -0.3}, hysteresis=-1.0):
    trips = {(side, code, previous): step * code + side_offset[side]
             for side, code, previous in blocks.trim_cases() if previous == -1}
    for side in "ab":
        trips[(side, 0, 1)] = side_offset[side] + hysteresis
    return trips


def test_trim_table_from_linear_thresholds():
    trim, offset, hysteresis = blocks.trim_table(linear_trips())
    # each code against code 0 of its own StrongARM, so the sides' offsets cancel
    assert trim.tolist() == pytest.approx((-2.0 * np.arange(-31, 32)).tolist())
    assert offset == pytest.approx({"a": 0.0, "b": 0.8})
    assert hysteresis == pytest.approx({"a": -1.0, "b": -1.0})
    # the carry from 15 to 16 is taken on one StrongARM, and a step back there is refused
    trips = linear_trips()
    side = next(side for side, code, previous in trips if code == 16)
    assert (side, 15, -1) in trips
    trips[(side, 16, -1)] = trips[(side, 15, -1)] - 1.0
    with pytest.raises(model.ModelError, match=f"StrongARM {side} is not monotonic: code 15"):
        blocks.trim_table(trips)
    # each side monotonic, the two together not
    trips = linear_trips()
    low_side, high_side = [next(side for side, code, _ in trips if code == wanted) for wanted in (-8, -4)]
    assert low_side != high_side
    trips[(high_side, -4, -1)] = trips[(high_side, 0, -1)] - 17.0
    with pytest.raises(model.ModelError, match="between the two"):
        blocks.trim_table(trips)


def test_trim_cases_give_each_side_its_code_0_after_both_decisions():
    cases = blocks.trim_cases()
    assert len(cases) == 2 * len(blocks.TRIM_SLICERS) and len(set(cases)) == len(cases)
    for side in "ab":
        assert (side, 0, -1) in cases and (side, 0, 1) in cases
    assert {code for _, code, previous in cases if previous == -1} == set(blocks.TRIM_CODES)
    assert {-31, -16, -15, 15, 16, 31} <= set(blocks.TRIM_CODES)


def trim_log(path, cases, low_mv=None, high_mv=None, kick_wrong=0):
    lines = []
    for number, (side, code, _) in enumerate(cases):
        name = f"{side}{number // 2}"
        low = (2.0 * code - 0.2) if low_mv is None else low_mv
        high = (2.0 * code + 0.2) if high_mv is None else high_mv
        lines += [f"held_low_{name} = {low / 1e3:.6e}", f"held_high_{name} = {high / 1e3:.6e}",
                  f"kick_wrong_{name} = {kick_wrong}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trim_log_with_a_missing_or_failed_value_fails(tmp_path):
    cases = blocks.trim_cases()
    good = trim_log(tmp_path / "good.log", cases)
    trips = blocks.read_trim(good, cases)
    assert trips[("a", 8, -1)] == pytest.approx(16.0)
    assert trips[("b", 0, 1)] == pytest.approx(0.0, abs=1e-9)
    missing = tmp_path / "missing.log"
    missing.write_text("\n".join(good.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(waves.WaveError):
        blocks.read_trim(missing, cases)
    # a search that saw only high decisions keeps its starting value of 9 V
    with pytest.raises(model.ModelError, match="only high"):
        blocks.read_trim(trim_log(tmp_path / "high.log", cases, low_mv=9000.0), cases)
    with pytest.raises(model.ModelError, match="only low"):
        blocks.read_trim(trim_log(tmp_path / "low.log", cases, high_mv=9000.0), cases)
    # low above high, and a bracket wider than the resolution
    with pytest.raises(model.ModelError, match="bracket"):
        blocks.read_trim(trim_log(tmp_path / "swapped.log", cases, low_mv=1.0, high_mv=0.5), cases)
    with pytest.raises(model.ModelError, match="bracket"):
        blocks.read_trim(trim_log(tmp_path / "wide.log", cases, low_mv=0.0, high_mv=5.0), cases)
    # a previous decision that did not follow its kick
    with pytest.raises(model.ModelError, match="not the forced one"):
        blocks.read_trim(trim_log(tmp_path / "kick.log", cases, kick_wrong=1), cases)


def test_level_of_inverts_the_integrator_transfer():
    transfer = (np.array([-0.1, 0.0, 0.1]), np.array([-0.25, 0.0, 0.25]))
    assert blocks.level_of(50.0, transfer) == pytest.approx(0.02)
    assert blocks.level_of(-125.0, transfer) == pytest.approx(-0.05)
    # the integrator's own offset is added back
    assert blocks.level_of(55.0, transfer, offset_mv=5.0) == pytest.approx(0.02)
    with pytest.raises(model.ModelError):
        blocks.level_of(10.0, (np.array([-0.1, 0.0, 0.1]), np.array([0.25, 0.0, -0.25])))


def slicer_instances(deck):
    """Instance lines by master, outside subcircuit definitions."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found.setdefault(nodes[-1], []).append(words)
    return found


def probes_of_slicers(deck, names):
    return {probe for name in names for probe in re.findall(rf"\b{name}\.(\w+)", deck)}


def test_trim_run_holds_its_inputs_on_whole_slicers():
    inputs = np.sort(np.append(np.asarray(blocks.LEVELS_MV[2:], dtype=float), 0.0)) / 1e3
    transfer = (2.5 * inputs, 6.25 * inputs)
    body, cases = blocks.trim_body(1.2, transfer)
    masters = slicer_instances(body)
    assert "strongarm" not in masters and "rx_integrator" not in masters
    slicers = masters["rx_slicer"]
    assert len(slicers) == len(blocks.TRIM_SLICERS) and cases == blocks.trim_cases()
    # trims of A and B as the pairs say, sign bit first
    first = blocks.TRIM_SLICERS[2]
    trims = slicers[2][9:21]
    assert trims[:6] == blocks.rails(blocks.trim_bits(first[0][0])).split()
    assert trims[6:] == blocks.rails(blocks.trim_bits(first[1][0])).split()
    # only the labelled held nets are probed
    assert probes_of_slicers(body, [words[0] for words in slicers]) == {"hold_ap", "hold_an", "hold_bp", "hold_bn"}
    # inputs from the slicers' own preamplifiers, each fed through the generator resistance
    assert all(words[1:3] == [f"outp{index}", f"outn{index}"] for index, words in enumerate(slicers))
    assert body.count(f" {blocks.INPUT_OHM}\n") >= 2 * len(slicers)
    # brackets carry each side's integrator offset, and each side checks its forced decision
    body, _ = blocks.trim_body(1.2, transfer, {"a": 10.0, "b": -10.0})
    low, high = blocks.search_range_mv(0)
    assert f"let lo_a0 = {blocks.input_of(low, transfer, 10.0):.6g}" in body
    assert f"let hi_b0 = {blocks.input_of(high, transfer, -10.0):.6g}" in body
    assert blocks.input_of(low, transfer, 10.0) != blocks.input_of(low, transfer, -10.0)
    assert "if qk_a0 > 0.6" in body and "if qk_a1 < 0.6" in body


def test_front_run_loads_every_preamplifier_with_a_slicer():
    time = np.arange(0.0, 1.5e-9, 2e-12)
    pulse = -0.012 * ((time > 600e-12) & (time < 900e-12))
    body = blocks.front_body(1.2, time, pulse)
    masters = slicer_instances(body)
    assert "strongarm" not in masters and "rx_integrator" not in masters
    assert len(masters["rx_slicer"]) == 4
    assert len(masters["rx_preamp"]) == 4
    names = [words[0] for words in masters["rx_slicer"]]
    assert probes_of_slicers(blocks.front_body(1.2, time, pulse) + " ".join(blocks.FRONT_VECTORS.values()), names) \
        <= {"hold_ap", "hold_an", "hold_bp", "hold_bn"}


def square(time, edges, high_first, vdd):
    level = np.full(time.shape, vdd if high_first else 0.0)
    for index, edge in enumerate(edges):
        value = 0.0 if (index % 2 == 0) == high_first else vdd
        level[time >= edge] = value
    return level


def write_clock_run(path, codes, vdd, freeze, wider=0.0, later=0.0):
    """A clock path run on a 1 ps grid: apertures 320 ps wide, one UI apart, but the first
    aperture of A is wider by `wider` and the first of B later by `later` (the start-up)."""
    time = np.arange(0.0, 12000.0, 1.0)
    reversals = np.arange(400.0, freeze + 300.0, UI / 2)         # last one falls at 4150
    current = np.ones_like(time) * 8e-3
    for index, at in enumerate(reversals):
        current[time >= at] = -8e-3 if index % 2 == 0 else 8e-3
    delays = {"ck": 250.0, "tap": 650.0, "dck0": 2650.0, "dck64": 3450.0, "dck127": 4250.0}
    waves_ = {"current": current}
    falling = reversals[::2]
    for name, delay in delays.items():
        waves_[name] = square(time, sorted(np.concatenate([falling + delay, falling + delay + UI / 2])), False, vdd)
    # i toggles on each dck64 rise; apertures start 390 ps after the dck64 rise
    starts = falling + delays["dck64"] + 390.0
    a_starts, b_starts = starts[::2], starts[1::2].copy()
    a_ends = a_starts + 320.0
    a_ends[0] += wider
    b_starts[0] += later
    waves_["int_a"] = square(time, sorted(np.concatenate([a_starts, a_ends])), False, vdd)
    waves_["int_b"] = square(time, sorted(np.concatenate([b_starts, b_starts + 320.0])), False, vdd)
    waves_["clk_a"] = square(time, sorted(np.concatenate([a_starts + 320, a_starts + 640.0])), False, vdd)
    waves_["i_ref"] = square(time, sorted(a_starts.tolist() + starts[1::2].tolist()), False, vdd)
    waves_["q_ref"] = square(time, sorted((a_starts + 320).tolist() + (starts[1::2] + 320).tolist()), False, vdd)
    # A's held value rises 0.1 mV a ps through each aperture on 20 mV, and is reset between
    waves_["held_ref"] = np.zeros_like(time)
    for start in a_starts:
        inside = (time >= start) & (time < start + 320.0)
        waves_["held_ref"][inside] = 1e-4 * (time[inside] - start)
        waves_["held_ref"][(time >= start + 320.0) & (time < start + 600.0)] = 0.032
    waves_["input_ref"] = np.full_like(time, 0.02)
    columns = []
    for name in blocks.clock_vectors(codes):
        columns += [time * 1e-12, waves_[name]]
    np.savetxt(path, np.column_stack(columns))


def test_clock_path_delays_from_the_last_edges(tmp_path):
    codes = (0, 64, 127)
    vdd = 1.2
    freeze = 4062.5
    path = tmp_path / "clock.txt"
    write_clock_run(path, codes, vdd, freeze)
    result = blocks.read_clock(path, codes, vdd, freeze)
    assert result["path_delay_ps"] == pytest.approx(3450.0 + 390.0, abs=1.0)
    assert result["line_ps"][127] - result["line_ps"][0] == pytest.approx(1600.0, abs=1.0)
    assert result["reversal_ps"] == pytest.approx(4150.0, abs=1.0)
    assert result["window_ps"] == pytest.approx(320.0, abs=1.0)
    assert result["ab_spacing_ps"] == pytest.approx(UI, abs=1.0)
    assert result["i_high_ps"] == pytest.approx(UI, abs=1.0)
    # the held trajectory runs from the aperture start to the StrongARM clock 320 ps later
    assert result["trajectory"].size == pytest.approx(321, abs=1)
    assert result["trajectory"][100] == pytest.approx(0.01, abs=2e-4)
    assert result["trajectory"][-1] == pytest.approx(0.032, abs=1e-3)
    assert result["trajectory_level"] == pytest.approx(0.02)


@pytest.mark.parametrize("wider, later", [(20.0, 10.0), (-20.0, -10.0)])
def test_clock_apertures_taken_after_the_start_up(tmp_path, wider, later):
    codes = (0, 64, 127)
    path = tmp_path / "clock.txt"
    write_clock_run(path, codes, 1.2, 4062.5, wider=wider, later=later)
    result = blocks.read_clock(path, codes, 1.2, 4062.5)
    assert result["window_ps"] == pytest.approx(320.0, abs=1.0)
    assert result["ab_spacing_ps"] == pytest.approx(UI, abs=1.0)


def test_clock_run_that_stops_early_fails(tmp_path):
    codes = (0, 64, 127)
    time = np.arange(0.0, 3000.0, 1.0)
    columns = []
    for _ in blocks.clock_vectors(codes):
        columns += [time * 1e-12, np.zeros_like(time)]
    path = tmp_path / "flat.txt"
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(model.ModelError):
        blocks.read_clock(path, codes, 1.2, 2000.0)


def test_garbled_front_run_fails():
    with pytest.raises(waves.WaveError):
        blocks.read_front(CASES / "wrdata_garbled.txt", 1.2, 1400.0)


def test_deck_at_another_temperature_replaces_every_setting():
    class Corner:
        header = ".lib models\n.option seed=1 temp=105 reltol=1e-3\n.temp 105\n.param vdd=1.14\n"
        netlist = "* blocks"
    deck = blocks.deck_at(Corner(), "title", "body", (), -40.0)
    assert deck.count(".temp") == 1 and ".temp -40" in deck
    assert "temp=105" not in deck and "reltol=1e-3" in deck
    assert ".temp 105" in blocks.deck_at(Corner(), "title", "body", ())


def test_split_pulse_is_refused():
    time = np.arange(0, 1.5e-9, 2e-12)
    main = -0.012 * ((time > 600e-12) & (time < 900e-12))
    blocks.check_pulse(time, main)
    echo = main + 0.003 * ((time > 1000e-12) & (time < 1200e-12))
    with pytest.raises(model.ModelError):
        blocks.check_pulse(time, echo)
