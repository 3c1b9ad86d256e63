"""Coarse and fine trim tables of the model bench: the coarse runs, the table format and the trim figures."""

import copy
import importlib.util
import json
import pathlib

import numpy as np
import pytest

from sikir import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench_trim", ROOT / "benches" / "model.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)


def linear_coarse(step=5.0):
    return [-step * code for code in range(-15, 16)]


def linear_fine(step=2.0):
    return [-step * code for code in range(-31, 32)]


def coarse_helds(step=5.0, offset=0.3, skew=0.0):
    """Held values of the coarse runs for a linear transfer, side b skew mV a code apart from a."""
    helds = {}
    for run, codes in enumerate(blocks.COARSE_RUNS):
        for index, code in enumerate(codes):
            helds[(run, index, "a")] = offset - step * code
            helds[(run, index, "b")] = -offset - (step + skew) * code
    return helds


def test_coarse_table_from_linear_held_values():
    table = blocks.coarse_table(coarse_helds())
    assert table.shape == (31,)
    assert table[15] == pytest.approx(0.0) and table[0] == pytest.approx(75.0) and table[30] == pytest.approx(-75.0)
    # codes between the measured ones follow the line
    assert table[15 + 5] == pytest.approx(-25.0) and table[15 - 13] == pytest.approx(65.0)
    # the mean of both sides
    assert blocks.coarse_table(coarse_helds(skew=1.0))[30] == pytest.approx(-82.5)


def test_coarse_table_keeps_a_carry_it_measured():
    helds = coarse_helds()
    index = blocks.COARSE_RUNS[1].index(8) if 8 in blocks.COARSE_RUNS[1] else None
    run = 0 if index is None else 1
    index = blocks.COARSE_RUNS[run].index(8)
    for side in "ab":
        helds[(run, index, side)] -= 3.0
    table = blocks.coarse_table(helds)
    assert table[15 + 8] - table[15 + 7] == pytest.approx(-8.0)


def test_coarse_table_takes_each_slicer_against_its_own_first_run():
    # a trim charge on every side but the first slicer's moves each slicer's held value alike in
    # every run, and must not show in the coarse transfer
    helds = coarse_helds()
    for (run, index, side) in list(helds):
        helds[(run, index, side)] += 3.0 * index * (1 if side == "a" else -2)
    assert blocks.coarse_table(helds).tolist() == pytest.approx(blocks.coarse_table(coarse_helds()).tolist())


def test_coarse_table_refuses_a_bad_run():
    helds = coarse_helds()
    # the first slicer moved at code 0 between runs
    moved = dict(helds)
    moved[(1, 0, "a")] += 1.0
    with pytest.raises(model.ModelError):
        blocks.coarse_table(moved)
    # a code that does not move the held value the way of its neighbours
    folded = dict(helds)
    run = next(run for run, codes in enumerate(blocks.COARSE_RUNS) if 4 in codes)
    index = blocks.COARSE_RUNS[run].index(4)
    for side in "ab":
        folded[(run, index, side)] = helds[(run, index, side)] + 30.0
    with pytest.raises(model.ModelError):
        blocks.coarse_table(folded)
    # the sign swapped: a positive code must add a negative offset
    swapped = {key: -value for key, value in helds.items()}
    with pytest.raises(model.ModelError):
        blocks.coarse_table(swapped)
    missing = dict(helds)
    del missing[(0, 3, "b")]
    with pytest.raises(model.ModelError):
        blocks.coarse_table(missing)
    nan = dict(helds)
    nan[(0, 3, "b")] = float("nan")
    with pytest.raises(model.ModelError):
        blocks.coarse_table(nan)


def trips_and_charge(step=2.0, moves_threshold=True):
    """Trips in held value with the first run's held values, for a trim that raises the
    threshold or one that charges the held node by the same offset."""
    trips, helds = {}, {}
    for index, pair in enumerate(blocks.TRIM_SLICERS):
        for side, (code, previous) in zip("ab", pair):
            offset = 0.5 if side == "a" else -0.3
            hysteresis = -1.0 if previous > 0 else 0.0
            charge = 0.0 if moves_threshold else -step * code
            trips[(side, code, previous)] = offset + hysteresis + (step * code if moves_threshold else 0.0)
            helds[(0, index, side)] = 0.2 + charge
    return trips, helds


def test_trim_table_alike_for_a_threshold_trim_and_a_charge_trim():
    expected = (-2.0 * np.arange(-31, 32)).tolist()
    for moves_threshold in (True, False):
        trips, helds = trips_and_charge(moves_threshold=moves_threshold)
        charge = blocks.trim_charge(helds)
        trim, offset, hysteresis = blocks.trim_table(trips, charge)
        assert trim.tolist() == pytest.approx(expected)
        assert offset == pytest.approx({"a": 0.0, "b": 0.8}) and hysteresis == pytest.approx({"a": -1.0, "b": -1.0})
    # a charge trim read without its charge has no transfer
    trips, _ = trips_and_charge(moves_threshold=False)
    with pytest.raises(model.ModelError):
        blocks.trim_table(trips)
    _, helds = trips_and_charge()
    del helds[(0, 4, "b")]
    with pytest.raises(model.ModelError):
        blocks.trim_charge(helds)


def test_coarse_runs_measure_every_carry_and_both_ends():
    measured = {code for codes in blocks.COARSE_RUNS for code in codes}
    for code in (0, 1, 2, 3, 4, 7, 8, 15):
        assert code in measured and -code in measured
    assert all(codes[0] == 0 and len(codes) == len(blocks.TRIM_SLICERS) for codes in blocks.COARSE_RUNS)
    assert not any(blocks.COARSE_RUNS[0])
    assert blocks.coarse_bits(-5) == [1, 0, 1, 0, 1] and blocks.coarse_bits(12) == [0, 1, 1, 0, 0]
    with pytest.raises(blocks.BenchError):
        blocks.coarse_bits(16)


def test_read_coarse_and_a_missing_value(tmp_path):
    log = tmp_path / "trim.log"
    helds = coarse_helds()
    log.write_text("".join(f"coarse_held_{side}{index}_{run} = {value / 1e3:.6g}\n"
                           for (run, index, side), value in helds.items()))
    read = blocks.read_coarse(log)
    assert read[(1, 7, "a")] == pytest.approx(helds[(1, 7, "a")])
    log.write_text("".join(f"coarse_held_{side}{index}_{run} = {value / 1e3:.6g}\n"
                           for (run, index, side), value in helds.items() if (run, index, side) != (1, 2, "b")))
    with pytest.raises(Exception):
        blocks.read_coarse(log)


def test_input_of_goes_back_through_the_preamplifier():
    inputs = np.sort(np.append(np.asarray(blocks.LEVELS_MV[2:], dtype=float), 0.0)) / 1e3
    levels = 2.5 * inputs
    held = 2.0 * levels
    # 100 mV held is 50 mV at the output and 20 mV at the generator
    assert blocks.input_of(100.0, (levels, held)) == pytest.approx(0.020)
    assert blocks.input_of(-100.0, (levels, held), offset_mv=10.0) == pytest.approx(-0.022)
    with pytest.raises(model.ModelError):
        blocks.input_of(100.0, (levels[:-1], held[:-1]))


def test_trim_run_drives_each_slicer_through_its_own_preamplifier():
    inputs = np.sort(np.append(np.asarray(blocks.LEVELS_MV[2:], dtype=float), 0.0)) / 1e3
    body, _ = blocks.trim_body(1.2, (2.5 * inputs, 5.0 * inputs))
    preamps = [line.split() for line in body.splitlines() if line.startswith("xp") and line.endswith("rx_preamp")]
    assert len(preamps) == len(blocks.TRIM_SLICERS)
    # preamplifier outputs into the slicer, coarse pins through their resistors
    assert f"xs3 outp3 outn3 " in body and f"rsp3 sp3 inp3 {blocks.INPUT_OHM}" in body
    assert f"rc3_4 cw3_4 c3_4 {blocks.PIN_OHM}" in body and preamps[3][7:12] == [f"c3_{bit}" for bit in range(4, -1, -1)]
    # coarse runs at zero input, then every pin back at code 0 before the bisections
    control = body[body.index(".control"):]
    first_tran = control.index("tran ")
    assert control.index("alter vkickon dc = 0") < first_tran
    run = blocks.COARSE_RUNS[0]
    code = run[2]
    for bit, level in zip(range(4, -1, -1), blocks.coarse_bits(code)):
        assert f"alter vc2_{bit} dc = {1.2 * level:g}" in control[:first_tran]
    back = control.index("alter vkickon dc = 1")
    assert all(f"alter vc{index}_{bit} dc = 0" in control[:back] for index in range(9) for bit in range(5))
    assert control.index("while step") > back


def test_trim_figures_from_a_known_table():
    table = {"trim_mv": linear_fine(2.0), "coarse_mv": linear_coarse(5.0)}
    figures = blocks.trim_figures(table)
    assert figures["trim_cover_mv"] == pytest.approx(75.0 + 62.0)
    assert figures["fine_step_ratio"] == pytest.approx(1.0)
    # the smaller of the two signs, in both orders
    fine = linear_fine(2.0)
    fine[0] += 10.0
    coarse = linear_coarse(5.0)
    coarse[30] += 4.0
    figures = blocks.trim_figures({"trim_mv": fine, "coarse_mv": coarse})
    assert figures["trim_cover_mv"] == pytest.approx(137.0 - 4.0)
    coarse = linear_coarse(5.0)
    coarse[0] -= 4.0
    assert blocks.trim_figures({"trim_mv": linear_fine(2.0), "coarse_mv": coarse})["trim_cover_mv"] == pytest.approx(133.0)
    # one step of 3 mean steps beside code 0
    fine = np.asarray(linear_fine(2.0))
    fine[:31] += 4.0
    ratio = blocks.trim_figures({"trim_mv": fine.tolist(), "coarse_mv": linear_coarse()})["fine_step_ratio"]
    assert ratio == pytest.approx(6.0 / (128.0 / 62))


def test_trim_figures_refuse_a_garbled_table():
    with pytest.raises(model.ModelError):
        blocks.trim_figures({"trim_mv": linear_fine()[:-1], "coarse_mv": linear_coarse()})
    with pytest.raises(model.ModelError):
        blocks.trim_figures({"trim_mv": linear_fine(), "coarse_mv": linear_coarse()[::-1]})
    with pytest.raises(KeyError):
        blocks.trim_figures({"trim_mv": linear_fine()})


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_tables_hold_a_coarse_transfer(corner):
    table = model.load_table(model.table_path(corner))
    coarse = np.asarray(table["coarse_mv"])
    assert coarse.shape == (31,) and coarse[15] == pytest.approx(0.0, abs=0.5) and coarse[0] > 0 > coarse[30]


def test_table_with_a_garbled_coarse_transfer_is_refused(tmp_path):
    table = model.load_table(model.table_path("tt"))
    for garbled in (table["coarse_mv"][:-1], table["coarse_mv"][::-1], [float("nan")] * 31):
        broken = copy.deepcopy(table)
        broken["coarse_mv"] = garbled
        with pytest.raises(model.ModelError):
            model.check_table(broken)
    missing = copy.deepcopy(table)
    del missing["coarse_mv"]
    with pytest.raises(model.ModelError):
        model.check_table(missing)


def test_distance_covers_the_coarse_transfer_in_both_orders():
    committed = model.load_table(model.table_path("tt"))
    fresh = copy.deepcopy(committed)
    fresh["coarse_mv"] = (np.asarray(committed["coarse_mv"]) * 1.1).tolist()
    gap, worst = model.distance(fresh, committed, 40, 40)
    assert worst == "coarse" and gap["table_error_pct"] == pytest.approx(10.0, rel=1e-3)
    gap, worst = model.distance(committed, fresh, 40, 40)
    assert worst == "coarse" and gap["table_error_pct"] == pytest.approx(100 * 0.1 / 1.1, rel=1e-3)
    # one code moved
    fresh = copy.deepcopy(committed)
    fresh["coarse_mv"][20] += 0.08 * max(abs(value) for value in committed["coarse_mv"])
    assert model.distance(fresh, committed, 40, 40)[0]["table_error_pct"] == pytest.approx(8.0, rel=1e-3)


def test_tables_name_the_view_they_were_built_on():
    assert "--schematic" in blocks.command_text("ss", schematic=True)
    assert "--schematic" not in blocks.command_text("ss") and "--corner ss" in blocks.command_text("ss")


def test_level_of_uses_the_rising_part_about_level_0():
    # the held value of the largest levels folds back, as the ff integrator's did at 250 mV
    levels = np.array([-0.25, -0.15, -0.1, 0.0, 0.1, 0.15, 0.25])
    held = np.array([-0.30, -0.36, -0.25, 0.0, 0.25, 0.36, 0.30])
    assert blocks.level_of(125.0, (levels, held)) == pytest.approx(0.05)
    assert blocks.level_of(-305.0, (levels, held)) == pytest.approx(-0.1 - 0.05 * 55 / 110)
    with pytest.raises(model.ModelError):
        blocks.level_of(370.0, (levels, held))
    # a transfer that does not rise through 0
    with pytest.raises(model.ModelError):
        blocks.level_of(10.0, (levels, -held))
    with pytest.raises(model.ModelError):
        blocks.level_of(10.0, (levels[::-1], held))
