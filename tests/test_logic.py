"""Model tables, the eye reference model and the reference lane's codes."""

import json
import math

import numpy as np
import pytest

from sikir import logic

CASES = logic.ROOT / "tests" / "cases"


def write(tmp_path, table, name="model_tt.json"):
    path = tmp_path / name
    path.write_text(json.dumps(table))
    return path


def known_centre(table, whole):
    """Code whose aperture sits a quarter UI into bit `whole`, the synthetic eye's centre."""
    target = whole * table["ui_ps"] + table["ui_ps"] / 4 - table["code0_phase_ps"]
    return float(np.interp(target, table["code_delay_ps"], np.arange(128)))


@pytest.mark.parametrize("corner", logic.CORNERS)
def test_known_eye_trains_to_its_centre(corner):
    table = logic.synthetic_table(corner)
    classes = logic.eye_map(table)
    start, end, centre = logic.choose_eye(classes == 1)
    wholes = [whole for whole in range(8) if 0 <= known_centre(table, whole) <= 127]
    nearest = min((known_centre(table, whole) for whole in wholes), key=lambda value: abs(value - centre))
    assert abs(centre - nearest) <= 1.0
    # eye about 0.45 UI wide
    width_ps = table["code_delay_ps"][end] - table["code_delay_ps"][start]
    assert 0.35 * 625 < width_ps < 0.5 * 625


def test_eye_with_most_room_is_chosen_in_both_orders():
    passes = np.zeros(128, dtype=bool)
    passes[2:23] = True
    passes[50:71] = True
    assert logic.choose_eye(passes)[:2] == (50, 70)
    flipped = passes[::-1]
    assert logic.choose_eye(flipped)[:2] == (57, 77)


def test_much_wider_run_beats_room():
    passes = np.zeros(128, dtype=bool)
    passes[1:31] = True
    passes[60:70] = True
    assert logic.choose_eye(passes)[:2] == (1, 30)
    assert logic.choose_eye(passes[::-1])[:2] == (97, 126)


def test_no_run_gives_none():
    assert logic.choose_eye(np.zeros(128, dtype=bool)) is None


def test_inverted_eye_never_chosen():
    table = logic.synthetic_table("tt")
    cursors = np.asarray(table["cursors_mv"])
    # a true eye far narrower than the inverted one
    cursors = np.where(cursors > 0, 0.35 * cursors, cursors)
    table["cursors_mv"] = cursors.tolist()
    classes = logic.eye_map(table)
    start, end, centre = logic.choose_eye(classes == 1)
    assert np.all(classes[start:end + 1] == 1)
    widest_inverted = max(last - first + 1 for first, last in logic.runs(classes == -1))
    assert widest_inverted > end - start + 1


def test_spacing_is_half_a_ui():
    table = logic.synthetic_table("tt")
    classes = logic.eye_map(table)
    centre = logic.choose_eye(classes == 1)[2]
    spacing = logic.inverted_spacing(classes == -1, centre)
    assert abs(spacing * 14.0 - 312.5) <= 2 * 14.0


def test_cursors_wrap_to_the_next_bit():
    table = logic.synthetic_table("tt")
    own_end, _, _, whole_end = logic.lane_cursors(table, 624.999)
    own_next, _, _, whole_next = logic.lane_cursors(table, 625.0)
    assert whole_next == whole_end + 1
    assert np.allclose(own_end[:-1], own_next[1:], atol=0.2)


def test_synthetic_table_loads(tmp_path):
    table = logic.load_table(write(tmp_path, logic.synthetic_table("ss")))
    assert table["corner"] == "ss"


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.load_table(tmp_path / "model_tt.json")


def test_garbled_table_fails():
    with pytest.raises(logic.LogicError, match="not JSON"):
        logic.load_table(CASES / "logic_table_garbled.json")


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("trim_mv"), "trim_mv"),
    (lambda table: table.__setitem__("trim_mv", table["trim_mv"][:62]), "trim_mv"),
    (lambda table: table["cursors_mv"][3].__setitem__(1, math.nan), "not finite"),
    (lambda table: table.__setitem__("code_delay_ps", table["code_delay_ps"][::-1]), "code_delay_ps"),
    (lambda table: table.__setitem__("phase_ps", [value * 2 for value in table["phase_ps"]]), "phase_ps"),
    (lambda table: table.__setitem__("corner", "xx"), "corner"),
    (lambda table: table.__setitem__("offset_mv", {"a": 1.0}), "offset_mv"),
])
def test_bad_table_fails(tmp_path, change, message):
    table = logic.synthetic_table("tt")
    change(table)
    with pytest.raises(logic.LogicError, match=message):
        logic.load_table(write(tmp_path, table))


def test_bench_files_hold_every_number(tmp_path):
    table = logic.synthetic_table("ff")
    target = logic.write_bench_files(table, tmp_path, "ff")
    values = target.read_text().split()
    phases = len(table["phase_ps"])
    expected = 5 + phases * (1 + 2 * 5 + 1) + 2 + 63 + 128 + 4
    assert len(values) == expected
    noise = np.loadtxt(tmp_path / "noise.txt")
    assert noise.size == logic.NOISE_POINTS
    assert abs(noise.std() / 1000 - 1.0) < 0.01 and abs(noise.mean()) < 1.0


def test_reference_codes_parse():
    codes = logic.parse_reference((CASES / "logic_reference_stdout.txt").read_text())
    assert codes["lane"] == logic.REFERENCE_LANE
    assert (codes["deskew"], codes["trim_a"], codes["trim_b"]) == (43, -2, 1)
    assert codes["edges"] == [33, 54]


def test_reference_codes_missing_lane_fails():
    with pytest.raises(logic.LogicError, match="no codes"):
        logic.parse_reference("lane 3 deskew 44 trim_a 0\nfailures = 0\n")
