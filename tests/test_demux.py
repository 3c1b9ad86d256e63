"""Demux bench measurements on signals with known answers."""

import importlib.util
import pathlib

import numpy as np
import pytest

from sikir import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("demux_bench", ROOT / "benches" / "demux.py")
demux = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demux)

UI = demux.UI
T = 2 * UI
PS = 1e-12
NS = 1e-9


def steps(time, changes, values, initial):
    changes = np.asarray(changes, dtype=float)
    order = np.argsort(changes)
    changes = changes[order]
    values = np.asarray(values, dtype=float)[order]
    index = np.searchsorted(changes, time, side="right") - 1
    return np.where(index >= 0, values[np.maximum(index, 0)], initial)


def synthetic(bits, delay=370.0, latency=None, order=None, stage_lag=200 * PS):
    """Ideal waves of a demultiplexer built as designed.

    Words are taken at rising clk200, latency after their last pair changes, and
    change 2.5 ns before. order lists the pair-bit index each of q0..q7 carries.
    """
    if latency is None:
        latency = sum(demux.LATENCY) / 2
    if order is None:
        order = list(range(8))
    pairs = len(bits) // 2
    times = demux.pair_times(pairs, delay)
    stop = times[-1] + 8 * NS
    time = np.arange(0, stop, 1 * PS)
    start = demux.CLOCK_START_NS * NS
    wave = {"time": time}
    wave["i"] = np.where(time >= start, (np.mod(time - start, T) < UI).astype(float), 0.0)
    wave["d0"] = steps(time, times, bits[0::2], bits[0])
    wave["d1"] = steps(time, times, bits[1::2], bits[1])
    toggles = start + stage_lag + np.arange(int(stop / T)) * T
    wave["c4"] = steps(time, toggles, np.arange(toggles.size) % 2, 0)
    captures = times[3::4] + latency
    wave["clk200"] = steps(time, np.concatenate([captures, captures + 2.5 * NS]),
                           np.concatenate([np.ones(captures.size), np.zeros(captures.size)]), 0)
    words = np.array([bits[2 * last - 6:2 * last + 2] for last in range(3, pairs, 4)])
    for index in range(8):
        wave[f"q{index}"] = steps(time, captures - 2.5 * NS, words[:, order[index]], 0)
    wave["i_dem"] = np.zeros_like(time)
    return wave


def test_pair_times_follow_falling_i():
    times = demux.pair_times(3, 400.0)
    start = demux.CLOCK_START_NS * NS
    assert np.allclose(times, start + UI + np.arange(3) * T + 400 * PS)


def test_pwl_starts_at_the_first_bit_and_ramps():
    text = demux.pwl(np.array([1e-9, 2e-9]), [0, 1], 1.2, edge=50e-12)
    values = text.split()
    assert values[:2] == ["0.0000n", "0.0000"]
    assert values[-2:] == ["2.0500n", "1.2000"]


def test_expected_words_q0_first():
    bits = np.array([0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 0, 1])
    times = np.arange(8) * T
    captures = np.array([times[3] + 4.4 * NS, times[7] + 4.4 * NS, times[1] + 4.4 * NS])
    words = demux.expected_words(captures, times, bits)
    assert words[0].tolist() == bits[:8].tolist()
    assert words[1].tolist() == bits[8:].tolist()
    assert words[2] is None


def test_expected_words_refuses_two_pairs_in_the_window():
    times = np.array([0, 0.2, 0.4, 0.6, 0.8]) * NS
    with pytest.raises(demux.BenchError, match="pairs fit"):
        demux.expected_words([5.0 * NS], times, np.zeros(10, dtype=int))


def test_margins_worst_in_both_orders():
    # worst setup at the first edge, then at the second
    setup, hold = demux.margins(np.array([0, 3000]) * PS, np.array([500, 3700]) * PS)
    assert setup == pytest.approx(500 * PS)
    assert hold == pytest.approx(2500 * PS)
    setup, hold = demux.margins(np.array([0, 3200]) * PS, np.array([900, 3500]) * PS)
    assert setup == pytest.approx(300 * PS)
    assert hold == pytest.approx(2300 * PS)


def test_margins_refuse_no_changes():
    with pytest.raises(demux.BenchError):
        demux.margins(np.array([5000]) * PS, np.array([1000]) * PS)


def test_analyse_design_passes():
    bits = prbs.prbs7(length=21 * 8, seed=0x7F)
    wave = synthetic(bits)
    result = demux.analyse(wave, bits, 370.0, 1.0)
    assert result["errors"] == 0
    assert result["bits"] >= 127
    assert result["setup_ps"] == pytest.approx(2500, abs=2)
    assert result["hold_ps"] == pytest.approx(2500, abs=2)
    # pairs change 370 ps after i falls; c4 moves 200 ps after i rises
    assert result["input_setup_ps"] == pytest.approx(625 - 370 + 200, abs=2)
    assert result["input_hold_ps"] == pytest.approx(1250 - 455, abs=2)
    assert result["capture_latency_ps"] == pytest.approx(sum(demux.LATENCY) / 2 * 1e12, abs=2)
    assert result["latency_ps"] == pytest.approx(sum(demux.LATENCY) / 2 * 1e12 - 2500, abs=2)


def test_analyse_counts_reversed_bit_order():
    bits = prbs.prbs7(length=21 * 8, seed=0x7F)
    wave = synthetic(bits, order=list(reversed(range(8))))
    assert demux.analyse(wave, bits, 370.0, 1.0)["errors"] > 20


def test_analyse_counts_a_word_one_pair_late():
    bits = prbs.prbs7(length=21 * 8, seed=0x7F)
    wave = synthetic(bits, latency=sum(demux.LATENCY) / 2 + T)
    assert demux.analyse(wave, bits, 370.0, 1.0)["errors"] > 20


def test_analyse_refuses_a_short_run():
    bits = prbs.prbs7(length=7 * 8, seed=0x7F)
    wave = synthetic(bits)
    with pytest.raises(demux.BenchError, match="PRBS7 period"):
        demux.analyse(wave, bits, 370.0, 1.0)
