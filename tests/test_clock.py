"""Clock path bench measurements on synthetic waveforms with known delays."""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("clock_bench", ROOT / "benches" / "clock.py")
clock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock)

UI = clock.UI
VDD = 1.2
STEP = 1e-12
RAMP = 30e-12

# known delays of the synthetic path (s)
AMP, SPINE, LINE, DIVIDER, TIMING = 230e-12, 370e-12, 2700e-12, 210e-12, 190e-12
PRE_LEAD = 8e-12


def levels(grid, toggles, start=0):
    """Logic wave that starts at start and toggles at each time, 30 ps ramps centred there."""
    toggles = np.sort(np.asarray(toggles, dtype=float))
    value = np.full(grid.size, float(start))
    state = start
    for when in toggles:
        ramp = np.clip((grid - when) / RAMP + 0.5, 0.0, 1.0)
        value = value + (1 - 2 * state) * ramp
        state = 1 - state
    return VDD * value


def synthetic(alternation=0.0, divider_skew=0.0, flip_ck=False, i_start=0, stop=14e-9):
    """Clock current reversing every half UI, each second reversal of one sign moved by
    +-alternation, and every later stage a delayed copy with the bench's polarities."""
    grid = np.arange(0.0, stop, STEP)
    count = int(stop / (UI / 2)) + 2
    reversal = 1e-9 + np.arange(count) * UI / 2
    reversal[0::4] += alternation
    reversal[2::4] -= alternation
    reversal[1::4] += alternation
    reversal[3::4] -= alternation
    reversal = reversal[reversal < stop - 50e-12]
    current = np.zeros(grid.size)
    spike = np.zeros(grid.size)
    sign = -1.0
    for when in reversal:
        current += 2 * 8e-3 * np.clip((grid - when) / 60e-12 + 0.5, 0, 1) * -sign
        spike += -sign * 0.4 * np.exp(-((grid - when) / 25e-12) ** 2)
        sign = -sign
    current -= 8e-3
    # rising current crossings (even index) give positive spikes, and ck falls on them
    positive, negative = reversal[0::2], reversal[1::2]
    ck_fall, ck_rise = positive + AMP, negative + AMP
    if flip_ck:
        ck_fall, ck_rise = ck_rise, ck_fall
    ck_toggles = np.sort(np.concatenate([ck_fall, ck_rise]))
    start = 1 if ck_toggles[0] in ck_fall else 0
    wave = {"time": grid, "i_coil": current, "v_rx": spike}
    wave["ck"] = levels(grid, ck_toggles, start)
    wave["spine"] = levels(grid, ck_toggles + SPINE, start)
    for index, tap in enumerate(clock.LINE_TAPS, 1):
        wave[f"tap_{tap}"] = levels(grid, ck_toggles + SPINE + LINE * index / 17, start)
    dck_rise = np.sort(ck_rise + SPINE + LINE)
    dck_fall = np.sort(ck_fall + SPINE + LINE)
    wave["dck"] = levels(grid, np.sort(np.concatenate([dck_rise, dck_fall])), start)
    # i toggles on rising dck, q on falling dck
    i_toggle = dck_rise + DIVIDER
    i_toggle[1::2] += divider_skew
    wave["i"] = levels(grid, i_toggle, i_start)
    # q takes i at every falling dck, as the latch loop does
    i_then = np.interp(dck_fall, grid, wave["i"]) > VDD / 2
    q_state, q_toggle = i_start, []
    for when, value in zip(dck_fall, i_then):
        if int(value) != q_state:
            q_toggle.append(when + DIVIDER)
            q_state = int(value)
    wave["q"] = levels(grid, q_toggle, i_start)
    i_bit = wave["i"] > VDD / 2
    q_bit = wave["q"] > VDD / 2

    def decoded(logic, delay):
        edges = grid[1:][logic[1:] != logic[:-1]] + delay
        return levels(grid, edges, int(logic[0]))
    wave["int_a"] = decoded(i_bit & ~q_bit, TIMING)
    wave["int_b"] = decoded(~i_bit & q_bit, TIMING)
    wave["clk_a"] = decoded(i_bit & q_bit, TIMING)
    wave["clk_b"] = decoded(~i_bit & ~q_bit, TIMING)
    wave["pre_a"] = decoded(i_bit, TIMING - PRE_LEAD)
    wave["pre_b"] = decoded(~i_bit, TIMING - PRE_LEAD)
    for index, name in enumerate(clock.SUPPLIES, 1):
        wave[name] = np.full(grid.size, -1e-3 * index)
    return wave


def test_known_delays_and_spacings():
    figures = clock.analyse(synthetic(), VDD, 7e-9)
    assert figures["path_delay_ps"] == pytest.approx(1e12 * (AMP + SPINE + LINE + DIVIDER + TIMING), abs=1.5)
    assert figures["amp_delay_ps"] == pytest.approx(1e12 * AMP, abs=1.0)
    assert figures["spine_delay_ps"] == pytest.approx(1e12 * SPINE, abs=1.0)
    assert figures["line_delay_ps"] == pytest.approx(1e12 * LINE, abs=1.0)
    assert figures["divider_timing_delay_ps"] == pytest.approx(1e12 * (DIVIDER + TIMING), abs=1.5)
    assert figures["i_high_ps"] == pytest.approx(625.0, abs=0.5)
    assert figures["strobe_error_ps"] == pytest.approx(0.0, abs=1.2)
    assert figures["pre_lead_ps"] == pytest.approx(1e12 * PRE_LEAD, abs=0.5)
    assert figures["clk_driver_mw"] == pytest.approx(1.2, rel=1e-6)
    assert figures["rx_timing_mw"] == pytest.approx(7.2, rel=1e-6)


@pytest.mark.parametrize("i_start", [0, 1])
@pytest.mark.parametrize("skew", [6e-12, -6e-12])
def test_duty_error_either_sign_and_start(skew, i_start):
    figures = clock.analyse(synthetic(divider_skew=skew, i_start=i_start), VDD, 7e-9)
    assert figures["duty_error_ps"] == pytest.approx(6.0, abs=0.5)
    assert figures["strobe_error_ps"] == pytest.approx(6.0, abs=0.5)
    assert abs(figures["i_high_ps"] - 625.0) == pytest.approx(6.0, abs=0.5)


def test_driver_alternation_reaches_i():
    figures = clock.analyse(synthetic(alternation=1.5e-12), VDD, 7e-9)
    assert figures["driver_alternation_ps"] == pytest.approx(3.0, abs=0.3)
    assert figures["dck_alternation_ps"] == pytest.approx(3.0, abs=0.3)
    assert abs(figures["i_high_ps"] - 625.0) == pytest.approx(3.0, abs=0.5)


def test_swapped_receiver_polarity_fails():
    with pytest.raises(clock.BenchError, match="positive spike"):
        clock.analyse(synthetic(flip_ck=True), VDD, 7e-9)


def test_spacing_worst_in_both_orders():
    first = np.arange(6) * 2 * UI
    late = first + UI + 5e-12
    assert np.abs(clock.spacings(first, late) - UI).max() == pytest.approx(5e-12, abs=1e-15)
    assert np.abs(clock.spacings(late, first + 2 * UI) - UI).max() == pytest.approx(5e-12, abs=1e-15)


def test_missing_or_short_input_fails():
    wave = synthetic()
    del wave["int_b"]
    with pytest.raises(clock.BenchError, match="int_b"):
        clock.analyse(wave, VDD, 7e-9)
    with pytest.raises(clock.BenchError, match="after warm-up"):
        clock.analyse(synthetic(stop=8e-9), VDD, 7e-9)
    with pytest.raises(clock.BenchError, match="no edge"):
        clock.next_edge(np.array([1e-9]), 2e-9, UI)


def test_retarget_supply_and_temperature():
    header = "* tt\n.temp 27\n.param vdd=1.2\n"
    assert clock.retarget(header, 1.14, 105) == "* tt\n.temp 105\n.param vdd=1.14\n"
    assert clock.retarget(header) == header
    with pytest.raises(clock.BenchError, match="vdd"):
        clock.retarget("* tt\n.temp 27\n", vdd=1.26)
    with pytest.raises(clock.BenchError, match="temp"):
        clock.retarget("* tt\n.param vdd=1.2\n", temp=-40)


@pytest.mark.parametrize("i_start", [0, 1])
def test_strobe_error_covers_both_divider_states(i_start):
    # dck intervals alternate by +-3 ps, the divider adds 2 ps to i's high time
    figures = clock.analyse(synthetic(alternation=1.5e-12, divider_skew=2e-12, i_start=i_start), VDD, 7e-9)
    # (the synthetic phases are decoded on a 1 ps grid)
    assert figures["strobe_error_ps"] == pytest.approx(5.0, abs=1.2)
    assert figures["aperture_start_offset_ps"] == pytest.approx(2.0 if i_start == 0 else -2.0, abs=1.2)
    assert figures["aperture_end_offset_ps"] == pytest.approx(0.0, abs=1.2)
    assert figures["strobe_error_this_state_ps"] <= figures["strobe_error_ps"] + 1e-9


def test_either_state_needs_sources():
    a = np.arange(4) * 2 * UI + 1e-9
    with pytest.raises(clock.BenchError, match="no source edge"):
        clock.either_state(a, a + UI, a + 0.5e-9, a + 0.5e-9, a)
