import numpy as np
import pytest

from sikir.measure import (MeasureError, compare_bits, energy_pj_per_bit, eye_height_mv,
                           format_figures, sample_bits, sent_index, shift_window, valid_middle, worst)
from sikir.prbs import prbs7, prbs15

UI = 625e-12


def nrz(bits, swing=0.2, points=8):
    t = np.arange(bits.size * points) * UI / points
    level = np.repeat(np.where(bits == 1, swing, -swing), points)
    return t, level


# sampling
def test_sample_bits_recovers_pattern():
    bits = prbs7(40)
    t, v = nrz(bits)
    centres = (np.arange(bits.size) + 0.5) * UI
    assert np.array_equal(sample_bits(t, v, centres), bits)


def test_sample_bits_interpolates_and_thresholds():
    t = np.array([0.0, 1e-9])
    v = np.array([0.0, 1.2])
    assert sample_bits(t, v, [0.4e-9, 0.6e-9], threshold=0.6).tolist() == [0, 1]
    assert sample_bits(t, v, [0.4e-9, 0.6e-9], threshold=0.4).tolist() == [1, 1]


def test_sample_bits_outside_span():
    t = np.array([0.0, 1e-9])
    with pytest.raises(MeasureError, match="outside"):
        sample_bits(t, t, [0.5e-9, 1.1e-9])
    with pytest.raises(MeasureError, match="outside"):
        sample_bits(t, t, [-1e-12])


# alignment and errors
def test_known_flipped_bits():
    sent = prbs7()
    received = np.roll(sent, -5).copy()
    received[[3, 50, 51, 100]] ^= 1
    assert compare_bits(received, sent) == (4, 127, 5)


def test_shifted_window():
    sent = prbs7()
    received = np.resize(np.roll(sent, -93), 170)
    assert compare_bits(received, sent) == (0, 170, 93)


def test_shift_outside_max_shift():
    sent = prbs7()
    received = np.roll(sent, -93)
    errors, bits, shift = compare_bits(received, sent, max_shift=20)
    assert shift <= 20 and errors >= 50
    assert compare_bits(received, sent, max_shift=93) == (0, 127, 93)


def test_prbs15_window():
    sent = prbs15()
    received = sent[20000:20160].copy()
    received[7] ^= 1
    assert compare_bits(received, sent) == (1, 160, 20000)


def test_inverted_is_not_aligned():
    sent = prbs7()
    errors, bits, _ = compare_bits(1 - sent, sent)
    assert errors == 63 and bits == 127
    assert errors / bits >= 0.4


def test_stuck_streams_count_as_errors():
    sent = prbs7()
    assert compare_bits(np.zeros(127, dtype=int), sent)[0] >= 63
    assert compare_bits(np.ones(127, dtype=int), sent)[0] >= 63


def test_compare_bad_input():
    sent = prbs7()
    with pytest.raises(MeasureError, match="need at least 32"):
        compare_bits(sent[:20], sent)
    with pytest.raises(MeasureError, match="non-binary"):
        compare_bits(np.where(sent == 1, 1, -1), sent)
    with pytest.raises(MeasureError, match="non-binary"):
        compare_bits(sent * 0.5, sent)
    with pytest.raises(MeasureError, match="max_shift"):
        compare_bits(sent, sent, max_shift=127)


# energy
def test_energy_constant_current():
    t = np.linspace(0.0, 20e-9, 201)
    current = np.full(t.size, -10e-3)
    energy = energy_pj_per_bit(t, current, 1.2, 5e-9, 15e-9, 16)
    assert energy == pytest.approx(7.5, rel=1e-12)
    assert energy_pj_per_bit(t, -current, np.full(t.size, 1.2), 5e-9, 15e-9, 16,
                             sign=1) == pytest.approx(7.5, rel=1e-12)


def test_energy_trapezoid_between_points():
    # ramp 0 to 20 mA over 10 ns at 1 V: 100 pJ, window ends off the grid
    t = np.array([0.0, 10e-9])
    current = np.array([0.0, -20e-3])
    assert energy_pj_per_bit(t, current, 1.0, 0.0, 10e-9, 1) == pytest.approx(100.0)
    assert energy_pj_per_bit(t, current, 1.0, 2.5e-9, 7.5e-9, 5) == pytest.approx(10.0)


def test_energy_sign_flip_is_caught():
    t = np.linspace(0.0, 20e-9, 201)
    with pytest.raises(MeasureError, match="negative"):
        energy_pj_per_bit(t, np.full(t.size, 10e-3), 1.2, 5e-9, 15e-9, 16)
    with pytest.raises(MeasureError, match="sign"):
        energy_pj_per_bit(t, np.full(t.size, -10e-3), 1.2, 5e-9, 15e-9, 16, sign=2)


def test_energy_window_outside_data():
    t = np.linspace(0.0, 20e-9, 201)
    current = np.full(t.size, -10e-3)
    for start, stop in [(-1e-9, 10e-9), (5e-9, 21e-9), (15e-9, 5e-9)]:
        with pytest.raises(MeasureError, match="window"):
            energy_pj_per_bit(t, current, 1.2, start, stop, 16)
    with pytest.raises(MeasureError, match="bit count"):
        energy_pj_per_bit(t, current, 1.2, 5e-9, 15e-9, 0)


# eye
def test_eye_height_known():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    vdiff = np.array([0.05, -0.03, 0.04, -0.06])
    instants = [0.5e-9, 1.0e-9, 2.0e-9, 3.0e-9]
    bits = [1, 0, 1, 0]
    # 0.5 ns interpolates to 10 mV, the smallest signed sample
    assert eye_height_mv(t, vdiff, instants, bits) == pytest.approx(10.0)
    assert eye_height_mv(t, vdiff, instants[1:], bits[1:]) == pytest.approx(30.0)


def test_eye_height_inverted_bits_negative():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    vdiff = np.array([0.05, -0.03, 0.04, -0.06])
    instants = [0.0, 1e-9, 2e-9, 3e-9]
    assert eye_height_mv(t, vdiff, instants, [0, 1, 0, 1]) == pytest.approx(-60.0)
    assert eye_height_mv(t, vdiff, instants, [1, 0, 0, 0]) == pytest.approx(-40.0)


def test_eye_height_bad_input():
    t = np.array([0.0, 1e-9])
    vdiff = np.array([0.05, 0.05])
    with pytest.raises(MeasureError, match="outside"):
        eye_height_mv(t, vdiff, [0.5e-9, 2e-9], [1, 1])
    with pytest.raises(MeasureError, match="instants but"):
        eye_height_mv(t, vdiff, [0.5e-9], [1, 1])
    with pytest.raises(MeasureError, match="shape"):
        eye_height_mv(t, vdiff[:1], [0.5e-9], [1])


# worst case
@pytest.mark.parametrize("values", [[3, 5], [5, 3]])
def test_worst_both_orders(values):
    assert worst(values, "min") == (3.0, values.index(3))
    assert worst(values, "max") == (5.0, values.index(5))


def test_worst_bad_input():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])
    with pytest.raises(MeasureError):
        worst([1.0, 2.0], "mean")


# figures
def test_format_figures():
    text = format_figures({"energy_pj": 7.5, "eye_mv": np.float64(12.3456789), "errors": 0})
    assert text == "energy_pj = 7.5\neye_mv = 12.3457\nerrors = 0\n"


@pytest.mark.parametrize("figures", [{"x": float("nan")}, {"x": float("inf")}, {"x": "1"},
                                     {"bad name": 1.0}, {"x": None}])
def test_format_figures_refuses(figures):
    with pytest.raises(MeasureError):
        format_figures(figures)


# bounded shift
def test_shifts_window_finds_true_shift():
    sent = prbs7()
    received = np.resize(np.roll(sent, -40), 150)
    received[[10, 90]] ^= 1
    assert compare_bits(received, sent, shifts=[39, 40, 41]) == (2, 150, 40)
    assert compare_bits(received, sent, shifts=[41, 40, 39]) == (2, 150, 40)


def test_shifts_window_outside_true_shift_counts_errors():
    sent = prbs7()
    received = np.resize(np.roll(sent, -40), 150)
    errors, bits, shift = compare_bits(received, sent, shifts=[43, 44, 45])
    assert shift in (43, 44, 45) and errors >= 60


def test_shifts_window_refuses_unrelated_sequence():
    sent = prbs7()
    neighbour = prbs15(length=150, seed=0x1D2B)
    for expected in (0, 40, 126):
        errors, _, _ = compare_bits(neighbour, sent, shifts=shift_window(expected, 1, 127))
        assert errors >= 50


def test_shifts_wrap_and_bad_input():
    sent = prbs7()
    received = np.resize(np.roll(sent, -126), 127)
    assert compare_bits(received, sent, shifts=[-1]) == (0, 127, 126)
    with pytest.raises(MeasureError, match="not both"):
        compare_bits(received, sent, max_shift=3, shifts=[1])
    with pytest.raises(MeasureError, match="integers"):
        compare_bits(received, sent, shifts=[1.5])
    with pytest.raises(MeasureError, match="no shifts"):
        compare_bits(received, sent, shifts=[])


def test_shift_window():
    assert shift_window(40, 1, 127) == [40, 39, 41]
    assert shift_window(0, 2, 127) == [0, 126, 1, 125, 2]
    with pytest.raises(MeasureError):
        shift_window(5, 64, 127)
    with pytest.raises(MeasureError):
        shift_window(5.0, 1, 127)


def test_sent_index():
    origin, ui = 7.4e-9, UI
    instants = origin + np.array([0.0, 0.4, 0.6, 10.45, -1.0]) * ui
    assert sent_index(instants, origin, ui).tolist() == [0, 0, 1, 10, -1]
    # a factor of two in the unit interval halves the index
    assert sent_index(origin + 20 * ui, origin, 2 * ui).tolist() == [10]
    with pytest.raises(MeasureError):
        sent_index([np.nan], origin, ui)
    with pytest.raises(MeasureError):
        sent_index([1e-9], origin, 0.0)


# valid window
def test_valid_middle_known_phase():
    period = 2 * UI
    clock = 1e-9 + np.arange(20) * period
    changes = clock[:-1] + 0.3 * UI + np.tile([-2e-12, 2e-12], 10)[:19]
    middle, spread = valid_middle(changes, clock, period)
    assert middle == pytest.approx(1.3 * UI, abs=0.5e-12)
    assert spread == pytest.approx(2e-12, abs=0.2e-12)


def test_valid_middle_wraps_across_the_clock_edge():
    period = 2 * UI
    clock = 1e-9 + np.arange(20) * period
    # changes straddle the clock edge: half just before, half just after
    changes = np.concatenate([clock[1:10] - 5e-12, clock[10:19] + 5e-12])
    middle, spread = valid_middle(changes, clock, period)
    assert middle == pytest.approx(UI, abs=0.5e-12)
    assert spread == pytest.approx(5e-12, abs=0.2e-12)


def test_valid_middle_bad_input():
    clock = np.arange(10) * 2 * UI
    with pytest.raises(MeasureError, match="no data changes"):
        valid_middle([], clock, 2 * UI)
    with pytest.raises(MeasureError, match="between"):
        valid_middle([100e-9], clock, 2 * UI)
    with pytest.raises(MeasureError, match="increasing"):
        valid_middle([1e-9], clock[::-1], 2 * UI)
    with pytest.raises(MeasureError, match="period"):
        valid_middle([1e-9], clock, 0.0)
