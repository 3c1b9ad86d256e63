"""Deskew step bench: schedule, code sources and edge counting on known waveforms."""

import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("deskew_step", ROOT / "benches" / "deskew_step.py")
step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step)

P = step.PERIOD
VDD = 1.14
GRID = 1e-12


def square(grid, rises, width=P / 2, ramp=30e-12):
    """Pulses of the given width from each rising time."""
    value = np.zeros(grid.size)
    for rise in rises:
        value += np.clip((grid - rise) / ramp + 0.5, 0, 1) - np.clip((grid - rise - width) / ramp + 0.5, 0, 1)
    return VDD * value


def run(delay=3.2e-9, drop=None, extra=None, slip=False):
    """Output of a line of fixed delay, optionally with one pulse lost or one added
    at 20 ns, and i from a divider that toggles on every output rise."""
    grid = np.arange(0, 40e-9, GRID)
    rises = 1e-9 + np.arange(int(38e-9 / P)) * P + delay
    rises = rises[rises < 39e-9]
    if drop is not None:
        rises = rises[np.abs(rises - drop) > P / 4]
    out = square(grid, rises)
    if extra is not None:
        out += square(grid, [extra], width=100e-12)
    index = np.arange(rises.size)
    keep = index % 2 == 0
    if slip:
        keep = np.where(rises < 21e-9, keep, ~keep)
    toggles = rises[keep]
    phase = square(grid, toggles + 150e-12, width=P)
    return grid, out, phase


def test_clean_window_counts_nothing():
    grid, out, phase = run()
    assert step.count_window(grid, out, phase, VDD / 2, 15e-9, 18e-9)[:3] == (0, 0, 0)


def test_lost_pulse_counts_both_edges():
    grid, out, phase = run(drop=4.2e-9 + 25 * P)
    rising, falling, _, _ = step.count_window(grid, out, phase, VDD / 2, 15e-9, 18e-9)
    assert (rising, falling) == (-1, -1)


def test_extra_pulse_and_its_width():
    grid, out, phase = run(extra=4.2e-9 + 25 * P + 0.4e-9)
    rising, falling, _, narrowest = step.count_window(grid, out, phase, VDD / 2, 15e-9, 18e-9)
    assert (rising, falling) == (1, 1)
    assert narrowest < 120e-12


def test_divider_slip():
    grid, out, phase = run(slip=True)
    assert step.count_window(grid, out, phase, VDD / 2, 15e-9, 18e-9)[2] == 1


def test_window_past_the_run_fails():
    grid, out, phase = run()
    with pytest.raises(step.BenchError, match="past the run"):
        step.count_window(grid, out, phase, VDD / 2, 30e-9, 36e-9)


def test_schedule_steps_by_one_and_returns():
    changes, windows, stop = step.schedule()
    assert len(windows) == len(step.GROUPS)
    times = [when for when, _ in changes]
    assert times == sorted(times)
    for (first, last, base), (group_base, steps) in zip(windows, step.GROUPS):
        inside = [code for when, code in changes if first <= when <= last]
        assert base == group_base and inside == list(steps)
    with pytest.raises(step.BenchError, match="not one code"):
        step.schedule(((5, (7, 5)),))
    with pytest.raises(step.BenchError, match="not on its base"):
        step.schedule(((5, (6,)),))


def test_code_sources_levels():
    text = step.code_sources([(0.0, 5), (3e-9, 6)])
    # bit 0 falls, bit 1 rises, bit 2 stays high, the rest stay low
    pwl = {int(m.group(1)): m.group(2) for m in re.finditer(r"^v_code(\d) \S+ 0 pwl\(([^)]*)\)", text, re.M)}
    assert pwl[0].split()[1] == "1" and pwl[0].split()[-1] == "0"
    assert pwl[1].split()[1] == "0" and pwl[1].split()[-1] == "1"
    assert pwl[2].split() == ["0.0000n", "1"]
    assert all(pwl[bit].split() == ["0.0000n", "0"] for bit in (3, 4, 5, 6))
    assert text.count("r_code") == 7
