import numpy as np
import pytest
from scipy.special import ndtri

from sikir import eye

UI = 625.0
Q12 = -ndtri(1e-12)


def table(main, others=()):
    """Cursor table with the main cursor in column 1 (cursor_first = -1)."""
    columns = [np.zeros_like(main), main] + list(others)
    return np.stack(columns, axis=1)


def trapezoid(phases, low, high, ramp, peak):
    rise = np.clip((phases - low) / ramp, 0, 1)
    fall = np.clip((high - phases) / ramp, 0, 1)
    return peak * np.minimum(rise, fall)


# distributions

def test_no_isi_gives_two_spikes_at_the_cursor():
    grid, pdf = eye.held_pdf(np.array([12.5, -40.0]), np.zeros((2, 3)), step_mv=0.05)
    for row, cursor in enumerate((12.5, -40.0)):
        spikes = grid[pdf[row] > 1e-9]
        assert sorted(spikes) == pytest.approx([-abs(cursor), abs(cursor)])
        assert pdf[row][pdf[row] > 1e-9] == pytest.approx([0.5, 0.5])


def test_every_density_sums_to_one():
    rng = np.random.default_rng(7)
    cursors = rng.normal(0, 5, size=(6, 5))
    _, pdf = eye.interference_pdf(cursors, 0.05)
    assert pdf.sum(axis=1) == pytest.approx(np.ones(6), abs=1e-12)
    _, held = eye.held_pdf(rng.normal(0, 50, size=6), cursors, 0.05)
    assert held.sum(axis=1) == pytest.approx(np.ones(6), abs=1e-12)
    assert (held >= 0).all()


def test_interference_of_two_cursors_has_four_equal_points():
    grid, pdf = eye.interference_pdf(np.array([[3.0, 1.0], [3.0, 1.0]]), 0.5)
    points = grid[pdf[0] > 1e-12]
    assert points.tolist() == pytest.approx([-4.0, -2.0, 2.0, 4.0])
    assert pdf[0][pdf[0] > 1e-12] == pytest.approx([0.25] * 4)


def test_interference_mean_and_variance():
    cursors = np.array([[2.3, -1.7, 0.6], [0.0, 4.1, 0.2]])
    grid, pdf = eye.interference_pdf(cursors, 0.01)
    mean = pdf @ grid
    variance = pdf @ grid ** 2 - mean ** 2
    assert mean == pytest.approx([0, 0], abs=1e-9)
    assert variance == pytest.approx((cursors ** 2).sum(axis=1), rel=1e-3)


# error rate, margin and height

def test_ber_of_a_clean_cursor_is_the_gaussian_tail():
    main = np.array([10.0, 20.0])
    grid, pdf = eye.interference_pdf(np.zeros((2, 1)), 0.05)
    ber = eye.ber_noise(main, grid, pdf, 0.0, 2.0)
    assert ber == pytest.approx([2.866515719e-7, 7.619853e-24], rel=1e-6)


def test_threshold_moves_errors_to_one_side():
    grid, pdf = eye.interference_pdf(np.zeros((2, 1)), 0.05)
    centred = eye.ber_noise(np.array([10.0, 10.0]), grid, pdf, 0.0, 2.0)[0]
    shifted = eye.ber_noise(np.array([10.0, 10.0]), grid, pdf, [4.0, -4.0], 2.0)
    assert shifted[0] == pytest.approx(shifted[1])
    assert shifted[0] > 100 * centred


def test_margin_of_a_ramped_eye_catches_a_factor_of_two():
    phases = np.arange(0.0, UI, 1.0)
    main = trapezoid(phases, 100.0, 500.0, 100.0, 100.0)
    # no jitter to speak of: the eye is where the cursor clears Q(1e-12) times the noise
    expected = (400.0 - 2 * Q12 * 2.0) / UI
    for scale, width in ((1.0, expected), (2.0, (400.0 - Q12 * 2.0) / UI)):
        ber = eye.ber_map(table(scale * main), -1, noise_mv=2.0, jitter_ps=0.01, phase_step_ps=1.0)
        margin, centre = eye.margin(ber[:, 0], 1.0, UI)
        assert margin == pytest.approx(width, abs=2.5 / UI)
        assert centre == pytest.approx(300.0, abs=1.0)


def test_jitter_takes_q_sigma_from_each_edge():
    phases = np.arange(0.0, UI, 1.0)
    main = np.where((phases >= 100) & (phases < 400), 200.0, -200.0)
    ber = eye.ber_map(table(main), -1, noise_mv=2.0, jitter_ps=4.0, phase_step_ps=1.0)
    margin, _ = eye.margin(ber[:, 0], 1.0, UI)
    assert margin * UI == pytest.approx(300.0 - 2 * Q12 * 4.0, abs=2.0)
    doubled = eye.ber_map(table(main), -1, noise_mv=2.0, jitter_ps=8.0, phase_step_ps=1.0)
    assert eye.margin(doubled[:, 0], 1.0, UI)[0] * UI == pytest.approx(300.0 - 4 * Q12 * 4.0, abs=2.0)


def test_swapped_sign_closes_the_eye():
    phases = np.arange(0.0, UI, 1.0)
    main = trapezoid(phases, 100.0, 500.0, 100.0, 100.0)
    ber = eye.ber_map(table(-main), -1, noise_mv=2.0, jitter_ps=4.0, phase_step_ps=1.0)
    assert eye.margin(ber[:, 0], 1.0, UI)[0] == 0.0
    assert (ber[:, 0] >= 0.5 - 1e-9).all()


def test_isi_and_neighbours_narrow_the_eye():
    phases = np.arange(0.0, UI, 1.0)
    main = trapezoid(phases, 100.0, 500.0, 100.0, 100.0)
    post = np.full_like(main, 20.0)
    clean = eye.margin(eye.ber_map(table(main), -1, jitter_ps=4.0)[:, 0], 1.0, UI)[0]
    isi = eye.margin(eye.ber_map(table(main, [post]), -1, jitter_ps=4.0)[:, 0], 1.0, UI)[0]
    crosstalk = eye.margin(eye.ber_map(table(main), -1, [table(np.zeros_like(main), [post])],
                                       jitter_ps=4.0)[:, 0], 1.0, UI)[0]
    assert clean - isi == pytest.approx(2 * 20.0 / UI, abs=2.5 / UI)
    assert crosstalk == pytest.approx(isi, abs=1.5 / UI)


def test_height_is_main_less_every_other_cursor():
    cursors = np.array([[1.0, 100.0, -7.0, 2.0], [0.5, -30.0, 3.0, 0.0]])
    neighbour = np.array([[0.0, 4.0, -1.0, 0.0], [0.0, 0.0, 0.0, 0.0]])
    height = eye.eye_height(cursors, -1, [neighbour, neighbour])
    assert height.tolist() == pytest.approx([100 - 10 - 10, -30 - 3.5])
    assert eye.eye_height(2 * cursors, -1).tolist() == pytest.approx([180.0, -67.0])
    assert eye.eye_height(-cursors, -1)[0] == pytest.approx(-110.0)


def test_height_picks_the_worst_whatever_the_cursor_order():
    first = np.array([[0.0, 100.0, 9.0, -2.0], [0.0, 100.0, -2.0, 9.0]])
    assert eye.eye_height(first, -1).tolist() == pytest.approx([89.0, 89.0])


def test_open_run_takes_the_widest_in_both_orders():
    short, long = [True] * 3, [True] * 7
    gap = [False] * 4
    assert eye.open_run(short + gap + long + gap) == (7, 7)
    assert eye.open_run(long + gap + short + gap) == (0, 7)
    assert eye.open_run([False] * 5) == (0, 0)


def test_open_run_wraps_around_the_ui():
    passing = [True] * 3 + [False] * 10 + [True] * 4
    assert eye.open_run(passing) == (13, 7)


def test_pattern_held_follows_the_cursor_equation():
    cursors = np.array([[5.0, 100.0, -20.0], [0.0, 0.0, 0.0]])
    held = eye.pattern_held(cursors, -1, [1, 1, 0, 1], 0)
    # bits 1 and 2 are decided with both neighbours known
    assert held.tolist() == pytest.approx([5 * -1 + 100 * 1 - 20 * 1, 5 * 1 + 100 * -1 - 20 * 1])


def test_refine_wraps_into_the_next_bit():
    phases = np.arange(0.0, UI, 125.0)
    cursors = np.tile([[1.0, 50.0, 4.0]], (5, 1))
    fine, table_ = eye.refine(cursors, phases, UI, 1.0)
    assert fine.size == 625
    # half-way from the last phase to one UI, the main cursor is half its value and the pre-cursor half the next's
    row = table_[int(500 + 62)]
    assert row[1] == pytest.approx(0.5 * 50 + 0.5 * 4, abs=0.5)
    assert row[0] == pytest.approx(0.5 * 1 + 0.5 * 50, abs=0.5)


# full-UI windows (R0)

def bpm_coil_voltage(ui_samples, window_start, window):
    """Preamplifier voltage of one BPM bit: the derivative of a current on for the second half of its UI."""
    time = np.arange(4 * ui_samples)
    current = np.clip((time - ui_samples / 2) / 30, 0, 1) * np.clip((ui_samples + 30 - time) / 30, 0, 1)
    return np.gradient(current)


def test_full_ui_windows_cancel_on_repeated_bits():
    ui = 625
    response = bpm_coil_voltage(ui, 0, ui)
    def integrate(voltage):
        return voltage.sum(axis=-1)

    repeated = np.ones((1, 3))
    alternating = np.array([[1.0, -1.0, 1.0]])

    def parts(phase, window):
        return np.stack([eye.aperture_parts(response, np.array([phase]), ui * j, window) for j in (-1, 0, 1)])

    # half-UI aperture on the rising lobe holds the bit
    assert eye.held_values(repeated, parts(250.0, ui // 2), integrate)[0, 0] == pytest.approx(1.0, rel=0.05)
    # abutting full-UI windows hold the difference of neighbouring bits, nothing on repeated data
    for phase in (0.0, 250.0, 500.0):
        assert abs(eye.held_values(repeated, parts(phase, ui), integrate)[0, 0]) < 0.02
    assert abs(eye.held_values(alternating, parts(500.0, ui), integrate)[0, 0]) == pytest.approx(2.0, rel=0.05)


# bad input

@pytest.mark.parametrize("bad", [[[1.0, np.nan], [0.0, 1.0]], [1.0, 2.0], [["a", "b"], ["c", "d"]], [[1.0]]])
def test_garbled_cursors_fail(bad):
    with pytest.raises(eye.EyeError):
        eye.check_cursors(bad)


@pytest.mark.parametrize("phases", [[0.0, 5.0, 11.0], [5.0, 10.0], [0.0, 5.0], [0.0, np.nan]])
def test_bad_phase_grid_fails(phases):
    with pytest.raises(eye.EyeError):
        eye.check_phases(phases, 15.0)


def test_missing_or_bad_noise_fails():
    grid, pdf = eye.interference_pdf(np.zeros((2, 1)), 0.05)
    with pytest.raises(eye.EyeError):
        eye.ber_noise(np.array([1.0, 1.0]), grid, pdf, 0.0, 0.0)
    with pytest.raises(eye.EyeError):
        eye.ber_noise(np.array([1.0, 1.0]), grid, pdf, 0.0, None)


def test_neighbour_of_the_wrong_length_fails():
    with pytest.raises(eye.EyeError):
        eye.ber_map(np.ones((4, 3)), -1, [np.ones((3, 3))])


def test_main_cursor_outside_the_table_fails():
    with pytest.raises(eye.EyeError):
        eye.split_main(np.ones((4, 3)), 2)
