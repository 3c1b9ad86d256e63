"""Slicer bench measurements on waves with known answers."""

import importlib.util
import pathlib

import numpy as np
import pytest

from sikir import spice, waves
from sikir.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES_DIR = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("slicer_bench", ROOT / "benches" / "slicer.py")
slicer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slicer)

UI = slicer.UI
PS = 1e-12
VDD = 1.2
GAIN = 3.0
# rx_timing: I's edge to the window's open and Q's to its close, Q's edge to the strobe
OPEN = 180 * PS
DELAY = 200 * PS
OTHER_PS = 150.0
SMALL = {"a+": 3.4, "a-": -3.3, "b-": -3.2, "b+": 3.5}


def ramp(time, centre, edge, low, high):
    """low before centre - edge/2, high after centre + edge/2, linear between."""
    return low + (high - low) * np.clip((time - centre) / edge + 0.5, 0.0, 1.0)


def synthetic(decide_ps, small=SMALL, swap=()):
    """Ideal waves of the bench: phases, held inputs and q as the sequence asks.

    Windows open OPEN after their edge of I and close OPEN after Q's edge;
    decide_ps gives each case's clk-to-q time; other decisions take OTHER_PS.
    Held inputs are GAIN times the window's source. Cases in swap decide the
    wrong way.
    """
    starts = slicer.window_starts()
    levels = slicer.levels(small)
    time = np.arange(0.0, starts[-1] + UI + 0.4e-9, 1 * PS)
    points = slicer.source_points(levels, starts)
    wave = {"time": time, "source": 1e-3 * np.interp(time, *zip(*points))}
    windows = {name: index for name, (_, _, index) in slicer.CASES.items()}
    for side, first in (("a", 0), ("b", 1)):
        clock = np.zeros_like(time)
        window = np.zeros_like(time)
        held = np.zeros_like(time)
        q = np.zeros_like(time)
        level = 0.0
        for index in range(first, len(starts), 2):
            strobe = starts[index] + UI / 2 + DELAY
            clock += ramp(time, strobe, 40 * PS, 0, VDD) - ramp(time, strobe + UI / 2, 40 * PS, 0, VDD)
            opens = starts[index] + OPEN
            window += ramp(time, opens, 20 * PS, 0, VDD) - ramp(time, opens + UI / 2, 20 * PS, 0, VDD)
            inside = (time >= starts[index]) & (time < starts[index] + UI + DELAY)
            held[inside] = GAIN * levels[index] * 1e-3
            sign = np.sign(levels[index])
            name = slicer.SEQUENCE[index]
            delay = decide_ps.get(name, OTHER_PS) if windows.get(name) == index else OTHER_PS
            if name in swap and windows.get(name) == index:
                sign = -sign
            new = VDD if sign > 0 else 0.0
            if index == first:
                level = VDD - new
            q += ramp(time, strobe + delay * PS, 30 * PS, 0, new - level)
            level = new
        wave[f"clk_{side}"] = clock
        wave[f"int_{side}"] = window
        wave[f"held_{side}"] = held
        # q starts opposite to the first decision
        first_new = VDD if levels[first] > 0 else 0.0
        wave[f"q{side}"] = q + (VDD - first_new)
    return wave, starts


DECIDE = {"a+": 200.0, "a-": 260.0, "b-": 240.0, "b+": 210.0}


def test_known_answer():
    wave, starts = synthetic(DECIDE)
    results = slicer.analyse(wave, starts, VDD)
    for name, delay in DECIDE.items():
        assert results[name]["decision_ps"] == pytest.approx(delay, abs=0.5)
        assert results[name]["held_mv"] == pytest.approx(GAIN * SMALL[name], abs=1e-6)
        assert abs(results[name]["previous_mv"]) == pytest.approx(GAIN * slicer.LARGE_MV, abs=1e-6)
        assert np.sign(results[name]["previous_mv"]) == -np.sign(SMALL[name])
    figures = slicer.summary(results, target=GAIN * 3.3, tolerance=1.0)
    assert figures["decision_ps"] == pytest.approx(260.0, abs=0.5)
    assert figures["worst"] == "a-"
    assert figures["held_mv"] == pytest.approx(GAIN * 3.2, abs=1e-6)
    assert figures["smallest"] == "b-"


def test_half_of_the_supply():
    # a q edge of 30 ps read at a quarter of the supply would come 7.5 ps early
    wave, starts = synthetic(DECIDE)
    results = slicer.analyse(wave, starts, VDD)
    assert results["a+"]["decision_ps"] == pytest.approx(200.0, abs=0.5)


def test_worst_in_both_orders():
    late = {"decision_ps": 250.0, "held_mv": 9.8, "previous_mv": -100.0}
    early = {"decision_ps": 200.0, "held_mv": -10.2, "previous_mv": 100.0}
    for results in ({"x": late, "y": early}, {"y": early, "x": late}):
        figures = slicer.summary(results)
        assert figures["decision_ps"] == 250.0
        assert figures["worst"] == "x"
        assert figures["held_mv"] == pytest.approx(9.8)
        assert figures["smallest"] == "x"
        assert figures["off"] == []


def test_held_off_target_in_both_orders():
    good = {"decision_ps": 250.0, "held_mv": 10.4, "previous_mv": -100.0}
    bad = {"decision_ps": 200.0, "held_mv": -10.6, "previous_mv": 100.0}
    for results in ({"good": good, "bad": bad}, {"bad": bad, "good": good}):
        assert slicer.summary(results)["off"] == ["bad"]


def test_swapped_decision_fails():
    wave, starts = synthetic(DECIDE, swap=("b-",))
    with pytest.raises(BenchError):
        slicer.analyse(wave, starts, VDD)


def test_inverted_q_fails():
    wave, starts = synthetic(DECIDE)
    wave["qa"] = VDD - wave["qa"]
    with pytest.raises(BenchError, match="already held"):
        slicer.analyse(wave, starts, VDD)


def test_inverted_clock_fails():
    wave, starts = synthetic(DECIDE)
    wave["clk_b"] = VDD - wave["clk_b"]
    with pytest.raises(BenchError):
        slicer.analyse(wave, starts, VDD)


def test_held_sign_swapped_fails():
    wave, starts = synthetic(DECIDE)
    wave["held_a"] = -wave["held_a"]
    with pytest.raises(BenchError, match="wrong sign"):
        slicer.analyse(wave, starts, VDD)


def test_no_switch_fails():
    wave, starts = synthetic(DECIDE)
    # a- never resolves: q stays high through the run from its strobe on
    index = slicer.CASES["a-"][2]
    strobe = starts[index] + UI / 2 + DELAY
    wave["qa"] = np.where(wave["time"] > strobe, VDD, wave["qa"])
    with pytest.raises(BenchError, match="does not switch"):
        slicer.analyse(wave, starts, VDD)


def test_late_switch_fails():
    wave, starts = synthetic({**DECIDE, "b+": 700.0})
    with pytest.raises(BenchError, match="does not switch"):
        slicer.analyse(wave, starts, VDD)


def test_small_previous_decision_fails():
    wave, starts = synthetic(DECIDE)
    index = slicer.CASES["b-"][2] - 2
    inside = (wave["time"] >= starts[index]) & (wave["time"] < starts[index] + UI)
    wave["held_b"][inside] = 5e-3
    with pytest.raises(BenchError, match="not a large input"):
        slicer.analyse(wave, starts, VDD)


def test_moving_source_fails():
    wave, starts = synthetic(DECIDE)
    index = slicer.CASES["a-"][2]
    wave["source"] = wave["source"] + np.where(wave["time"] > starts[index] + UI / 2, 2e-3, 0.0)
    with pytest.raises(BenchError, match="source moves"):
        slicer.analyse(wave, starts, VDD)


def test_source_moving_late_in_the_real_window_fails():
    # after a UI from I's edge but before the decision that follows the real window ends
    wave, starts = synthetic(DECIDE)
    index = slicer.CASES["b+"][2]
    wave["source"] = wave["source"] + np.where(wave["time"] > starts[index] + UI + OPEN / 2, 2e-3, 0.0)
    with pytest.raises(BenchError, match="source moves"):
        slicer.analyse(wave, starts, VDD)


@pytest.mark.parametrize("vector", ["held_b", "qa", "clk_a", "int_b", "source"])
def test_missing_vector_fails(vector):
    wave, starts = synthetic(DECIDE)
    del wave[vector]
    with pytest.raises(BenchError, match="lack"):
        slicer.analyse(wave, starts, VDD)


def test_run_too_short_fails():
    wave, starts = synthetic(DECIDE)
    keep = wave["time"] < starts[-2]
    short = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(BenchError):
        slicer.analyse(short, starts, VDD)


# the last name has no file
@pytest.mark.parametrize("name", ["slicer_wrdata_garbled.txt", "slicer_wrdata_truncated.txt",
                                  "slicer_wrdata_missing_column.txt", "slicer_wrdata_absent.txt"])
def test_bad_wave_files_fail(name):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES_DIR / name, slicer.VECTORS)


def test_good_wave_file_reads():
    wave = waves.read_wrdata(CASES_DIR / "slicer_wrdata_good.txt", slicer.VECTORS)
    assert wave["time"].size == 3
    assert wave["source"][-1] == pytest.approx(3.4e-3)


def test_sequence_holds():
    slicer.check_sequence()


@pytest.mark.parametrize("change", [
    (3, "large+"),    # a+ input moves while StrongARM A decides
    (1, "large-"),    # a+ input set only as its window starts
    (0, "large+"),    # a+ after a previous decision of its own sign
    (9, "b-"),        # b- after a small previous decision
])
def test_broken_sequence_fails(change):
    sequence = list(slicer.SEQUENCE)
    sequence[change[0]] = change[1]
    with pytest.raises(BenchError):
        slicer.check_sequence(sequence)


def test_case_on_the_other_side_fails():
    cases = dict(slicer.CASES)
    cases["a+"] = ("b", 1, 2)
    with pytest.raises(BenchError, match="other integrator"):
        slicer.check_sequence(cases=cases)


def test_source_holds_each_window():
    starts = slicer.window_starts()
    levels = slicer.levels(SMALL)
    points = slicer.source_points(levels, starts)
    times, values = zip(*points)
    low, high = (delay * PS for delay in slicer.WINDOW_DELAY_PS)
    # each window, opened and closed anywhere in rx_timing's range, sees its value
    for index, start in enumerate(starts):
        window = np.linspace(start + low, start + UI / 2 + high, 40)
        assert np.interp(window, times, values) == pytest.approx(np.full(40, levels[index]))
    # every step lies after the latest close of one window and settles 50 ps before the earliest open of the next
    steps = np.array(times[1::2])
    owners = np.searchsorted(starts, steps)
    assert (steps > starts[owners] - UI / 2 + high).all()
    assert (steps + slicer.INPUT_EDGE_PS * PS < starts[owners] + low - 50 * PS).all()


def test_windows_known_answer():
    wave, starts = synthetic(DECIDE)
    found = slicer.windows(wave, starts, VDD)
    assert found.shape == (len(starts), 2)
    assert found[:, 0] == pytest.approx(starts + OPEN, abs=0.1 * PS)
    assert found[:, 1] == pytest.approx(starts + UI / 2 + OPEN, abs=0.1 * PS)


@pytest.mark.parametrize("shift_ps", [-100.0, 110.0])
def test_window_outside_rx_timing_range_fails(shift_ps):
    # int_a 80 ps after I's edge, or 290 ps: a source step could fall inside the window
    wave, starts = synthetic(DECIDE)
    wave["int_a"] = np.interp(wave["time"] - shift_ps * PS, wave["time"], wave["int_a"])
    with pytest.raises(BenchError, match="outside"):
        slicer.windows(wave, starts, VDD)


def test_windows_swapped_fail():
    # int_b where int_a should be: window 0 finds no opening of int_a
    wave, starts = synthetic(DECIDE)
    wave["int_a"], wave["int_b"] = wave["int_b"], wave["int_a"]
    with pytest.raises(BenchError, match="rises 0 times"):
        slicer.windows(wave, starts, VDD)


def test_known_answer_with_later_windows():
    # every phase and q 60 ps later: same decisions
    late = 60.0
    wave, starts = synthetic(DECIDE)
    shifted = {name: np.interp(wave["time"] - late * PS, wave["time"], values)
               for name, values in wave.items() if name not in ("time", "source")}
    shifted.update(time=wave["time"], source=wave["source"])
    results = slicer.analyse(shifted, starts, VDD)
    for name, delay in DECIDE.items():
        assert results[name]["decision_ps"] == pytest.approx(delay, abs=0.5)


def test_rise_times_known_answer():
    time = np.arange(0.0, 2e-9, 1 * PS)
    # 100 ps linear edges: 60 ps from 20 to 80 %
    signal = ramp(time, 0.5e-9, 100 * PS, 0, VDD) - ramp(time, 1.0e-9, 100 * PS, 0, VDD) \
        + ramp(time, 1.5e-9, 50 * PS, 0, VDD)
    assert slicer.rise_times(time, signal, VDD) * 1e12 == pytest.approx([60.0, 30.0], abs=0.1)
    # falling edges only: nothing to measure
    with pytest.raises(BenchError, match="no whole rising edge"):
        slicer.rise_times(time, VDD - ramp(time, 0.5e-9, 100 * PS, 0, VDD), VDD)


def test_rise_times_skip_a_runt():
    # a pulse that turns back between 20 and 80 % is no edge
    time = np.arange(0.0, 2e-9, 1 * PS)
    runt = ramp(time, 0.5e-9, 100 * PS, 0, 0.6 * VDD) - ramp(time, 0.7e-9, 100 * PS, 0, 0.6 * VDD)
    signal = runt + ramp(time, 1.5e-9, 100 * PS, 0, VDD)
    assert slicer.rise_times(time, signal, VDD) * 1e12 == pytest.approx([60.0], abs=0.1)


def test_levels_need_every_case():
    with pytest.raises(BenchError):
        slicer.levels({"a+": 3.0, "a-": -3.0, "b-": -3.0})


def test_divider_sources_in_quadrature():
    # I high one UI in two from START_NS, Q the same half a UI later, divider edges at the corner
    text = slicer.divider_sources("ss")
    pulses = {}
    for line in text.splitlines():
        if line.startswith("v_stim_"):
            words = line[line.index("pulse(") + len("pulse("):-1].split()
            pulses[line.split()[0][len("v_stim_"):]] = [float(word.rstrip("np")) for word in words]
        if line.startswith("r_stim_"):
            assert float(line.split()[-1]) == slicer.DIVIDER_OHM
    assert set(pulses) == {"i", "q"}
    edge = slicer.DIVIDER_EDGE_PS["ss"] / 0.6
    for name, lag in (("i", 0.0), ("q", 0.3125)):
        low, high, delay, rise, fall, width, period = pulses[name]
        assert (low, high) == (0.0, 1.0)
        assert rise == pytest.approx(edge, abs=0.1) and fall == pytest.approx(edge, abs=0.1)
        # 50 % of the rise at START_NS + lag, high for one UI at 50 %
        assert delay + rise / 2e3 == pytest.approx(slicer.START_NS + lag, abs=1e-4)
        assert width + rise / 1e3 == pytest.approx(0.625, abs=1e-4)
        assert period == pytest.approx(1.25)
    assert slicer.DIVIDER_EDGE_PS["ff"] < slicer.DIVIDER_EDGE_PS["tt"] < slicer.DIVIDER_EDGE_PS["ss"]


def test_deck_drives_rx_timing():
    text = slicer.body("tt", SMALL, 12.0, slicer.window_starts())
    assert "xtim i q int_a pre_a clk_a int_b pre_b clk_b vdd_tim 0 rx_timing" in text
    assert "xdut inp inn int_a pre_a clk_a int_b pre_b clk_b " in text


def test_deck_drives_the_real_front_end():
    # rx_bias and rx_preamp as in the lane: no ideal bias current or common mode
    text = slicer.body("ss", SMALL, 12.0, slicer.window_starts())
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "+", "."))]
    assert ["xbias", "vbn", "vcm", "vdd", "0", "rx_bias"] in lines
    assert ["xpre", "rx_p", "rx_n", "inp", "inn", "vbn", "vcm", "0", "0", "0", "0", "0", "vdd", "0", "rx_preamp"] in lines
    slicer_line = next(words for words in lines if words[0] == "xdut")
    assert slicer_line[1:3] == ["inp", "inn"] and slicer_line[-4:] == ["vbn", "vdd", "0", "rx_slicer"]
    assert not [words for words in lines if words[0][0] in "ie"]
    assert not [words for words in lines if words[0][0] == "v" and "vcm" in words[1:3]]
    # 100 ohm differential source between sp and sn, 50 ohm into each input
    assert ["rsp", "sp", "rx_p", "50"] in lines and ["rsn", "sn", "rx_n", "50"] in lines
    assert next(words for words in lines if words[0] == "vsig")[1:3] == ["sp", "sn"]


def test_source_holds_the_levels():
    # the differential source carries each window's level in mV, unscaled, first level at zero time
    text = slicer.body("tt", SMALL, 12.0, slicer.window_starts())
    start = text.index("vsig sp sn pwl(") + len("vsig sp sn pwl(")
    words = text[start:text.index(")", start)].replace("+", " ").split()
    values = [float(word.rstrip("m")) for word in words[1::2]]
    levels = slicer.levels(SMALL)
    assert words[0] == "0.00000n"
    assert values[0] == pytest.approx(levels[0])
    assert set(np.round(values, 6)) == set(np.round(levels, 6))


def test_parents_hold_the_front_end():
    # an analog configuration hands the bench only the slicer: the rest is included
    lines = spice.parent_includes("", slicer.PARENTS).splitlines()
    for name in ("rx_timing", "rx_bias", "rx_preamp"):
        path = ROOT / "spice" / f"{name}.sp"
        assert f".include {path}" in lines
        assert path.is_file()
    held = ".subckt rx_bias vbn vcm vdd vss\n.ends\n.subckt rx_preamp a b c d e f g h i j k l m\n.ends"
    assert not [line for line in spice.parent_includes(held, slicer.PARENTS).splitlines() if "rx_bias" in line
                or "rx_preamp" in line]


def test_first_step_fits_gain_and_offset():
    # held = 3 source - 1 on side a, 2 source + 0.5 on side b
    history = {"a+": [(5.0, 14.0)], "a-": [(-5.0, -16.0)], "b-": [(-5.0, -9.5)], "b+": [(5.0, 10.5)]}
    inputs = slicer.next_inputs(history)
    assert inputs["a+"] == pytest.approx(11.0 / 3.0)
    assert inputs["a-"] == pytest.approx(-3.0)
    assert inputs["b-"] == pytest.approx(-5.25)
    assert inputs["b+"] == pytest.approx(4.75)


def test_secant_step():
    history = {"a+": [(5.0, 14.0), (4.0, 11.0)], "a-": [(-5.0, -16.0), (-3.0, -10.0)],
               "b-": [(-5.0, -9.5), (-5.25, -10.0)], "b+": [(5.0, 10.5), (4.0, 8.5)]}
    inputs = slicer.next_inputs(history)
    assert inputs["a+"] == pytest.approx(11.0 / 3.0)
    assert inputs["a-"] == pytest.approx(-3.0)
    assert inputs["b-"] == pytest.approx(-5.25)
    assert inputs["b+"] == pytest.approx(4.75)


def test_large_offset_takes_the_other_sign():
    # held = 2 source + 15 on side a: a+ needs a negative source
    history = {"a+": [(5.0, 25.0)], "a-": [(-5.0, 5.0)], "b-": [(-5.0, -10.0)], "b+": [(5.0, 10.0)]}
    inputs = slicer.next_inputs(history)
    assert inputs["a+"] == pytest.approx(-2.5)
    assert inputs["a-"] == pytest.approx(-12.5)


def test_held_inputs_known_answer():
    wave, starts = synthetic(DECIDE)
    held = slicer.held_inputs(wave, starts, VDD)
    for name, (value, previous) in held.items():
        assert value == pytest.approx(GAIN * SMALL[name])
        assert previous == pytest.approx(-np.sign(SMALL[name]) * GAIN * slicer.LARGE_MV)


@pytest.mark.parametrize("history", [
    {"a+": [(5.0, -14.0)], "a-": [(-5.0, -16.0)], "b-": [(-5.0, -9.5)], "b+": [(5.0, 10.5)]},
    {"a+": [(5.0, 14.0), (4.0, 15.0)], "a-": [(-5.0, -16.0), (-3.0, -10.0)],
     "b-": [(-5.0, -9.5), (-5.25, -10.0)], "b+": [(5.0, 10.5), (4.0, 8.5)]},
    {"a+": [(5.0, 14.0), (5.0, 14.0)], "a-": [(-5.0, -16.0), (-3.0, -10.0)],
     "b-": [(-5.0, -9.5), (-5.25, -10.0)], "b+": [(5.0, 10.5), (4.0, 8.5)]},
    {"a+": [(5.0, 14.0)], "a-": [(-5.0, -16.0)], "b-": [(-5.0, -9.5)]},
])
def test_bad_history_fails(history):
    with pytest.raises(BenchError):
        slicer.next_inputs(history)


class FakeContext:
    def __init__(self, corner, folder=None, bench=None):
        self.corner = corner
        self.vdd = VDD


def fake_simulate(scales):
    """Synthetic runs whose held inputs are scaled by scales[run - 1]."""

    def simulate(context, small, run):
        wave, starts = synthetic(DECIDE, small=small)
        wave["held_a"] = wave["held_a"] * scales[run - 1]
        wave["held_b"] = wave["held_b"] * scales[run - 1]
        return wave, starts, 1.0

    return simulate


def test_main_prints_figures(monkeypatch, capsys):
    monkeypatch.setattr(slicer, "Context", FakeContext)
    monkeypatch.setattr(slicer, "simulate", fake_simulate([1.0, 1.0]))
    assert slicer.main(["--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "decision_ps = 260" in out
    assert "held_mv = 10" in out


def test_main_fails_off_target(monkeypatch, capsys):
    monkeypatch.setattr(slicer, "Context", FakeContext)
    monkeypatch.setattr(slicer, "simulate", fake_simulate([1.0, 1.07]))
    assert slicer.main(["--corner", "tt", "--runs", "2"]) == 1
    out = capsys.readouterr().out
    assert "decision_ps = 260" in out
    assert "held_mv = 10.7" in out


def test_main_fails_on_a_bench_error(monkeypatch, capsys):
    def broken(context, small, run):
        raise BenchError("q does not switch")

    monkeypatch.setattr(slicer, "Context", FakeContext)
    monkeypatch.setattr(slicer, "simulate", broken)
    assert slicer.main(["--corner", "tt"]) == 1
    assert "decision_ps" not in capsys.readouterr().out


def test_unknown_corner_fails():
    starts = slicer.window_starts()
    with pytest.raises(BenchError, match="corner"):
        slicer.body("hot", SMALL, 12.0, starts)
    with pytest.raises(BenchError, match="corner"):
        slicer.divider_sources("hot")
