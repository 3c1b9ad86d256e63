"""Offset bench: trim search, ramp flip and schedule on inputs with known answers."""

import importlib.util
import pathlib

import numpy as np
import pytest

from sikir import waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)


def test_trim_search_midway_between_clean_codes():
    ones = [0, 0, 0, 0.05, 0.4, 0.6, 0.95, 1, 1]
    assert offset.trim_search(ones) == (4, False)
    assert offset.trim_search([0, 0, 1, 1]) == (1, False)
    assert offset.trim_search([0, 0, 0, 1]) == (2, False)


def test_trim_search_uses_last_low_and_first_high():
    # a low code after the first high one moves the last low code, not the first high
    ones = [0, 0, 1, 0, 1, 1, 1]
    assert offset.trim_search(ones) == (2, False)
    assert offset.trim_search([0, 1, 0, 0, 1, 1]) == (2, False)


def test_trim_search_flags_end_of_range():
    assert offset.trim_search([0, 0, 0, 0]) == (3, True)
    assert offset.trim_search([1, 1, 1, 1]) == (0, True)
    assert offset.trim_search([0.5, 0.5, 0.5]) == (2, True)


def test_trim_search_refuses_garbled():
    with pytest.raises(offset.BenchError):
        offset.trim_search([0, 2, 1])
    with pytest.raises(offset.BenchError):
        offset.trim_search([0, np.nan, 1])
    with pytest.raises(offset.BenchError):
        offset.trim_search([1])


def test_scan_order_and_trim_words():
    assert offset.SCAN[0] == 31 and offset.SCAN[-1] == -31 and len(offset.SCAN) == offset.CODES
    assert offset.trim_bits(-5) == [1, 0, 0, 1, 0, 1]
    assert offset.trim_bits(12) == [0, 0, 1, 1, 0, 0]


def test_flip_on_rising_and_falling_ramps():
    delta = np.arange(-6.0, 6.1, 1.5)
    bits = (delta > 2.0).astype(int)
    assert offset.flip_mv(delta, bits, rising=True) == pytest.approx(2.25)
    down = delta[::-1]
    assert offset.flip_mv(down, (down > -1.0).astype(int), rising=False) == pytest.approx(-0.75)


def test_flip_out_of_range_and_bad_direction():
    delta = np.arange(-6.0, 6.1, 1.5)
    assert offset.flip_mv(delta, np.ones(delta.size, int), rising=True) is None
    assert offset.flip_mv(delta, np.zeros(delta.size, int), rising=True) is None
    with pytest.raises(offset.BenchError):
        offset.flip_mv(delta[::-1], np.ones(delta.size, int), rising=True)
    with pytest.raises(offset.BenchError):
        offset.flip_mv(delta, np.ones(3, int), rising=True)


def test_residual_midpoint_and_hysteresis():
    up = np.arange(-9.0, 9.1, 1.5)
    down = up[::-1]
    # threshold +3 mV, 1.5 mV of hysteresis each way: up flips near 3.75, down near 2.25
    threshold, hysteresis = offset.residual(up, (up > 3.5).astype(int), down, (down > 2.5).astype(int))
    assert threshold == pytest.approx(3.0)
    assert hysteresis == pytest.approx(1.5)
    # the same with the sign swapped
    threshold, _ = offset.residual(up, (up > -2.5).astype(int), down, (down > -3.5).astype(int))
    assert threshold == pytest.approx(-3.0)
    assert offset.residual(up, np.zeros(up.size, int), down, (down > 0).astype(int)) == (None, None)


def test_per_step_one_strobe_each():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    strobes = np.array([0.2, 1.3, 2.1])
    held, bits = offset.per_step(strobes, np.array([5.0, 6.0, 7.0]), np.array([0, 1, 1]), times)
    assert held.tolist() == [5.0, 6.0, 7.0] and bits.tolist() == [0, 1, 1]
    with pytest.raises(offset.BenchError):
        offset.per_step(np.array([0.2, 0.4, 2.1]), np.zeros(3), np.zeros(3, int), times)


def test_strobe_samples_read_decision_before_next_strobe():
    time = np.arange(0, 5e-9, 1e-12)
    held = 1e-3 * np.sin(time * 1e9)
    decided = np.where(time > 2.3e-9, 1.2, 0.0)
    strobes = np.array([1e-9, 2e-9, 3e-9])
    at, values, bits = offset.strobe_samples(time, held, decided, strobes, 0.6)
    assert at.tolist() == [1e-9, 2e-9]
    assert bits.tolist() == [0, 1]
    assert values[0] == pytest.approx(1e-3 * np.sin(1.0), rel=1e-3)


def test_schedule_steps_and_ramp():
    times = offset.strobe_grid_s(4)
    assert np.allclose(np.diff(times), offset.PERIOD)
    levels = offset.ramp_levels_mv()
    middle = len(levels) // 2
    assert levels[0] == -offset.RAMP_MV and levels[middle - 1] == offset.RAMP_MV
    assert np.all(np.diff(levels[:middle]) > 0) and np.all(np.diff(levels[middle:]) < 0)
    # the ramp reaches past the specification's 8 mV, so an offset beyond it cannot pass
    assert offset.RAMP_MV > 8.0


def test_staircase_holds_each_value_from_its_time():
    text = offset.staircase([0, 1, 1, 0], [0.0, 1e-9, 2e-9, 3e-9])
    tokens = text.replace("+", " ").split()
    at = np.array([float(token[:-1]) for token in tokens[0::2]])
    value = np.array([float(token) for token in tokens[1::2]])
    assert np.interp(0.5, at, value) == 0
    assert np.interp(1.5, at, value) == 1
    assert np.interp(2.5, at, value) == 1
    assert np.interp(3.5, at, value) == 0


def test_mismatch_header_names_the_kit_mismatch_libraries(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    header = offset.mismatch_header(7)
    assert "mos_tt_mismatch" in header and "res_typ_mismatch" in header and "cap_typ_mismatch" in header
    assert ".option seed=7" in header and ".option seed=1\n" not in header


def test_garbled_log_fails():
    with pytest.raises(waves.WaveError):
        waves.read_log(CASES / "offset_log_garbled.txt", ["trim_a", "trim_b", "flag_a", "flag_b"])
    with pytest.raises(waves.WaveError):
        waves.read_log(CASES / "offset_log_missing.txt", ["trim_a", "trim_b", "flag_a", "flag_b"])


def test_check_grid_and_levels():
    grid = offset.strobe_grid_s(5)
    offset.check_grid(grid[:-1] + 10e-12, grid)
    with pytest.raises(offset.BenchError):
        offset.check_grid(grid[:-1] + 60e-12, grid)
    with pytest.raises(offset.BenchError):
        offset.check_grid(grid[:-2], grid)
    strobes = np.sort(np.concatenate([grid, grid + offset.UI]))
    offset.check_levels(grid[:-1] + 150e-12, strobes)
    with pytest.raises(offset.BenchError):
        offset.check_levels(grid[:-1] + 300e-12, strobes)


def test_worst_residual_either_order_and_out_of_ramp():
    small = {"threshold_mv": -1.5, "span_mv": 9.2}
    large = {"threshold_mv": 6.0, "span_mv": 9.2}
    outside = {"threshold_mv": None, "span_mv": 9.2}
    assert offset.worst_residual(small, large) == 6.0
    assert offset.worst_residual(large, small) == 6.0
    assert offset.worst_residual(small, {"threshold_mv": -7.0, "span_mv": 9.2}) == 7.0
    assert offset.worst_residual(small, outside) == 9.2
