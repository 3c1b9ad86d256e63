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
    expected = 5 + phases * (1 + 2 * 5 + 1) + 2 + 63 + 31 + 128 + 4
    assert len(values) == expected
    noise = np.loadtxt(tmp_path / "noise.txt")
    assert noise.size == logic.NOISE_POINTS
    assert abs(noise.std() / 1000 - 1.0) < 0.01 and abs(noise.mean()) < 1.0


def test_reference_codes_parse():
    codes = logic.parse_reference((CASES / "logic_reference_stdout.txt").read_text())
    assert codes["lane"] == logic.REFERENCE_LANE
    assert (codes["deskew"], codes["coarse"], codes["trim_a"], codes["trim_b"]) == (43, -3, -2, 1)
    assert codes["edges"] == [33, 54]


@pytest.mark.parametrize("line, message", [
    ("lane 4 deskew 43 trim_a -2 trim_b 1 edge_low 33 edge_high 54 spacing 22 whole 1 phase_ps 781.9", "coarse"),
    ("lane 4 deskew 43 coarse x3 trim_a -2 trim_b 1 edge_low 33 edge_high 54 spacing 22 whole 1 phase_ps 1",
     "garbled"),
])
def test_reference_codes_without_coarse_fail(line, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_reference(line + "\nfailures = 0\n")


def test_reference_codes_missing_lane_fails():
    with pytest.raises(logic.LogicError, match="no codes"):
        logic.parse_reference("lane 3 deskew 44 trim_a 0\nfailures = 0\n")


# coarse offset table

@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("coarse_mv"), "no 'coarse_mv'"),
    (lambda table: table.__setitem__("coarse_mv", table["coarse_mv"][:30]), "coarse_mv"),
    (lambda table: table["coarse_mv"].__setitem__(4, table["coarse_mv"][6]), "monotonic"),
    (lambda table: table.__setitem__("coarse_mv", table["coarse_mv"][::-1]), "the way trim_mv does"),
    (lambda table: table["coarse_mv"].__setitem__(2, math.inf), "not finite"),
])
def test_bench_files_need_a_coarse_table(tmp_path, change, message):
    table = logic.synthetic_table("tt")
    change(table)
    with pytest.raises(logic.LogicError, match=message):
        logic.write_bench_files(table, tmp_path, "tt")
    assert not (tmp_path / "model_tt.txt").exists()


def test_coarse_table_is_written_after_the_trims(tmp_path):
    table = logic.synthetic_table("ss")
    lines = logic.write_bench_files(table, tmp_path, "ss").read_text().splitlines()
    assert [float(value) for value in lines[-3].split()] == pytest.approx(table["coarse_mv"])
    assert [float(value) for value in lines[-4].split()] == pytest.approx(table["trim_mv"])


def test_synthetic_coarse_step_and_sign():
    coarse = logic.synthetic_coarse(8.0)
    assert coarse.size == logic.COARSE_CODES and coarse[15] == 0
    # a positive code adds a negative offset, about 8 mV a code
    assert coarse[16] < 0 < coarse[14]
    assert np.mean(np.abs(np.diff(coarse))) == pytest.approx(8.0, rel=0.05)


# offset search

def test_search_sets_the_middle_code():
    # ones fall with the code: last high at index 2, first low at index 4
    ones = [64, 64, 60, 30, 5, 0, 0]
    assert logic.offset_search(ones, 64) == (3, False, "")
    assert logic.offset_search(ones[::-1], 64) == (3, False, "")


def test_search_between_two_codes_is_a_tie_in_both_orders():
    # last high at index 1, first low at index 4: the middle falls between 2 and 3
    ones = [64, 58, 40, 20, 6, 0]
    assert logic.offset_search(ones, 64) == (2, True, "")
    # rising: last low at index 1, first high at index 4
    assert logic.offset_search(ones[::-1], 64) == (2, True, "")


def test_nearer_half_keeps_either_code():
    assert logic.nearer_half(2, 40, 20, 64) == 2
    assert logic.nearer_half(2, 44, 30, 64) == 3
    assert logic.nearer_half(2, 20, 40, 64) == 3
    assert logic.nearer_half(2, 30, 34, 64) == 2


def test_search_flags_range_and_live_data():
    assert logic.offset_search([0] * 10, 64)[2] == "range"
    assert logic.offset_search([64] * 10, 64)[2] == "range"
    assert logic.offset_search([32] * 10, 64)[2] == "not_idle"
    # eight codes between the 10% and 90% codes pass, nine do not
    assert logic.offset_search([64] + [32] * 7 + [0], 64, mid_limit=63)[2] == ""
    assert logic.offset_search([64] + [32] * 8 + [0], 64, mid_limit=63)[2] == "not_idle"


def test_pair_is_tested_on_each_slicers_mid_codes():
    # slicer A steps at index 3, B at index 13: their sum sits at half in between
    first = [64] * 3 + [0] * 17
    second = [64] * 13 + [0] * 7
    assert logic.offset_search(first, 64, second) == (7, True, "")
    assert logic.offset_search(second, 64, first) == (7, True, "")
    # the same sum from one slicer holds ten mid codes
    assert logic.offset_search(np.add(first, second) / 2, 64)[2] == "not_idle"
    # live data: both slicers near half everywhere
    assert logic.offset_search([32] * 20, 64, [31] * 20)[2] == "not_idle"


@pytest.mark.parametrize("ones, decisions, message", [
    ([64, -1, 0], 64, "between 0 and 64"),
    ([64, 65, 0], 64, "between 0 and 64"),
    ([64, math.nan, 0], 64, "at least two"),
    ([64], 64, "at least two"),
    ("garbled", 64, "numbers"),
    ([64, 0], 0, "positive integer"),
])
def test_search_refuses_bad_counts(ones, decisions, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.offset_search(ones, decisions)


def test_search_refuses_unequal_pairs():
    with pytest.raises(logic.LogicError, match="same codes"):
        logic.offset_search([64, 32, 0], 64, [64, 0])


@pytest.fixture(scope="module")
def tie_table():
    # trim steps of 3 mV, where ties of the trim search can be placed
    return logic.synthetic_table("tt", lsb_mv=3.0)


@pytest.fixture(scope="module")
def tie_placed(tie_table):
    return logic.tie_offsets(tie_table)


def kept_code(table, offsets, codes_mv, pair):
    """The search and its tie on the noiseless counts of offsets plus the code steps."""
    from scipy.special import ndtr
    decisions = 8 * logic.TIE_WORDS
    ones = [decisions * ndtr((offset + np.asarray(codes_mv)) / table["noise_mv"]) for offset in offsets]
    index, tie, flag = logic.offset_search(ones[0], decisions, ones[1] if pair else None)
    assert tie and flag == ""
    total = ones[0] + ones[1] if pair else ones[0]
    return index, logic.nearer_half(index, total[index], total[index + 1], (2 if pair else 1) * decisions)


def test_tie_offsets_keep_each_middle_code(tie_table, tie_placed):
    own = [tie_table["offset_mv"]["a"], tie_table["offset_mv"]["b"]]
    for side, step in (("lower", 0), ("upper", 1)):
        shared = tie_placed[side]["offset_mv"]
        index, kept = kept_code(tie_table, [own[0] + shared, own[1] + shared], tie_table["coarse_mv"], True)
        assert kept == index + step
        assert tie_placed[side]["code"] == kept - 15
        assert tie_placed[side]["sigmas"] >= logic.TIE_SIGMAS


def test_tie_offsets_keep_each_trim_middle_code(tie_table, tie_placed):
    fine = tie_placed["fine"]
    coarse = np.asarray(tie_table["coarse_mv"])
    held = [tie_table["offset_mv"]["a"] + fine["offset_a_mv"], tie_table["offset_mv"]["b"] + fine["offset_b_mv"]]
    for slicer, key, step in ((0, "trim_a", 0), (1, "trim_b", 1)):
        start = held[slicer] + coarse[fine["coarse"] + 15]
        index, kept = kept_code(tie_table, [start], tie_table["trim_mv"], False)
        assert kept == index + step
        assert fine[key] == kept - 31
    assert fine["sigmas"] >= logic.TIE_SIGMAS


def test_tie_offsets_fail_when_noise_hides_the_tie():
    table = logic.synthetic_table("tt")
    table["noise_mv"] = 20.0
    with pytest.raises(logic.LogicError, match="no shared offset"):
        logic.tie_offsets(table)


def test_tie_case_gets_its_offsets_and_no_other_case_does(tie_table, tie_placed):
    assert logic.case_options("train", tie_table) == []
    options = dict(option[1:].split("=") for option in logic.case_options("tie", tie_table))
    assert float(options["tie_lower_mv"]) == tie_placed["lower"]["offset_mv"]
    assert int(options["tie_upper_code"]) == tie_placed["upper"]["code"]
    assert float(options["tie_fine_b_mv"]) == tie_placed["fine"]["offset_b_mv"]
    assert int(options["tie_trim_a"]) == tie_placed["fine"]["trim_a"]
    assert int(options["tie_words"]) == logic.TIE_WORDS
    table = dict(tie_table)
    del table["coarse_mv"]
    with pytest.raises(logic.LogicError, match="coarse_mv"):
        logic.case_options("tie", table)


def test_tie_offsets_fail_without_a_trim_tie():
    # even 2 mV trim steps leave the two middle codes too close to half to tell apart
    with pytest.raises(logic.LogicError, match="trim ties"):
        logic.tie_offsets(logic.synthetic_table("tt", lsb_mv=2.0))


# the RTL's search against its mirror

def search_vectors(seed=7, searches=120):
    """Searches on counts of noisy decisions: both senses, pairs, live data, ties and ranges."""
    from scipy.special import ndtr
    rng = np.random.default_rng(seed)
    cases = []
    for number in range(searches):
        pair = number % 2 == 1
        codes = 31 if pair else 63
        first = -15 if pair else -31
        decisions = int(rng.choice([64, 128, 512]))
        step = rng.uniform(1.0, 8.0) * (1 if number % 4 < 2 else -1)
        centre = rng.uniform(-1.2, 1.2) * codes / 2 * abs(step)
        kind = number % 10
        held = [step * np.arange(codes) - centre, step * np.arange(codes) - centre - rng.normal(0, 20) * pair]
        if kind == 8:
            held = [np.zeros(codes), np.zeros(codes)]
        noise = 2.0 if kind != 9 else 15.0
        ones = [rng.binomial(decisions, ndtr(values / noise)) for values in held]
        if not pair:
            ones[1] = np.zeros(codes, dtype=int)
        limits = (int(rng.integers(4, 12)), int(rng.integers(4, 12)))
        index, tie, flag = logic.offset_search(ones[0], decisions, ones[1] if pair else None, *limits)
        total = (2 if pair else 1) * decisions
        recount = [int(rng.integers(0, total + 1)), int(rng.integers(0, total + 1))]
        side = None
        if flag:
            expected = (0, flag)
        else:
            kept = logic.nearer_half(index, *recount, total) if tie else index
            expected = (first + kept, "")
            side = ("upper" if kept > index else "lower") if tie else None
        cases.append(((int(pair), decisions, *limits, first, codes, *recount), np.stack(ones, axis=1), expected,
                      side))
    return cases


def test_rtl_search_agrees_with_its_mirror(tmp_path):
    import shutil
    import subprocess
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    cases = search_vectors()
    lines = [str(len(cases))]
    for header, counts, _, _ in cases:
        lines.append(" ".join(str(value) for value in header))
        lines += [f"{a} {b}" for a, b in counts]
    (tmp_path / "vectors.txt").write_text("\n".join(lines) + "\n")
    sources = [str(logic.ROOT / "rtl" / "sikir_trim_search.sv"), str(logic.ROOT / "tb" / "trim_search_check.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "check.vvp", "-s", "trim_search_check"] + sources,
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr.strip(), compiled.stderr
    run = subprocess.run(["vvp", "-n", "check.vvp", "+vectors=vectors.txt"], cwd=tmp_path, capture_output=True,
                         text=True)
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["search"]:
            flag = "not_idle" if words[5] == "1" else "range" if words[7] == "1" else ""
            found[int(words[1])] = (int(words[3]), flag)
    assert f"searches = {len(cases)}" in run.stdout
    expected = {number: case[2] for number, case in enumerate(cases)}
    assert found == expected
    # the vectors reach every outcome, and ties kept at either code
    assert {flag for _, flag in expected.values()} == {"", "range", "not_idle"}
    sides = [case[3] for case in cases]
    assert sides.count("lower") >= 5 and sides.count("upper") >= 5


# the run finder against its mirror

def outcome_map(*spans):
    """128 outcomes with (start, end, value) spans set, the rest failing."""
    values = np.zeros(128, dtype=int)
    for start, end, value in spans:
        values[start:end + 1] = value
    return values


def test_on_the_fly_choice_in_both_orders_of_nearly_equal_runs():
    # widths 20 and 21, within tolerance: the one with more room, whichever comes first
    values = outcome_map((2, 21, 1), (50, 70, 1))
    assert logic.find_runs(values)[:2] == (50, 70)
    assert logic.find_runs(values[::-1])[:2] == (57, 77)
    values = outcome_map((2, 22, 1), (50, 69, 1))
    assert logic.find_runs(values)[:2] == (50, 69)
    assert logic.find_runs(values[::-1])[:2] == (58, 77)


def test_on_the_fly_choice_differs_where_a_wider_run_drops_the_best():
    # 10 wide with room 30, 12 wide with room 20, then 14 wide with room 5
    passes = outcome_map((30, 39, 1), (96, 107, 1), (109, 122, 1)) == 1
    assert logic.choose_eye_two_pass(passes)[:2] == (96, 107)
    assert logic.choose_eye(passes)[:2] == (109, 122)
    # the other order: the wide run first keeps both choices equal
    assert logic.choose_eye(passes[::-1]) == logic.choose_eye_two_pass(passes[::-1])


def test_scan_row_takes_the_run_holding_the_target_else_the_nearest():
    values = outcome_map((10, 20, 1), (40, 60, 1))
    assert logic.find_runs(values, target=45)[:2] == (40, 60)
    assert logic.find_runs(values, target=28)[:2] == (10, 20)
    # equal distance: the first
    assert logic.find_runs(values, target=30)[:2] == (10, 20)
    assert logic.find_runs(values, target=31)[:2] == (40, 60)
    assert logic.find_runs(np.zeros(128, dtype=int), target=64) == (None, None, None)


@pytest.mark.parametrize("outcomes, target, message", [
    (np.zeros(127, dtype=int), None, "128 codes"),
    (np.full(128, 3), None, "128 codes"),
    (np.full(128, 0.5), None, "128 codes"),
    ("garbled", None, "128 codes|numbers"),
    (np.zeros(128, dtype=int), 128, "target"),
])
def test_run_finder_mirror_refuses_bad_maps(outcomes, target, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.find_runs(outcomes, target=target)


def finder_vectors(seed=5, maps=160):
    """Random eye maps (true and inverted runs of drawn widths) and crafted ones."""
    rng = np.random.default_rng(seed)
    cases = [
        (outcome_map((2, 21, 1), (50, 70, 1)), 3, 3),
        (outcome_map((2, 21, 1), (50, 70, 1))[::-1].copy(), 3, 3),
        (outcome_map((0, 20, 1), (30, 50, 2), (107, 127, 1)), 3, 3),
        (outcome_map((0, 127, 1)), 3, 3),
        (outcome_map((0, 0, 1), (127, 127, 1)), 3, 1),
        (np.zeros(128, dtype=int), 3, 3),
        (outcome_map((0, 127, 2)), 3, 3),
        (outcome_map((30, 39, 1), (96, 107, 1), (109, 122, 1)), 3, 3),
        (outcome_map((5, 6, 1), (20, 21, 1)), 3, 3),
        (outcome_map((10, 30, 1), (31, 50, 2), (51, 70, 1), (71, 90, 2), (91, 110, 1)), 0, 3),
    ]
    for _ in range(maps):
        values = np.zeros(128, dtype=int)
        code = int(rng.integers(0, 12))
        kind = int(rng.integers(1, 3))
        while code < 128:
            width = int(rng.integers(1, 30))
            if rng.random() < 0.8:
                values[code:code + width] = kind
            kind = 3 - kind
            code += width + int(rng.integers(0, 8))
        cases.append((values, int(rng.integers(0, 6)), int(rng.integers(1, 6))))
    vectors = []
    for number, (values, tolerance, min_width) in enumerate(cases):
        target = int(rng.integers(0, 128)) if number % 3 == 2 else None
        vectors.append((values, tolerance, min_width, target,
                        logic.find_runs(values, tolerance, min_width, target)))
    return vectors


def test_rtl_run_finder_agrees_with_its_mirror(tmp_path):
    import shutil
    import subprocess
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    vectors = finder_vectors()
    lines = [str(len(vectors))]
    for values, tolerance, min_width, target, _ in vectors:
        lines.append(f"{int(target is not None)} {target or 0} {tolerance} {min_width} "
                     + "".join(str(value) for value in values))
    (tmp_path / "vectors.txt").write_text("\n".join(lines) + "\n")
    sources = [str(logic.ROOT / "rtl" / "sikir_run_finder.sv"), str(logic.ROOT / "tb" / "run_finder_check.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "check.vvp", "-s", "run_finder_check"] + sources,
                              cwd=tmp_path, capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr.strip(), compiled.stderr
    run = subprocess.run(["vvp", "-n", "check.vvp", "+vectors=vectors.txt"], cwd=tmp_path, capture_output=True,
                         text=True)
    assert f"maps = {len(vectors)}" in run.stdout, run.stdout[-2000:] + run.stderr[-2000:]
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["map"]:
            values = dict(zip(words[2::2], (int(word) for word in words[3::2])))
            row = (values["low"], values["high"]) if values["found"] else (None, None)
            target = vectors[int(words[1])][3]
            spacing = values["spacing"] if values["spacing_found"] and target is None else None
            found[int(words[1])] = row + (spacing,)
    expected = {number: vector[4] for number, vector in enumerate(vectors)}
    assert found == expected
    # the vectors reach no run, runs at both ends, scan rows and spacings
    results = list(expected.values())
    assert (None, None, None) in results
    assert any(result[0] == 0 for result in results) and any(result[1] == 127 for result in results)
    assert sum(vector[3] is not None for vector in vectors) >= 40
    assert sum(result[2] is not None for result in results) >= 40


def test_run_finder_check_fails_on_a_garbled_map(tmp_path):
    import subprocess
    (tmp_path / "vectors.txt").write_text("1\n0 0 3 3 0101\n")
    sources = [str(logic.ROOT / "rtl" / "sikir_run_finder.sv"), str(logic.ROOT / "tb" / "run_finder_check.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", "check.vvp", "-s", "run_finder_check"] + sources,
                   cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "check.vvp", "+vectors=vectors.txt"], cwd=tmp_path, capture_output=True,
                         text=True)
    assert "maps = " not in run.stdout
    assert "bad map" in run.stdout + run.stderr
