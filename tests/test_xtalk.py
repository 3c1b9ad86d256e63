"""Crosstalk bench measurements on signals with known answers."""

import importlib.util
import pathlib

import numpy as np
import pytest

from sikir import waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("xtalk_bench", ROOT / "benches" / "xtalk.py")
xtalk = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xtalk)

UI = xtalk.UI


def trapezoid(step=2e-12, height=9e-3):
    time = np.arange(0, 3 * UI, step)
    pulse = np.interp(time, [0, 312e-12, 402e-12, 585e-12, 660e-12, 900e-12],
                      [0, 0, height, height, 0, 0])
    return time, pulse


def test_oriented_pulse_finds_rise_and_sign():
    time, pulse = trapezoid()
    sign, rise = xtalk.oriented_pulse(time, pulse)
    assert sign == 1.0
    assert rise == pytest.approx(357e-12, abs=1e-12)
    sign, rise = xtalk.oriented_pulse(time, -pulse)
    assert sign == -1.0
    assert rise == pytest.approx(357e-12, abs=1e-12)


def test_oriented_pulse_refuses_flat_or_garbled():
    time, pulse = trapezoid()
    with pytest.raises(xtalk.BenchError):
        xtalk.oriented_pulse(time, np.zeros_like(pulse))
    with pytest.raises(xtalk.BenchError):
        xtalk.oriented_pulse(time, np.full_like(pulse, np.nan))
    with pytest.raises(xtalk.BenchError):
        xtalk.oriented_pulse(time[:-1], pulse)


def test_bit_of_strobe_takes_last_rise_within_one_ui():
    rise0 = 1e-9
    strobes = rise0 + np.array([0.2, 1.2, 2.9, 3.05, 10.5]) * UI
    index = xtalk.bit_of_strobe(strobes, rise0, bits=8, warm=1)
    assert index.tolist() == [-1, 1, 2, 3, -1]


def test_bit_of_strobe_late_edge_moves_a_bit():
    # a strobe that comes more than a UI after its rise belongs to the next bit
    rise0 = 1e-9
    early = xtalk.bit_of_strobe(np.array([rise0 + 2.9 * UI]), rise0, bits=8)
    late = xtalk.bit_of_strobe(np.array([rise0 + 3.1 * UI]), rise0, bits=8)
    assert early[0] == 2 and late[0] == 3


def held_wave(levels_mv, strobes, width=100e-12):
    time = np.arange(0, strobes[-1] + 1e-9, 1e-12)
    held = np.zeros_like(time)
    for strobe, level in zip(strobes, levels_mv):
        held[np.abs(time - strobe) < width / 2] = level * 1e-3
    return time, held


def test_held_signal_is_smallest_correctly_signed_and_sees_idle():
    strobes = 1e-9 + np.arange(6) * UI
    pattern = np.array([1, 0, 1, 1, 0, 0])
    levels = [100, -90, 80, 120, -110, -70]
    time, held = held_wave(levels, strobes)
    index = np.arange(6)
    assert xtalk.held_signal_mv(time, held, strobes, index, pattern) == pytest.approx(70, abs=0.01)
    # 10 mV of idle offset helps the zeros and costs the ones
    assert xtalk.held_signal_mv(time, held, strobes, index, pattern, idle_mv=10) == pytest.approx(70, abs=0.01)
    assert xtalk.held_signal_mv(time, held, strobes, index, pattern, idle_mv=-15) == pytest.approx(55, abs=0.01)


def test_held_signal_wrong_sign_is_negative():
    strobes = 1e-9 + np.arange(6) * UI
    pattern = np.array([1, 0, 1, 1, 0, 0])
    time, held = held_wave([100, 90, 80, 120, -110, -70], strobes)
    assert xtalk.held_signal_mv(time, held, strobes, np.arange(6), pattern) == pytest.approx(-90, abs=0.01)


def test_held_signal_needs_strobes_on_sent_bits():
    strobes = 1e-9 + np.arange(6) * UI
    time, held = held_wave([100] * 6, strobes)
    with pytest.raises(xtalk.BenchError):
        xtalk.held_signal_mv(time, held, strobes, np.array([-1, -1, -1, 0, 1, -1]), np.ones(6, dtype=int))


def test_decision_errors_read_before_next_strobe():
    strobes = 1e-9 + np.arange(5) * 2 * UI
    pattern = np.array([1, 0, 1, 1, 0])
    time = np.arange(0, strobes[-1] + 1e-9, 1e-12)
    decided = np.zeros_like(time)
    # each decision settles 250 ps after its strobe and holds to the next one
    for k, strobe in enumerate(strobes):
        decided[time >= strobe + 250e-12] = 1.2 * pattern[k]
    index = np.arange(5)
    assert xtalk.decision_errors(time, decided, strobes, index, pattern, 0.6) == 0
    wrong = pattern.copy()
    wrong[2] = 0
    assert xtalk.decision_errors(time, decided, strobes, index, wrong, 0.6) == 1


def test_loss_both_orders_and_no_eye():
    assert xtalk.loss_pct(85.0, 100.0) == pytest.approx(15.0)
    assert xtalk.loss_pct(100.0, 85.0) == pytest.approx(-17.647, abs=1e-3)
    with pytest.raises(xtalk.BenchError):
        xtalk.loss_pct(50.0, 0.0)
    with pytest.raises(xtalk.BenchError):
        xtalk.loss_pct(50.0, -3.0)


def test_worst_of_cases_either_order():
    losses = [xtalk.loss_pct(90.0, 100.0), xtalk.loss_pct(80.0, 100.0)]
    assert xtalk.measure.worst(losses, key="max")[0] == pytest.approx(20.0)
    assert xtalk.measure.worst(losses[::-1], key="max")[0] == pytest.approx(20.0)
    assert xtalk.measure.worst([90.0, 80.0], key="min")[0] == 80.0
    assert xtalk.measure.worst([80.0, 90.0], key="min")[0] == 80.0


def doublet(bits, rise0, step=1e-12):
    """Differentiated trapezoid current: positive lobe at each rise, negative at each fall."""
    time = np.arange(0, rise0 + (len(bits) + 2) * UI, step)
    amp = np.zeros_like(time)
    for k, bit in enumerate(bits):
        sign = 1.0 if bit else -1.0
        rise = rise0 + k * UI
        amp += sign * np.exp(-0.5 * ((time - rise) / 40e-12) ** 2)
        amp -= sign * np.exp(-0.5 * ((time - rise - 312.5e-12) / 40e-12) ** 2)
    return time, amp * 0.3


def test_aperture_scan_centre_of_known_doublet():
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0])
    rise0 = 2e-9
    time, amp = doublet(bits, rise0)
    rises = rise0 + np.arange(len(bits)) * UI
    signs = np.where(bits > 0, 1.0, -1.0)
    offsets = np.arange(-600, 301, 5)
    smallest = xtalk.aperture_scan(time, amp, rises[1:-1], signs[1:-1], offsets)
    centre, low, high = xtalk.eye_centre(offsets, smallest)
    # a window holds the rising lobe and neither falling lobe from about -300 to 0 ps
    assert -330 < low < -250
    assert -60 < high < 30
    assert centre == pytest.approx(-156, abs=25)
    # the inverted eye lies half a UI later and scans negative
    inverted = xtalk.aperture_scan(time, -amp, rises[1:-1], signs[1:-1], [centre])
    assert inverted[0] < 0


def test_eye_centre_picks_widest_run_and_fails_without_eye():
    offsets = np.arange(10)
    values = np.array([1, 1, -1, 1, 1, 1, 1, -1, 1, 1])
    assert xtalk.eye_centre(offsets, values) == (4.5, 3, 6)
    with pytest.raises(xtalk.BenchError):
        xtalk.eye_centre(offsets, -np.ones(10))


def test_wrap_ps_into_one_ui():
    assert xtalk.wrap_ps(700.0) == pytest.approx(75.0)
    assert xtalk.wrap_ps(-400.0) == pytest.approx(225.0)
    assert xtalk.wrap_ps(312.5) == pytest.approx(312.5)


def test_aggressor_pwl_sums_pulses():
    time, pulse = trapezoid()
    signs = np.array([1.0, -1.0, -1.0, 1.0])
    text = xtalk.aggressor_pwl(time, pulse, signs, start=1e-9)
    values = text.split()
    at = np.array([float(token[:-1]) * 1e-9 for token in values[0::2]])
    current = np.array([float(token) for token in values[1::2]])
    # middle of bit 1's current: -9 mA
    assert np.interp(1e-9 + UI + 500e-12, at, current) == pytest.approx(-9e-3, abs=0.3e-3)
    assert np.interp(1e-9 + 3 * UI + 500e-12, at, current) == pytest.approx(9e-3, abs=0.3e-3)
    with pytest.raises(xtalk.BenchError):
        xtalk.aggressor_pwl(time, pulse, np.array([1, 0, 1]), start=1e-9)


def test_aggressors_unrelated_to_victim():
    victim = np.where(xtalk.prbs.prbs7(length=127, seed=xtalk.VICTIM_SEED) > 0, 1.0, -1.0)
    for seed in xtalk.AGGRESSOR_SEEDS:
        aggressor = xtalk.aggressor_signs(seed, 127)
        for shift in range(127):
            assert abs(np.dot(np.roll(victim, shift), aggressor)) < 40
    first, second = (xtalk.aggressor_signs(seed, 127) for seed in xtalk.AGGRESSOR_SEEDS)
    assert abs(np.dot(first, second)) < 40


def test_unknown_case_refused():
    with pytest.raises(xtalk.BenchError):
        xtalk.neighbours("noisy", None, None, 8, 1e-9)
    with pytest.raises(xtalk.BenchError):
        xtalk.neighbours("active", None, None, 8, 1e-9)


def test_garbled_run_output_fails():
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "xtalk_garbled.txt", xtalk.VECTORS)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "xtalk_truncated.txt", xtalk.VECTORS)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "xtalk_absent.txt", xtalk.VECTORS)
