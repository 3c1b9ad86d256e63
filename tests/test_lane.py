"""Lane bench measurements on signals with known answers."""

import importlib.util
import pathlib

import numpy as np
import pytest

from sikir import prbs, stimulus, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

UI = lane.UI


def known_pulse(step=2e-12):
    """Trapezoid in the second half of the UI with a small tail into the next."""
    time = np.arange(0, 3 * UI, step)
    pulse = np.interp(time, [0, 312e-12, 352e-12, 585e-12, 625e-12, 700e-12, 900e-12],
                      [0, 0, 12e-3, 12e-3, 0, -1e-3, 0])
    return time, pulse


def superpose(pattern, first, step=1e-12):
    pulse_time, pulse = known_pulse()
    time = np.arange(0, first + (len(pattern) + 3) * UI, step)
    current = np.zeros_like(time)
    for k, bit in enumerate(pattern):
        current += (1 if bit else -1) * np.interp(time - first - k * UI, pulse_time, pulse, left=0, right=0)
    return time, current


def test_fit_pulse_recovers_known_response():
    pattern = prbs.prbs7(seed=0x3C, length=24)
    first = 2e-9
    time, current = superpose(pattern, first)
    fitted_time, fitted = lane.fit_pulse(time, current, pattern, first)
    pulse_time, pulse = known_pulse()
    truth = np.interp(fitted_time, pulse_time, pulse)
    assert np.max(np.abs(fitted - truth)) < 0.05e-3
    assert fitted.max() == pytest.approx(12e-3, rel=0.01)


def test_fit_pulse_sign_follows_data():
    pattern = prbs.prbs7(seed=0x3C, length=24)
    time, current = superpose(pattern, 2e-9)
    _, fitted = lane.fit_pulse(time, -current, pattern, 2e-9)
    assert fitted.min() == pytest.approx(-12e-3, rel=0.01)


def test_fit_pulse_refuses_short_run():
    pattern = prbs.prbs7(seed=0x3C, length=24)
    time, current = superpose(pattern, 2e-9)
    keep = time < 4e-9
    with pytest.raises(lane.BenchError):
        lane.fit_pulse(time[keep], current[keep], pattern, 2e-9)


def test_thin_keeps_within_tolerance():
    x = np.linspace(0, 1e-9, 2001)
    y = 1e-2 * np.sin(2 * np.pi * 3e9 * x)
    keep = lane.thin(x, y, 0.3e-3)
    rebuilt = np.interp(x, x[keep], y[keep])
    assert np.max(np.abs(rebuilt - y)) <= 0.3e-3
    assert len(keep) < 200
    line = lane.thin(x, 2 * x, 1e-6)
    assert list(line) == [0, len(x) - 1]


def test_edges_rising_and_falling():
    time = np.linspace(0, 4e-9, 4001)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * (time - 0.25e-9))
    rising = lane.edges(time, clock, 0.6, rising=True)
    falling = lane.edges(time, clock, 0.6, rising=False)
    assert rising[:3] == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9], abs=2e-12)
    assert falling[:3] == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9], abs=2e-12)


def pulse_at(first_ps=700.0):
    """Known pulse starting first_ps after the bit's start at d, 285 ps wide at half height."""
    time = np.arange(0, 3 * UI, 2e-12)
    corners = first_ps + np.array([-first_ps, 0, 40, 285, 325, 400, 600])
    pulse = np.interp(time, corners * 1e-12, [0, 0, 12e-3, 12e-3, 0, -1e-3, 0])
    return time, pulse


def test_pulse_centre_known_answer():
    time, pulse = pulse_at(700.0)
    # half height at 720 ps and 1005 ps
    assert lane.pulse_centre(time, pulse) == pytest.approx(862.5e-12, abs=1e-12)
    time, pulse = pulse_at(300.0)
    assert lane.pulse_centre(time, pulse) == pytest.approx(462.5e-12, abs=1e-12)
    # the probe's sign: a 1 is negative current, same centre
    assert lane.pulse_centre(time, -pulse) == pytest.approx(462.5e-12, abs=1e-12)


def test_pulse_centre_bad_input():
    time, pulse = pulse_at()
    with pytest.raises(lane.BenchError, match="no main lobe"):
        lane.pulse_centre(time, np.zeros_like(pulse))
    with pytest.raises(lane.BenchError, match="half height"):
        lane.pulse_centre(time[time < 0.8e-9], pulse[time < 0.8e-9])
    with pytest.raises(lane.BenchError, match="not finite"):
        lane.pulse_centre(time, np.where(time > 1e-9, np.nan, pulse))
    with pytest.raises(lane.BenchError, match="matching"):
        lane.pulse_centre(time[:-1], pulse)


VDD = 1.2


def square(time, rises, width, level=VDD):
    """Logic wave high for width after each rise, 10 ps edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.interp(time, [rise - 5e-12, rise + 5e-12, rise + width - 5e-12, rise + width + 5e-12],
                          [0, 1, 1, 0], left=0, right=0)
    return level * np.clip(wave, 0, 1)


def synthetic_lane(pattern, timing, rxd_bits=None, late_bits=0, held_mv=100.0, flip=None,
                   word_offset=1, word_order=None):
    """Lane waves with the latencies of the bench's model, on a 2 ps grid.

    Integrator A holds the even bits, B the odd; each aperture ends 40 ps after the middle of its
    bit's current and its StrongARM clock rises 20 ps later. rxd0 and rxd1 carry pair m for 2 UI,
    with the middle 0.1 UI after the nominal receive latency of bits 2m and 2m + 1, and i rises
    0.3 UI before each change. late_bits delays the data on rxd; rxd_bits replaces it. Each word
    holds four pairs from pair word_offset on, q0 the oldest bit, valid 2.5 ns either side of the
    rising clk200 that comes DEMUX_S after its newest pair's middle; word_order permutes q0..q7.
    """
    bits = np.asarray(pattern if rxd_bits is None else rxd_bits)
    current = timing.current
    pairs = len(pattern) // 2 - 3
    stop = current + (2 * pairs + 6) * UI
    time = np.arange(0.0, stop, 2e-12)
    wave = {"time": time}
    middles = current + (2 * np.arange(pairs) + lane.RECEIVE_UI["rxd0"] + 0.1) * UI + late_bits * UI
    changes = middles - UI
    wave["i"] = square(time, changes - 0.3 * UI, UI)
    for name, offset in (("rxd0", 0), ("rxd1", 1)):
        levels = np.zeros_like(time)
        for m, change in enumerate(changes):
            levels[(time >= change) & (time < change + 2 * UI)] = bits[2 * m + offset]
        wave[name] = VDD * levels
    rises = []
    words = {name: np.zeros_like(time) for name in lane.WORD_ORDER}
    order = list(range(8)) if word_order is None else list(word_order)
    for first in range(word_offset, pairs - 3, 4):
        rise = middles[first + 3] + lane.DEMUX_S
        if rise + 2.5e-9 > stop:
            break
        rises.append(rise)
        inside = (time >= rise - 2.5e-9) & (time < rise + 2.5e-9)
        for position, name in enumerate(lane.WORD_ORDER):
            words[name][inside] = bits[2 * first + order[position]]
    wave["clk200"] = square(time, np.array(rises), 2.5e-9)
    for name in lane.WORD_ORDER:
        wave[name] = VDD * words[name]
    for side, offset in (("a", 0), ("b", 1)):
        ends = current + (np.arange(offset, len(pattern), 2)) * UI + 40e-12
        ends = ends[ends < stop - UI]
        wave[f"int_{side}"] = square(time, ends - UI / 2, UI / 2)
        wave[f"clk_{side}"] = square(time, ends + 20e-12, UI / 2)
        held = np.zeros_like(time)
        for k, end in zip(range(offset, len(pattern), 2), ends):
            value = held_mv * 1e-3 * (1 if pattern[k] else -1)
            if flip is not None and k == flip:
                value = -0.1 * value
            held[(time >= end) & (time < end + UI)] = value
        wave[f"{side}_p"] = VDD + held / 2
        wave[f"{side}_n"] = VDD - held / 2
    for name in ("i_tx", "i_rx", "i_txck", "i_rxck"):
        wave[name] = np.full_like(time, -10e-3)
    wave["amp"] = np.zeros_like(time)
    return wave


def known_timing():
    return lane.Timing(*pulse_at(700.0))


def test_lane_analysis_known_answer():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    wave = synthetic_lane(pattern, timing)
    result = lane.analyse(wave, pattern, timing, VDD, compare_bits=128)
    assert result["errors"] == 0 and result["bits"] == 128
    assert result["pair_errors"] == 0 and result["pair_bits"] == 128
    # the first word after the two warm-up bits starts at pair 1, bits 2 to 9
    assert result["expected_shift"] == 2 and result["shift"] == 2
    assert result["window"] == [2, 1, 3]
    assert result["signal_mv"] == pytest.approx(100.0, abs=0.5)
    # rxd changes 0.3 UI after i rises, so the middle lies 1.3 UI after it
    assert result["middle_ps"] == pytest.approx(1.3 * 625, abs=3)
    assert result["residual_ui"] == pytest.approx(0.1, abs=0.01)
    # four supplies at 10 mA, two shared by sixteen lanes: 12 mW x 2.125 / 1.6 Gb/s
    assert result["energy_pj_per_bit"] == pytest.approx(12e-3 * 2.125 * UI * 1e12, rel=1e-3)


def test_lane_analysis_neighbour_sequence_fails():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    neighbour = lane.neighbour_patterns(len(pattern))[0]
    result = lane.analyse(synthetic_lane(pattern, timing, rxd_bits=neighbour), pattern, timing, VDD, 128)
    assert result["errors"] >= 40


def test_lane_analysis_victim_bits_at_wrong_latency_fail():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    # the victim's own bits three bits early: the right data at a latency outside the window
    early = np.roll(pattern, -3)
    result = lane.analyse(synthetic_lane(pattern, timing, rxd_bits=early), pattern, timing, VDD, 128)
    assert result["errors"] >= 40
    # one bit early still lies inside the window
    early = np.roll(pattern, -1)
    result = lane.analyse(synthetic_lane(pattern, timing, rxd_bits=early), pattern, timing, VDD, 128)
    assert result["errors"] == 0 and result["shift"] == 3


def test_lane_analysis_late_lane_fails():
    timing = known_timing()
    pattern = lane.lane_pattern(144)
    # the whole output two pairs late: same bits, four UI more latency
    wave = synthetic_lane(pattern, timing, late_bits=4)
    result = lane.analyse(wave, pattern, timing, VDD, 128)
    assert result["errors"] >= 40


def test_lane_analysis_stuck_output_fails():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    wave = synthetic_lane(pattern, timing)
    wave["rxd0"] = np.zeros_like(wave["rxd0"])
    wave["rxd1"] = np.zeros_like(wave["rxd1"])
    assert lane.analyse(wave, pattern, timing, VDD, 128)["pair_errors"] >= 50
    for name in lane.WORD_ORDER:
        wave[name] = np.zeros_like(wave[name])
    assert lane.analyse(wave, pattern, timing, VDD, 128)["errors"] >= 50


def test_lane_words_other_boundary():
    timing = known_timing()
    pattern = lane.lane_pattern(144)
    result = lane.analyse(synthetic_lane(pattern, timing, word_offset=2), pattern, timing, VDD, 128)
    assert result["errors"] == 0 and result["expected_shift"] == 4 and result["shift"] == 4


def cut(wave, stop):
    keep = wave["time"] <= stop
    return {name: values[keep] for name, values in wave.items()}


def test_lane_stops_after_its_last_compared_word():
    timing = known_timing()
    # a longer synthetic run, cut where the bench stops
    pattern = lane.lane_pattern(144)
    assert lane.last_compared_bit(128) == 2 + 7 + 127
    stop = lane.stop_time_ns(timing, lane.last_compared_bit(128)) * 1e-9
    assert stop == pytest.approx(timing.current + (136 + 2.8 + 0.5) * UI + lane.DEMUX_S)
    # the latest boundary the words take: the first word after the warm-up starts at pair 4
    wave = synthetic_lane(pattern, timing, word_offset=4)
    assert wave["time"][-1] > stop
    result = lane.analyse(cut(wave, stop), pattern, timing, VDD, 128)
    assert result["errors"] == 0 and result["bits"] == 128 and result["shift"] == 8
    # one word less is too short
    with pytest.raises(lane.BenchError, match="bits received"):
        lane.analyse(cut(wave, stop - 8 * UI), pattern, timing, VDD, 128)


def test_lane_words_in_wrong_order_fail():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    # q0..q7 read newest first
    wave = synthetic_lane(pattern, timing, word_order=range(7, -1, -1))
    result = lane.analyse(wave, pattern, timing, VDD, 128)
    assert result["pair_errors"] == 0 and result["errors"] >= 40


def test_lane_words_a_word_late_fail():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    wave = synthetic_lane(pattern, timing)
    # every word taken one word period later, same clock
    for name in lane.WORD_ORDER:
        wave[name] = np.interp(wave["time"] - 5e-9, wave["time"], wave[name], left=0)
    result = lane.analyse(wave, pattern, timing, VDD, 128)
    assert result["pair_errors"] == 0 and result["errors"] >= 40


def test_lane_words_no_clock_fails():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    wave = synthetic_lane(pattern, timing)
    wave["clk200"] = np.zeros_like(wave["clk200"])
    with pytest.raises(lane.BenchError, match="clk200"):
        lane.analyse(wave, pattern, timing, VDD, 128)


def test_lane_analysis_no_clock_fails():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    wave = synthetic_lane(pattern, timing)
    wave["i"] = np.zeros_like(wave["i"])
    with pytest.raises(lane.BenchError, match="receive clock"):
        lane.analyse(wave, pattern, timing, VDD, 128)


def test_held_signal_wrong_bit_is_negative():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    wave = synthetic_lane(pattern, timing, flip=21)
    result = lane.analyse(wave, pattern, timing, VDD, 128)
    # bit 21 held at a tenth of its level with the wrong sign, decisions untouched
    assert result["signal_mv"] == pytest.approx(-10.0, abs=0.5)
    assert result["errors"] == 0


def test_held_signal_against_bits_sent_not_decisions():
    timing = known_timing()
    pattern = lane.lane_pattern(128)
    # integrators holding the neighbour's bits: every decision agrees with its held value,
    # but the bits sent disagree
    neighbour = lane.neighbour_patterns(len(pattern))[1]
    wave = synthetic_lane(neighbour, timing)
    sides = lane.held_signal(wave, timing, pattern, VDD, 8, 128)
    assert lane.signal_height(wave["time"], sides) == pytest.approx(-100.0, abs=0.5)
    sides = lane.held_signal(synthetic_lane(pattern, timing, held_mv=60.0), timing, pattern, VDD, 8, 128)
    assert lane.signal_height(wave["time"], sides) == pytest.approx(60.0, abs=0.5)


def test_signal_height_smaller_side_both_orders():
    time = np.arange(0, 2e-9, 1e-12)
    strobes = np.array([0.5e-9, 1.5e-9])
    high = (strobes, np.full_like(time, 0.15), np.array([1, 1]))
    low = (strobes, np.full_like(time, -0.12), np.array([0, 0]))
    assert lane.signal_height(time, [high, low]) == pytest.approx(120.0)
    assert lane.signal_height(time, [low, high]) == pytest.approx(120.0)


def test_neighbours_unrelated_to_victim():
    pattern = lane.lane_pattern()
    period = pattern[:127]
    for neighbour in lane.neighbour_patterns(len(pattern)):
        errors, _, _ = lane.measure.compare_bits(neighbour[:127], period)
        assert errors >= 40


def test_control_block_marks_and_commands():
    text = lane.control_block(100.0, ["wrdata x.txt v(a)"], save=["v(a)"], marks=4)
    assert text.splitlines()[1] == "save v(a)"
    assert "stop when time > 25.000n" in text and "stop when time > 75.000n" in text
    assert text.index("echo progress done") < text.index("wrdata x.txt v(a)")
    assert text.count("resume") == 3 and text.count("\nrun\n") == 1


def test_run_statistics_missing_figure_fails():
    from sikir import spice, transmit
    good = "\n".join(["Transient timepoints = 10", "Rejected timepoints = 0", "Total iterations = 40",
                      "Transient iterations = 30", "Total analysis time (seconds) = 1.5",
                      "Transient analysis time = 1.0", "Matrix load time = 0.9"])
    assert transmit.run_statistics(good)["iterations"] == 40
    with pytest.raises(spice.SpiceError, match="timepoints"):
        transmit.run_statistics(good.replace("Transient timepoints = 10", ""))
    with pytest.raises(spice.SpiceError, match="not a number"):
        transmit.run_statistics(good.replace("= 40", "= forty"))


def test_trim_bits_signed():
    assert lane.trim_bits(5) == [0, 0, 0, 1, 0, 1]
    assert lane.trim_bits(-5) == [1, 0, 0, 1, 0, 1]
    with pytest.raises(lane.BenchError):
        lane.trim_bits(32)


def test_coarse_bits_signed():
    assert lane.coarse_bits(5) == [0, 0, 1, 0, 1]
    assert lane.coarse_bits(-12) == [1, 1, 1, 0, 0]
    assert lane.coarse_bits(0) == [0, 0, 0, 0, 0]
    for wrong in (16, -16, 2.0, True):
        with pytest.raises(lane.BenchError):
            lane.coarse_bits(wrong)


def test_lane_output_missing_vector_fails(tmp_path):
    broken = tmp_path / "lane.txt"
    broken.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(broken, lane.LANE_VECTORS)



def test_eye_error_known_answer():
    assert lane.eye_error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert lane.eye_error_pct(80.0, 100.0) == pytest.approx(20.0)
    # taken against the lane's height, so the two orders differ
    assert lane.eye_error_pct(100.0, 120.0) == pytest.approx(100 * 20 / 120)
    # a model at half the lane's height is 50% off
    assert lane.eye_error_pct(50.0, 100.0) == pytest.approx(50.0)


def test_eye_error_needs_an_open_lane_eye():
    with pytest.raises(lane.BenchError, match="no eye"):
        lane.eye_error_pct(100.0, -20.0)
    with pytest.raises(lane.BenchError, match="not finite"):
        lane.eye_error_pct(float("nan"), 100.0)


def test_start_guess_alternates_from_a_high_spine():
    text = lane.start_guess(1.2)
    values = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
    assert len([name for name in values if name.startswith("v(xdsk.n")]) == 65
    assert values["v(xdsk.n1)"] == "0" and values["v(xdsk.n2)"] == "1.2" and values["v(xdsk.n65)"] == "0"
    # the line's input buffer, two inverters from the spine
    assert (values["v(xdsk.in1)"], values["v(xdsk.in2)"]) == ("0", "1.2")
    assert values["v(dck)"] == "1.2"
    # high ck opens the latch that drives i: y follows w
    assert (values["v(xdiv.w)"], values["v(xdiv.wb)"]) == ("1.2", "0")
    assert (values["v(xdiv.y)"], values["v(xdiv.yb)"]) == ("1.2", "0")
    assert (values["v(i)"], values["v(q)"]) == ("1.2", "0")
    # clk_rx_amp's output latches hold ck high into a high spine
    assert (values["v(xcamp.y2)"], values["v(ck)"], values["v(ckb)"], values["v(spine)"]) == ("1.2", "1.2", "0", "1.2")
    assert all(line.startswith(".ic ") for line in text.splitlines())


def guessed(text):
    assert all(line.startswith(".ic ") for line in text.splitlines())
    values = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
    return {name[2:-1]: float(value) for name, value in values.items()}


def test_retime_guess_carries_zeros_with_i_high():
    values = guessed(lane.retime_guess(1.2))
    assert values["xret.ck"] == 1.2 and values["xret.ckb"] == 0
    assert [values[f"xret.a{k}"] for k in (1, 2, 3)] == [1.2, 0, 1.2] and values["rxd0"] == 0
    assert [values[name] for name in ("xret.bb", "xret.b1", "xret.b2")] == [1.2, 0, 1.2] and values["rxd1"] == 0


def test_demux_guess_holds_zeros_and_the_dividers_of_i_high():
    values = guessed(lane.demux_guess(1.14))
    latches = [name for name in values if name.endswith("_s") and name[5:7] not in ("v4", "v2")]
    # five latches an input at 400 MHz (d0, d1) and at 200 MHz (four streams)
    assert len(latches) == 30 and all(values[name] == 1.14 for name in latches)
    assert (values["xdmx.c8"], values["xdmx.c4"], values["xdmx.c2"]) == (1.14, 0, 0)
    assert (values["xdmx.v4m"], values["xdmx.v4s_s"], values["xdmx.t4"]) == (0, 1.14, 0)
    assert values["clk200"] == 1.14 and all(values[f"q{k}"] == 0 for k in range(8))


def test_demux_guess_needs_its_latches():
    with pytest.raises(lane.BenchError, match="divider latch v4m_s"):
        lane.demux_guess(1.2, "xa1 ed0a_s c4 a vdd sg13_lv_pmos w=1u l=0.13u\n")
    divider = "\n".join(f"x{k} {node} c a vdd sg13_lv_pmos w=1u l=0.13u" for k, node in
                         enumerate(("v4m_s", "v4s_s", "v2m_s", "v2s_s")))
    with pytest.raises(lane.BenchError, match="no data latch"):
        lane.demux_guess(1.2, divider)


def first_word(*ones):
    pattern = np.zeros(16, dtype=int)
    pattern[list(ones)] = 1
    return pattern


def test_transmit_guess_follows_the_first_word():
    # serial bit k is ser_tree's input dk; every mux passes its d0 input and holds its d1 input
    values = guessed(lane.transmit_guess(1.2, first_word(0)))
    assert values["d"] == 1.2 and values["db"] == 0
    assert values["xser.stream_p"] == 1.2 and values["xser.stream_a"] == 1.2 and values["xser.xmux_d.mux_n"] == 0
    assert values["xdrv.d_held"] == 1.2 and values["xdrv.db_held"] == 0 and values["xdrv.d_store_n"] == 0
    assert all(values[f"xser.xmux_{name}.held"] == 0 for name in "pqrsabd")
    values = guessed(lane.transmit_guess(1.2, first_word(6)))
    assert values["xser.xmux_q.held"] == 1.2 and values["xser.xmux_q.held_n"] == 0
    assert values["d"] == 0 and values["xdrv.db_held"] == 1.2 and values["xdrv.db_store_n"] == 0
    values = guessed(lane.transmit_guess(1.2, first_word(1)))
    assert values["xser.stream_r"] == 1.2 and values["xser.stream_b"] == 1.2
    assert values["xser.xmux_d.held"] == 1.2 and values["d"] == 0
    values = guessed(lane.transmit_guess(1.2, first_word(2)))
    assert values["xser.xmux_a.held"] == 1.2 and values["xser.stream_q"] == 1.2


def test_bench_clocks_start_low():
    sources = stimulus.tx_sources(lane.lane_pattern(), lane.START_NS)
    for name, _, _, inverted in stimulus.CLOCKS:
        unit = next(line for line in sources.splitlines() if line.startswith(f"v_stim_{name} "))
        assert unit.split("pulse(")[1].split()[0] == ("1" if inverted else "0")


def test_transmit_guess_refuses_a_tree_it_cannot_read():
    with pytest.raises(lane.BenchError, match="before it is driven"):
        lane.transmit_guess(1.2, first_word(0), "xmux_a stream_p stream_q ck400 ck400b stream_a vdd vss ser_mux2\n")
    with pytest.raises(lane.BenchError, match="no mux"):
        lane.transmit_guess(1.2, first_word(0), "* empty\n")
    with pytest.raises(lane.BenchError, match="does not drive d"):
        lane.transmit_guess(1.2, first_word(0), "xmux_p d0 d4 ck200 ck200b stream_p vdd vss ser_mux2\n")


def test_slicer_guess_resets_both_strongarms_on_either_netlist():
    for extracted, name in ((True, "v(xslc.xsa_op)"), (False, "v(xslc.xsa.op)")):
        text = lane.slicer_guess(1.14, extracted)
        values = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
        assert values[name] == "1.14"
        assert values["v(qa)"] == "0" and values["v(qb)"] == "0"
        assert values["v(xslc.qa_b)"] == "1.14" and values["v(xslc.qb_b)"] == "1.14"
        assert len(values) == 12
        assert all(line.startswith(".ic ") for line in text.splitlines())
