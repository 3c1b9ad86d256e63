"""Model-to-lane gap split on signals with known answers."""

import importlib.util
import pathlib

import numpy as np
import pytest

from sikir import model, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_split", ROOT / "benches" / "model_split.py")
split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(split)


def linear_integrator(samples=300):
    rates = 0.004 * np.array([[-1.0, -1.0], [0.0, 0.0], [1.0, 1.0]])
    return model.Integrator(np.array([-1.0, 0.0, 1.0]), np.array([-1.0, 1.0]), rates, np.ones(samples))


def test_integrated_on_a_recorded_output_is_gain_times_area():
    time = np.arange(0.0, 2000.0, 1.0)
    amp = np.where((time >= 600) & (time < 700), 0.2, 0.0) - np.where((time >= 1300) & (time < 1350), 0.2, 0.0)
    held = split.integrated(linear_integrator(), time, amp, [500.0, 1200.0, 1320.0])
    assert held == pytest.approx([0.08, -0.04, -0.024])
    with pytest.raises(split.BenchError):
        split.integrated(linear_integrator(), time, amp, [1800.0])
    with pytest.raises(split.BenchError):
        split.integrated(linear_integrator(), time, amp, [])


def test_phase_counts_from_the_receiver_ui_of_each_bit():
    mux = stimulus.MUX_DELAY_NS * 1e3
    phases = split.aperture_phase([1000.0 + 240.0 - mux + 500.0, 1625.0 + 260.0 - mux + 500.0], [0, 1], 1000.0, 500.0)
    assert phases == pytest.approx([240.0, 260.0])


def test_parts_add_up_to_the_gap_with_their_signs():
    parts = split.split(300.0, 310.0, 312.0, 330.0, 350.0)
    assert parts == {"phase_mv": -10.0, "data_mv": -2.0, "preamplifier_mv": -18.0, "integrator_mv": -20.0,
                     "gap_mv": -50.0}
    parts = split.split(350.0, 340.0, 335.0, 320.0, 300.0)
    assert parts["phase_mv"] == 10.0 and parts["data_mv"] == 5.0 and parts["integrator_mv"] == 20.0
    assert parts["gap_mv"] == 50.0
    with pytest.raises(split.BenchError):
        split.split(float("nan"), 1.0, 1.0, 1.0, 1.0)


def plane_table(main=100.0, post=10.0, neighbour=5.0):
    phases = np.arange(0.0, 625.0, 5.0)
    cursors = np.tile([0.0, main, post, 0.0, 0.0], (phases.size, 1))
    neighbours = np.tile([0.0, neighbour, 0.0, 0.0, 0.0], (phases.size, 1))
    return {"phase_ps": phases.tolist(), "cursors_mv": cursors.tolist(), "neighbour_mv": neighbours.tolist(),
            "cursor_first": -1}


def test_cursor_plane_on_the_bits_sent():
    bits = np.array([1, 1, -1, 1, -1, -1, 1, 1, 1, -1], dtype=float)
    quiet = np.zeros(bits.size)
    other = -bits
    # held bit 3 (a 1) after a 0, bit 5 (a 0) after a 0: main less or plus the post-cursor
    held = split.plane_held(plane_table(), 240.0, bits, [quiet], np.array([3, 5]))
    assert held == pytest.approx([100.0 - 10.0, 100.0 + 10.0])
    # a neighbour of the opposite data takes its cursor off every bit
    held = split.plane_held(plane_table(post=0.0), 240.0, bits, [other, other], np.array([3, 5]))
    assert held == pytest.approx([90.0, 90.0])
    with pytest.raises(split.BenchError):
        split.plane_held(plane_table(), 240.0, bits, [quiet], np.array([0]))


def test_missing_lane_run_fails(tmp_path):
    assert split.main(["--corner", "tt", "--lane", str(tmp_path), "--code", "60"]) == 1
