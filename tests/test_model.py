import importlib.util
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


# block-run readers and reductions

def test_receiver_origin_is_half_a_ui_before_the_current_rises():
    time = np.arange(0, 1.5e-9, 2e-12)
    pulse = -0.012 * np.clip((time - 600e-12) / 60e-12, 0, 1) * np.clip((950e-12 - time) / 60e-12, 0, 1)
    origin = blocks.receiver_origin_ps(time, pulse)
    assert origin == pytest.approx(630 + 186 - 312.5, abs=1.5)
    with pytest.raises(model.ModelError):
        blocks.receiver_origin_ps(time, np.zeros_like(time))


def test_integrator_rate_is_odd_and_per_ps():
    levels = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    held = np.array([-0.41, -0.21, 0.0, 0.19, 0.39])
    grid, rate = model.integrator_rate(levels, held, 100.0)
    assert grid.tolist() == pytest.approx([-0.2, -0.1, 0.0, 0.1, 0.2])
    assert rate.tolist() == pytest.approx([-0.004, -0.002, 0.0, 0.002, 0.004])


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
    transfer = (np.array([-0.2, 0.0, 0.2]), np.array([-0.5, 0.0, 0.5]))
    body, cases = blocks.trim_body(1.2, 0.96, transfer)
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
    # inputs through the preamplifier's load resistors, no ideal source on a slicer pin
    assert body.count(blocks.PREAMP_LOAD) == 2 * len(slicers)
    # brackets carry each side's integrator offset, and each side checks its forced decision
    body, _ = blocks.trim_body(1.2, 0.96, transfer, {"a": 10.0, "b": -10.0})
    low, high = blocks.search_range_mv(0)
    assert f"let lo_a0 = {blocks.level_of(low, transfer, 10.0):.6g}" in body
    assert f"let hi_b0 = {blocks.level_of(high, transfer, -10.0):.6g}" in body
    assert blocks.level_of(low, transfer, 10.0) != blocks.level_of(low, transfer, -10.0)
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


def test_clock_path_delays_from_the_last_edges(tmp_path):
    codes = (0, 64, 127)
    vdd = 1.2
    time = np.arange(0.0, 12000.0, 1.0)
    freeze = 4062.5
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
    waves_["int_a"] = square(time, sorted(np.concatenate([starts[::2], starts[::2] + 320.0])), False, vdd)
    waves_["int_b"] = square(time, sorted(np.concatenate([starts[1::2], starts[1::2] + 320.0])), False, vdd)
    waves_["clk_a"] = square(time, sorted(np.concatenate([starts[::2] + 320, starts[::2] + 640.0])), False, vdd)
    waves_["i_ref"] = square(time, sorted(starts[::2].tolist() + starts[1::2].tolist()), False, vdd)
    waves_["q_ref"] = square(time, sorted((starts[::2] + 320).tolist() + (starts[1::2] + 320).tolist()), False, vdd)
    names = list(blocks.clock_vectors(codes))
    path = tmp_path / "clock.txt"
    columns = []
    for name in names:
        columns += [time * 1e-12, waves_[name]]
    np.savetxt(path, np.column_stack(columns))
    result = blocks.read_clock(path, codes, vdd, freeze)
    assert result["path_delay_ps"] == pytest.approx(3450.0 + 390.0, abs=1.0)
    assert result["line_ps"][127] - result["line_ps"][0] == pytest.approx(1600.0, abs=1.0)
    assert result["reversal_ps"] == pytest.approx(4150.0, abs=1.0)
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
