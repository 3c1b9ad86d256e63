"""Offset bench: trim search, ramp flip and schedule on inputs with known answers."""

import importlib.util
import json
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


def test_mismatch_header_names_the_kit_mismatch_libraries(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    header = offset.mismatch_header(7)
    assert "mos_tt_mismatch" in header and "res_typ_mismatch" in header and "cap_typ_mismatch" in header
    assert ".option seed=7" in header and ".option seed=1\n" not in header


def test_worst_residual_either_order_and_out_of_ramp():
    small = {"threshold_mv": -1.5, "span_mv": 9.2}
    large = {"threshold_mv": 6.0, "span_mv": 9.2}
    outside = {"threshold_mv": None, "span_mv": 9.2}
    assert offset.worst_residual(small, large) == 6.0
    assert offset.worst_residual(large, small) == 6.0
    assert offset.worst_residual(small, {"threshold_mv": -7.0, "span_mv": 9.2}) == 7.0
    assert offset.worst_residual(small, outside) == 9.2


LINEAR_MV = tuple(3.0 * code for code in range(-31, 32))


def test_predicted_index_from_idle_value():
    # ones where the threshold lies below the held value; positive codes raise it
    assert offset.predicted_index(10.0, LINEAR_MV) == offset.SCAN.index(3)
    assert offset.predicted_index(-10.0, LINEAR_MV) == offset.SCAN.index(-4)
    assert offset.predicted_index(0.0, LINEAR_MV) == offset.SCAN.index(-1)
    # beyond either end of the range
    assert offset.predicted_index(500.0, LINEAR_MV) == 0
    assert offset.predicted_index(-500.0, LINEAR_MV) == offset.CODES - 1


def test_predicted_index_refuses_garbled_transfer():
    with pytest.raises(offset.BenchError):
        offset.predicted_index(0.0, LINEAR_MV[:-1])
    with pytest.raises(offset.BenchError):
        offset.predicted_index(0.0, LINEAR_MV[::-1])
    with pytest.raises(offset.BenchError):
        offset.predicted_index(float("nan"), LINEAR_MV)
    transfer = offset.table_transfer()
    assert len(transfer) == offset.CODES
    assert np.all(np.diff(transfer) > 0) and transfer[31] == 0


def test_table_transfer_reads_the_model_table_with_the_other_sign(tmp_path):
    whole = json.loads((ROOT / "tables" / "model_tt.json").read_text())
    whole["trim_mv"] = [float(31 - code) for code in range(63)]
    table = tmp_path / "model.json"
    table.write_text(json.dumps(whole))
    transfer = offset.table_transfer(table)
    assert transfer[0] == -31.0 and transfer[31] == 0.0 and transfer[62] == 31.0


def test_table_transfer_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(offset.BenchError):
        offset.table_transfer(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(offset.BenchError):
        offset.table_transfer(garbled)
    rising = tmp_path / "rising.json"
    rising.write_text(json.dumps({"trim_mv": [float(code) for code in range(63)]}))
    with pytest.raises(offset.BenchError):
        offset.table_transfer(rising)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"trim_mv": [1.0, 0.0]}))
    with pytest.raises(offset.BenchError):
        offset.table_transfer(short)


def monotonic_scans(length=12):
    """Every ones sequence that rises through at most two half-way codes."""
    for first in range(length + 1):
        for halves in range(3):
            ones = [0.0] * first + [0.5] * halves + [1.0] * (length - first - halves)
            if len(ones) == length:
                yield ones


def test_window_search_equals_whole_scan_where_monotonic():
    whole = 20
    checked = 0
    for ones in monotonic_scans(whole):
        expected = offset.trim_search(ones)
        for length in (5, 7, 9):
            for start in range(whole - length + 1):
                index, flagged, misses = offset.window_search(ones[start:start + length], start, total=whole)
                if not misses:
                    assert (index, flagged) == expected
                    checked += 1
    assert checked > 500


def test_window_search_names_the_missing_end():
    # step before the window: its first code already decides ones
    assert offset.window_search([0.5, 1, 1, 1], 10)[2] == ["first"]
    # step after the window: its last code still decides zeros
    assert offset.window_search([0, 0, 0, 0.5], 10)[2] == ["last"]
    # both ends at once
    assert offset.window_search([0.5, 0.5, 0.5], 10)[2] == ["first", "last"]
    # a window on the range's ends needs no such code and flags as the whole scan does
    assert offset.window_search([0, 0, 0], offset.CODES - 3) == (offset.CODES - 1, True, [])
    assert offset.window_search([1, 1, 1], 0) == (0, True, [])
    with pytest.raises(offset.BenchError):
        offset.window_search([0, 0, 1], offset.CODES - 2)




def test_garbled_log_fails():
    with pytest.raises(waves.WaveError):
        waves.read_log(CASES / "offset_log_garbled.txt", ["trim_a", "trim_b", "flag_a", "flag_b"])
    with pytest.raises(waves.WaveError):
        waves.read_log(CASES / "offset_log_missing.txt", ["trim_a", "trim_b", "flag_a", "flag_b"])


def test_start_code_above_the_predicted_step():
    assert offset.start_code(10.0, LINEAR_MV) == 3 + offset.MARGIN
    assert offset.start_code(-10.0, LINEAR_MV) == -4 + offset.MARGIN
    assert offset.start_code(500.0, LINEAR_MV) == 31
    assert offset.start_code(-500.0, LINEAR_MV) == -31 + offset.MARGIN


def test_window_search_single_code_on_the_range_ends():
    assert offset.window_search([1], 0) == (0, True, [])
    assert offset.window_search([0], offset.CODES - 1) == (offset.CODES - 1, True, [])
    assert offset.window_search([1], 5)[2] == ["first"]
    with pytest.raises(offset.BenchError):
        offset.window_search([], 3)
    with pytest.raises(offset.BenchError):
        offset.window_search([0, 1.5], 3)


def test_code_of_inverts_trim_bits():
    for code in (-31, -16, -1, 0, 1, 5, 31):
        assert offset.code_of(offset.trim_bits(code)) == code
    with pytest.raises(offset.BenchError):
        offset.code_of([0, 1, 2, 0, 0, 0])
    with pytest.raises(offset.BenchError):
        offset.code_of([0, 1, 0])


def test_events_and_window_known_answer():
    events = offset.parse_events((CASES / "offset_events.txt").read_text())
    assert events[0] == ("read", "b", 1, 5, 0.0, 0, 0)
    assert events[-1] == ("read", "a", 7, 8, -9.0, 1, 1)
    assert offset.window_of(events, "b") == ([5, 4], [0.0, 1.0])
    assert offset.window_of(events, "a") == ([9], [0.0])
    # b's window opens on no ones and closes on all ones: pick the upper code, as the whole scan
    codes, ones = offset.window_of(events, "b")
    whole = [0.0] * offset.SCAN.index(4) + [1.0] * (offset.CODES - offset.SCAN.index(4))
    assert offset.window_search(ones, offset.SCAN.index(codes[0]))[:2] == offset.trim_search(whole)
    assert offset.SCAN[offset.trim_search(whole)[0]] == 5


def test_garbled_events_fail():
    with pytest.raises(offset.BenchError):
        offset.parse_events((CASES / "offset_events_garbled.txt").read_text())
    events = offset.parse_events((CASES / "offset_events.txt").read_text())
    # a window code whose reads disagree with its ones
    wrong = [event if event[0] != "window" or event[1] != "b" else ("window", "b", event[2], 0.5)
             for event in events]
    with pytest.raises(offset.BenchError):
        offset.window_of(wrong, "b")
    # a window that skips a code
    skipped = [event if event != ("window", "b", 4, 1.0) else ("window", "b", 3, 1.0) for event in events]
    with pytest.raises(offset.BenchError):
        offset.window_of(skipped, "b")
    with pytest.raises(offset.BenchError):
        offset.window_of([], "a")


def test_check_grid_and_levels():
    grid = 3e-9 + np.arange(6) * offset.PERIOD
    offset.check_grid(grid + 10e-12, grid)
    with pytest.raises(offset.BenchError):
        offset.check_grid(grid + 60e-12, grid)
    with pytest.raises(offset.BenchError):
        offset.check_grid(grid[:-1], grid)
    strobes = np.sort(np.concatenate([grid, grid + offset.UI]))
    offset.check_levels(grid[:-1] + 150e-12, strobes)
    offset.check_levels(grid[:-1] + offset.UI + 150e-12, strobes)
    with pytest.raises(offset.BenchError):
        offset.check_levels(grid[:-1] + 300e-12, strobes)


def test_deck_stops_reads_and_sets_both_trim_words():
    text = offset.offset_body(1.2)
    assert text.count("stop when time") >= 4 and text.count("resume") >= 3
    for side in "ab":
        assert f'echo "read {side} ' in text and f"alter v_t{side}5 dc" in text and f"alter v_t{side}0 dc" in text
    assert "let transfer[62] =" in text and "break" in text
    # the ramp reaches past the specification's 8 mV, so an offset beyond it cannot pass
    assert offset.RAMP_MV > 8.0 and offset.RAMP_STEP_MV <= 1.5
