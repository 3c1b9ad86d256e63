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
    assert offset.trim_search([0, 0, 0, 0.05, 0.5, 0.95, 1]) == (4, False)
    assert offset.trim_search([0, 0.5, 1, 1]) == (1, False)
    assert offset.trim_search([0, 0, 0, 0.5, 1]) == (3, False)


def test_trim_search_between_two_codes_takes_the_ones_nearer_half():
    # last low at 0, first high at 3: midway lies between codes 1 and 2
    assert offset.trim_search([0, 0.25, 0.5, 1]) == (2, False)
    assert offset.trim_search([0, 0.5, 0.75, 1]) == (1, False)
    # the same when the nearer code is not monotonic with its neighbour
    assert offset.trim_search([0, 0.75, 0.5, 1]) == (2, False)
    assert offset.trim_search([0, 0.5, 0.25, 1]) == (1, False)


def test_trim_search_tie_takes_the_lower_code():
    # equally far from half: the later code in the search order, which is the lower code
    assert offset.trim_search([0, 0, 1, 1]) == (2, False)
    assert offset.trim_search([0, 0, 0, 1]) == (3, False)
    assert offset.trim_search([0, 0.25, 0.75, 1]) == (2, False)
    assert offset.trim_search([0, 0, 0, 0.05, 0.4, 0.6, 0.95, 1, 1]) == (5, False)
    assert offset.SCAN[offset.trim_search([0, 1])[0]] == 30
    assert offset.COARSE_SCAN[offset.window_search([0, 1], 0, total=offset.COARSE_CODES)[0]] == 14


def test_midway_refuses_codes_outside_the_window():
    assert offset.midway([0, 0.5, 1], 0, 2) == 1
    with pytest.raises(offset.BenchError):
        offset.midway([0, 1], 0, 2)
    with pytest.raises(offset.BenchError):
        offset.midway([0, 1], -1, 1)


def test_trim_search_uses_last_low_and_first_high():
    # a low code after the first high one moves the last low code, not the first high
    assert offset.trim_search([0, 0, 1, 0, 1, 1, 1]) == (3, False)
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
    assert offset.worst_residual(outside, small) == 9.2
    # a ramp that stops short of 8 mV with no flip proves nothing
    with pytest.raises(offset.BenchError):
        offset.worst_residual(small, {"threshold_mv": None, "span_mv": 5.4})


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


def test_events_and_windows_known_answer():
    events = offset.parse_events((CASES / "offset_events.txt").read_text())
    assert events[0] == ("read", "b", 1, 0, 2, 0.0, 0, 0)
    assert events[4] == ("eval", "c", 2, 0.0, 1)
    assert events[-1] == ("read", "b", 19, -3, 1, -9.0, 1, 0)
    windows, coarse = offset.search_windows(events)
    # coarse on both StrongARMs together, stale decisions at the previous code left out
    assert windows["c"] == ([2, 1, 0], [0.0, 0.75, 1.0]) and coarse == 1
    assert windows["a"] == ([3, 2, 1], [0.0, 0.5, 1.0])
    assert windows["b"] == ([-2, -3], [0.0, 1.0])
    assert offset.window_of(events, "b") == ([-2, -3], [0.0, 1.0])
    assert offset._chosen(*windows["a"], offset.SCAN, "a") == (2, False)
    # b's clean step: the lower of the two codes, as the whole scan picks
    assert offset._chosen(*windows["b"], offset.SCAN, "b") == (-3, False)
    whole = [0.0] * (offset.SCAN.index(-2) + 1) + [1.0] * (offset.CODES - offset.SCAN.index(-2) - 1)
    assert offset.SCAN[offset.trim_search(whole)[0]] == -3


def _replace(events, old, new):
    assert old in events
    return [new if event == old else event for event in events]


def test_garbled_events_fail():
    with pytest.raises(offset.BenchError):
        offset.parse_events((CASES / "offset_events_garbled.txt").read_text())
    with pytest.raises(offset.BenchError):
        offset.parse_events("eval d 1 0 1\n")
    with pytest.raises(offset.BenchError):
        offset.parse_events("eval c 16 0 1\n")
    with pytest.raises(offset.BenchError):
        offset.parse_events("read a 1 0 0 0 0 2\n")
    events = offset.parse_events((CASES / "offset_events.txt").read_text())
    # an evaluation whose ones disagree with its decisions, coarse and fine
    with pytest.raises(offset.BenchError):
        offset.search_windows(_replace(events, ("eval", "c", 1, 0.75, 1), ("eval", "c", 1, 0.5, 1)))
    with pytest.raises(offset.BenchError):
        offset.search_windows(_replace(events, ("eval", "b", -3, 1.0, 1), ("eval", "b", -3, 0.5, 1)))
    # a stale decision at the previous coarse code counted as one at the new code
    with pytest.raises(offset.BenchError):
        offset.search_windows(_replace(events, ("read", "a", 5, 0, 1, 0.0, 0, 1), ("read", "a", 5, 0, 2, 0.0, 0, 1)))
    # a fine decision at the coarse code before the chosen one
    with pytest.raises(offset.BenchError):
        offset.search_windows(_replace(events, ("read", "b", 14, -3, 1, 0.0, 0, 1), ("read", "b", 14, -3, 0, 0.0, 0, 1)))
    # a window that skips a code
    with pytest.raises(offset.BenchError):
        offset.search_windows(_replace(events, ("eval", "a", 1, 1.0, 1), ("eval", "a", 0, 1.0, 1)))
    # a fine evaluation before the coarse search ends
    early = list(events)
    early.insert(3, ("eval", "a", 0, 0.0, 0))
    with pytest.raises(offset.BenchError):
        offset.search_windows(early)
    # no coarse search at all
    with pytest.raises(offset.BenchError):
        offset.search_windows([event for event in events if event[:2] != ("eval", "c")])
    with pytest.raises(offset.BenchError):
        offset.search_windows([])


def test_window_that_misses_its_step_fails():
    with pytest.raises(offset.BenchError):
        offset._chosen([3, 2], [0.5, 1.0], offset.SCAN, "a")
    with pytest.raises(offset.BenchError):
        offset._chosen([3, 2], [0.0, 0.5], offset.COARSE_SCAN, "coarse")
    # on the end of the range a window flags as the whole scan does
    assert offset._chosen([-14, -15], [0.0, 0.0], offset.COARSE_SCAN, "coarse") == (-15, True)
    assert offset._chosen([15, 14], [0.5, 1.0], offset.COARSE_SCAN, "coarse") == (15, True)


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


def linear_table(path, trim_step=2.0, coarse_step=8.0, **changes):
    """The committed tt table with linear trim and coarse transfers."""
    whole = json.loads((ROOT / "tables" / "model_tt.json").read_text())
    whole["trim_mv"] = [-trim_step * code for code in range(-31, 32)]
    whole["coarse_mv"] = [-coarse_step * code for code in range(-15, 16)]
    whole.update(changes)
    path.write_text(json.dumps(whole))
    return path


def test_deck_stops_reads_and_sets_every_word(tmp_path):
    text = offset.offset_body(1.2, linear_table(tmp_path / "model.json"))
    assert text.count("stop when time") >= 4 and text.count("resume") >= 3
    for side in "ab":
        assert f'echo "read {side} ' in text and f"alter v_t{side}5 dc" in text and f"alter v_t{side}0 dc" in text
    assert "alter v_c4 dc" in text and "alter v_c0 dc" in text and "alter v_c5" not in text
    assert 'echo "eval c ' in text and 'echo "eval a ' in text and 'echo "eval b ' in text
    assert "let transfer[62] = 62.000" in text and "let coarse[0] = 120.000" in text and "break" in text
    assert " c4 c3 c2 c1 c0 vdd_rx 0 rx_preamp" in text
    # the ramp reaches past the specification's 8 mV, so an offset beyond it cannot pass
    assert offset.RAMP_MV > 8.0 and offset.RAMP_STEP_MV <= 1.5


def _word(lines, variable, code):
    """Pin levels that the deck's alter lines give for one code."""
    import math
    names = {variable: code}
    pins = {}
    for line in lines.splitlines():
        words = line.split()
        if words[0] == "let":
            expression = " ".join(words[3:]).replace(" lt ", " < ")
            names[words[1]] = int(eval(expression, {"abs": abs}, names))
        else:
            expression = " ".join(words[4:])
            pins[words[1]] = int(eval(expression, {"floor": math.floor}, names))
    return pins


def test_word_alters_give_sign_and_magnitude():
    coarse = offset.word_alters("c", "code", 4)
    for code in range(-15, 16):
        pins = _word(coarse, "code", code)
        assert [pins[f"v_c{bit}"] for bit in range(4, -1, -1)] == offset.coarse_bits(code)
        assert offset.coarse_of(offset.coarse_bits(code)) == code
    fine = offset.trim_alters("a", "code")
    for code in (-31, -16, -1, 0, 5, 31):
        pins = _word(fine, "code", code)
        assert [pins[f"v_ta{bit}"] for bit in range(5, -1, -1)] == offset.trim_bits(code)
    assert offset.coarse_bits(-5) == [1, 0, 1, 0, 1]
    with pytest.raises(offset.BenchError):
        offset.coarse_bits(16)
    with pytest.raises(offset.BenchError):
        offset.coarse_of([0, 1, 0])


def test_coarse_transfer_reads_its_own_key(tmp_path):
    table = linear_table(tmp_path / "model.json")
    coarse = offset.coarse_transfer(table)
    assert len(coarse) == offset.COARSE_CODES and coarse[0] == -120.0 and coarse[15] == 0.0 and coarse[30] == 120.0
    # start above the predicted step: 20 mV of held value lies above code 2's threshold of 16 mV
    assert offset.start_code(20.0, coarse, offset.COARSE_MARGIN) == 2 + offset.COARSE_MARGIN
    assert offset.start_code(-500.0, coarse, 1) == -14
    no_coarse = linear_table(tmp_path / "old.json")
    whole = json.loads(no_coarse.read_text())
    del whole["coarse_mv"]
    no_coarse.write_text(json.dumps(whole))
    with pytest.raises(offset.BenchError):
        offset.coarse_transfer(no_coarse)
    short = linear_table(tmp_path / "short.json", coarse_mv=[-8.0 * code for code in range(-7, 8)])
    with pytest.raises(offset.BenchError):
        offset.coarse_transfer(short)
    rising = linear_table(tmp_path / "rising.json", coarse_mv=[8.0 * code for code in range(-15, 16)])
    with pytest.raises(offset.BenchError):
        offset.coarse_transfer(rising)


def test_offset_before_cancellation_known_answer():
    transfer = tuple(2.0 * code for code in range(-31, 32))
    # held 20 mV at codes 0, 6 mV at the chosen coarse code; fine code 3 raised the threshold
    # 6 mV and the ramp finds it 1 mV above the held value: the StrongARM's own threshold is +1 mV
    assert offset.offset_before(20.0, 6.0, 1.0, 3, transfer) == pytest.approx(19.0)
    # the same die with a trim that charges the held node by -6 mV: held 0 mV at the chosen
    # codes, the ramp finds the threshold 1 mV above it
    assert offset.offset_before(20.0, 6.0, 1.0, 3, transfer) == pytest.approx(20.0 - 1.0)
    # the other signs
    assert offset.offset_before(-20.0, -6.0, -1.0, -3, transfer) == pytest.approx(-19.0)
    assert offset.offset_before(20.0, 6.0, None, 3, transfer) is None
    with pytest.raises(offset.BenchError):
        offset.offset_before(float("nan"), 6.0, 1.0, 3, transfer)
    with pytest.raises(offset.BenchError):
        offset.offset_before(20.0, 6.0, 1.0, 3, transfer[:-1])


def _held_wave(held_mv, strobes_ns):
    """A wave with clk_a rising at each strobe and side a's held value stepping to each value."""
    time = np.arange(0.0, 5e-9, 5e-12)
    clock = np.zeros_like(time)
    held = np.zeros_like(time)
    for at, value in zip(strobes_ns, held_mv):
        clock[(time >= at * 1e-9) & (time < at * 1e-9 + 0.3e-9)] = 1.2
        held[time >= at * 1e-9 - 0.2e-9] = value / 1e3
    return {"time": time, "clk_a": clock, "a_p": held / 2, "a_n": -held / 2}


def test_held_at_codes_0_takes_the_settled_strobe():
    wave = _held_wave([-20.4, -10.28, -10.25], [1.46, 2.71, 3.96])
    assert offset.held_at_codes_0(wave, "a", 1.2, 4.0e-9, -10.25) == pytest.approx(-10.25, abs=0.01)
    # the first strobe is not settled
    with pytest.raises(offset.BenchError):
        offset.held_at_codes_0(wave, "a", 1.2, 2.9e-9, -10.28)
    # one strobe only
    with pytest.raises(offset.BenchError):
        offset.held_at_codes_0(wave, "a", 1.2, 2.0e-9, -20.4)
    # the deck read another value
    with pytest.raises(offset.BenchError):
        offset.held_at_codes_0(wave, "a", 1.2, 4.0e-9, -10.5)
    assert offset.FIRST_STOP_NS * 1e-9 >= 2.1e-9 + 2 * offset.PERIOD
