"""Retime bench measurements on signals with known answers."""

import importlib.util
import pathlib

import numpy as np
import pytest

from sikir import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("retime_bench", ROOT / "benches" / "retime.py")
retime = importlib.util.module_from_spec(spec)
spec.loader.exec_module(retime)

UI = retime.UI
T = 2 * UI
PS = 1e-12


def steps(time, changes, values, initial):
    """Piecewise-constant signal: values[k] from changes[k] on."""
    changes = np.asarray(changes, dtype=float)
    index = np.searchsorted(changes, time, side="right") - 1
    out = np.where(index >= 0, np.asarray(values, dtype=float)[np.maximum(index, 0)], initial)
    return out


def clock(time, start, high, period=T, delay=0.0):
    """1.0 while (t - delay - start) mod period < high, 0 before start."""
    phase = np.mod(time - delay - start, period)
    return np.where(time - delay >= start, (phase < high).astype(float), 0.0)


def synthetic(pattern, d=200 * PS, lag=80 * PS, decide=150 * PS, tpd=60 * PS, pd=40 * PS,
              cycles=36, qb_capture=None):
    """Ideal waves of the slicer pair and a retimer built as designed.

    i rises at k T; the slicer clocks lag by d, ck by d + lag. Bits start midway
    between apertures. qb_capture moves the capture of qb from its design place
    (937.5 ps plus lag after clk_b rises).
    """
    if qb_capture is None:
        qb_capture = 1.5 * UI + lag
    time = np.arange(0, cycles * T, 1 * PS)
    first = 468.75 * PS + d - pd + 4 * UI
    wave = {"time": time}
    wave["i"] = clock(time, 0, UI)
    wave["int_a"] = clock(time, 0, UI / 2, delay=d)
    wave["int_b"] = clock(time, UI, UI / 2, delay=d)
    wave["clk_a"] = clock(time, UI / 2, UI / 2, delay=d)
    wave["clk_b"] = clock(time, 1.5 * UI, UI / 2, delay=d)
    wave["ck"] = clock(time, 0, UI, delay=d + lag)

    # preamplifier output: +-1 per bit, changes pd after each bit start
    starts = first + np.arange(len(pattern)) * UI + pd
    levels = np.where(np.asarray(pattern) > 0, 1.0, -1.0)
    wave["amp"] = steps(time, starts, levels, -levels[0])

    def held(window_start):
        index = np.floor((window_start - first - pd) / UI).astype(int)
        return np.where((index >= 0) & (index < len(pattern)), np.asarray(pattern)[np.clip(index, 0, len(pattern) - 1)], 0)

    k = np.arange(cycles)
    clk_a = k * T + UI / 2 + d
    clk_b = k * T + 1.5 * UI + d
    bits_a = held(k * T + d)
    bits_b = held(k * T + UI + d)
    wave["qa"] = steps(time, clk_a + decide, bits_a, 0)
    wave["qb"] = steps(time, clk_b + decide, bits_b, 0)

    # outputs change tpd after ck falls
    falls = k * T + UI + d + lag
    d0 = np.interp(falls - UI, time, wave["qa"])
    d1 = np.interp(clk_b - T + qb_capture, time, wave["qb"])
    wave["d0"] = steps(time, falls + tpd, np.round(d0), 0)
    wave["d1"] = steps(time, falls + tpd, np.round(d1), 0)
    wave["held_a"] = 0.1 * (2 * wave["qa"] - 1)
    wave["held_b"] = 0.1 * (2 * wave["qb"] - 1)
    wave["i_ret"] = np.zeros_like(time)
    return wave, first


def test_windows_pairs_whole_pulses_only():
    time = np.arange(0, 4000) * PS
    signal = clock(time, -300 * PS, 500 * PS, period=1000 * PS)
    spans = retime.windows(time, signal, 0.5)
    # the pulse running at time zero has no rising edge and is left out
    assert len(spans) == 3
    assert spans[0][0] == pytest.approx(700 * PS, abs=1 * PS)
    assert spans[0][1] == pytest.approx(1200 * PS, abs=1 * PS)


def test_aperture_bits_and_margin():
    pattern = [1, 0, 0, 1]
    first = 1000 * PS
    crossings = np.array([1040, 1665, 2915]) * PS       # changes into bits 0, 1 and 3
    spans = np.array([[1200, 1500], [1825, 2125], [2450, 2750], [3075, 3375]]) * PS
    bits, margin = retime.aperture_bits(spans, crossings, first, pattern)
    assert bits.tolist() == [1, 0, 0, 1]
    assert margin == pytest.approx(160 * PS)


def test_aperture_bits_refuses_a_window_across_a_crossing():
    spans = np.array([[1200, 1500], [1600, 1900]]) * PS
    with pytest.raises(retime.BenchError, match="inside the window"):
        retime.aperture_bits(spans, np.array([1040, 1665]) * PS, 1000 * PS, [1, 0, 1])


def test_aperture_bits_refuses_a_small_margin():
    spans = np.array([[1200, 1500], [1700, 2000]]) * PS
    with pytest.raises(retime.BenchError, match="35 ps"):
        retime.aperture_bits(spans, np.array([1040, 1665]) * PS, 1000 * PS, [1, 0, 1])


def test_aperture_bits_needs_the_source():
    with pytest.raises(retime.BenchError, match="does not follow"):
        retime.aperture_bits(np.array([[1200, 1500]]) * PS, np.array([900]) * PS, 1000 * PS, [1, 0])


def test_output_errors_by_latency():
    time = np.arange(0, 8000) * PS
    spans = np.array([[0, 300], [1250, 1550], [2500, 2800], [3750, 4050]]) * PS
    bits = np.array([1, 0, 1, -1])
    updates = np.array([650, 1900, 3150, 4400]) * PS
    # output carries 1, 0, 0 from the updates at 1900, 3150 and 4400 ps
    output = steps(time, updates, [0, 1, 0, 0], 0)
    errors, compared = retime.output_errors(time, output, 0.5, updates, spans, bits, (1250 * PS, 1875 * PS))
    assert (errors, compared) == (1, 3)


def test_output_errors_count_a_missing_update():
    # updates half a period off: no window finds its edge
    time = np.arange(0, 8000) * PS
    spans = np.array([[0, 300], [1250, 1550]]) * PS
    updates = np.array([1275, 2525, 3775]) * PS
    output = steps(time, updates, [1, 0, 1], 0)
    errors, compared = retime.output_errors(time, output, 0.5, updates, spans, np.array([1, 0]),
                                            (1250 * PS, 1875 * PS))
    assert (errors, compared) == (2, 2)


def test_setup_hold_worst_in_both_orders():
    time = np.arange(0, 6000) * PS
    for changes, captures in (([1000, 3300], [1300, 3800]), ([1000, 3500], [1500, 3800])):
        data = steps(time, np.array(changes) * PS, [1, 0], 0)
        setup, hold, used = retime.setup_hold(time, data, np.array(captures) * PS, 0.5, 0, 6000 * PS)
        assert setup == pytest.approx(300 * PS, abs=1 * PS)
        assert used == 2
    assert hold == pytest.approx(2000 * PS, abs=1 * PS)


def test_setup_hold_refuses_still_data():
    time = np.arange(0, 3000) * PS
    with pytest.raises(retime.BenchError, match="never changed"):
        retime.setup_hold(time, np.zeros_like(time), np.array([1000]) * PS, 0.5, 0, 3000 * PS)


def test_decision_and_output_delays():
    time = np.arange(0, 5000) * PS
    clk = clock(time, 100 * PS, 300 * PS, period=1250 * PS)
    data = steps(time, np.array([280, 1350 + 260]) * PS, [1, 0], 0)
    delays = retime.decision_delays(time, clk, data, 0.5, 0, 5000 * PS)
    assert np.allclose(delays, np.array([180, 260]) * PS, atol=1 * PS)
    # falling edges of the complement are the rising edges of clk
    out = retime.output_delays(time, 1 - clk, [data], 0.5, 0, 5000 * PS)
    assert np.allclose(out, np.array([180, 260]) * PS, atol=1 * PS)


def test_analyse_design_passes():
    pattern = prbs.prbs7(length=48, seed=0x5A)
    wave, first = synthetic(pattern)
    result = retime.analyse(wave, pattern, first, 1.0)
    assert result["errors"] == 0
    assert result["bits"] >= 40
    # capture of qa one ck rise after clk_a + 937.5 ps; decision 150 ps after clk_a
    assert result["setup_ps"] == pytest.approx(937.5 + 80 - 150, abs=2)
    assert result["hold_ps"] == pytest.approx(1250 + 150 - 937.5 - 80, abs=2)
    assert result["decision_ps"] == pytest.approx(150, abs=2)
    assert result["out_delay_min_ps"] == pytest.approx(200 + 80 + 60, abs=2)


def test_analyse_counts_qb_taken_before_its_decision():
    # qb taken 100 ps after clk_b rises, before the decision at 150 ps
    pattern = prbs.prbs7(length=48, seed=0x5A)
    wave, first = synthetic(pattern, qb_capture=100 * PS)
    result = retime.analyse(wave, pattern, first, 1.0)
    assert result["errors"] > 5


def test_analyse_counts_a_slow_decision():
    # qa decided after its capture: every changed bit arrives one pair late
    pattern = prbs.prbs7(length=48, seed=0x5A)
    wave, first = synthetic(pattern, decide=1100 * PS)
    result = retime.analyse(wave, pattern, first, 1.0)
    assert result["errors"] > 5


def test_analyse_counts_an_inverted_local_clock():
    # ck half a period late: every bit misses its update edge
    pattern = prbs.prbs7(length=48, seed=0x5A)
    wave, first = synthetic(pattern)
    wave["ck"] = 1.0 - wave["ck"]
    result = retime.analyse(wave, pattern, first, 1.0)
    assert result["errors"] == result["bits"]


def test_analyse_refuses_a_short_run():
    pattern = prbs.prbs7(length=48, seed=0x5A)
    wave, first = synthetic(pattern, cycles=14)
    with pytest.raises(retime.BenchError, match="fit in the run"):
        retime.analyse(wave, pattern, first, 1.0)
