"""Transmit current pulse, neighbour currents, and ngspice runs that report their CPU time."""

import os
import pathlib
import re
import resource
import subprocess
import time as clock

import numpy as np

from sikir import prbs, spice, stimulus, waves
from sikir.bench import UI, BenchError, say

START_NS = 2.0
# after the first bit's start at d: the last bit's response (3 UI) less its own UI, and margin
TAIL_NS = 1.5
# time step cap of the lane and of the pulse run
LANE_STEP_PS = 5.0
# stderr heartbeat during a run
HEARTBEAT_S = 60.0


def driver_pulse(context, bits=24, step_ps=LANE_STEP_PS):
    """Coil current of one BPM bit, fitted from a PRBS run of the transmitter at this corner."""
    pattern = prbs.prbs7(seed=0x3C, length=bits)
    first = stimulus.serial_latency_ns() * 1e-9 + START_NS * 1e-9
    stop = first * 1e9 + bits * UI * 1e9 + TAIL_NS
    sources = stimulus.tx_sources(pattern, START_NS, vdd_node="vdd_stim")
    body = f"""
vstim vdd_stim 0 {{vdd}}
vtx vdd_tx 0 {{vdd}}
{sources}
xser d7 d6 d5 d4 d3 d2 d1 d0 ck200 ck200b ck400 ck400b ck800 ck800b d db vdd_tx 0 ser_tree
xdrv d db ck0 ck90 vdd_tx vdd_tx vdd_tx txp txn_probe vdd_tx 0 tx_driver
vprobe txn_probe txn 0
xcpt txp vdd_tx 0 coil_clamp
xcnt txn vdd_tx 0 coil_clamp
xch txp txn rxp rxn a1p a1n a2p a2n coils
xcpr rxp vdd_tx 0 coil_clamp
xcnr rxn vdd_tx 0 coil_clamp
ra1 a1p a1n 500
ra2 a2p a2n 500
.option reltol=1e-3 method=gear
.tran {step_ps:g}p {stop:.3f}n
{control_block(stop, ["wrdata pulse.txt i(vprobe)"], save=["i(vprobe)"])}
"""
    run_timed(context.deck(f"transmit pulse at {context.corner}", body), context.folder, "pulse",
              f"transmit pulse run at {context.corner}", stop)
    wave = waves.read_wrdata(context.folder / "pulse.txt", ["i_coil"])
    return fit_pulse(wave["time"], wave["i_coil"], pattern, first)


def fit_pulse(time, current, pattern, first, span_ui=3, step=2e-12):
    """Least-squares single-bit response: i(t) = sum_k s_k p(t - t_k), s_k = +-1."""
    signs = np.where(np.asarray(pattern) > 0, 1.0, -1.0)
    points = int(np.ceil(UI / step))
    pulse = np.zeros(span_ui * points)
    offsets = np.zeros(span_ui * points)
    for phase in range(points):
        rows, values = [], []
        for k in range(span_ui - 1, len(signs)):
            at = first + k * UI + phase * step
            if at > time[-1]:
                break
            rows.append([signs[k - lag] for lag in range(span_ui)])
            values.append(np.interp(at, time, current))
        if len(rows) < 2 * span_ui:
            raise BenchError("transmit pulse run too short to fit the bit response")
        solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
        for lag in range(span_ui):
            pulse[lag * points + phase] = solution[lag]
            offsets[lag * points + phase] = lag * UI + phase * step
    order = np.argsort(offsets)
    return offsets[order], pulse[order]


def pulse_centre(pulse_time, pulse):
    """Middle of the main lobe at half its height, from the start of the bit at d.

    The main lobe is the larger one of either sign (the probe's current is negative for a 1).
    """
    pulse_time = np.asarray(pulse_time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if pulse_time.ndim != 1 or pulse_time.size < 3 or pulse.shape != pulse_time.shape:
        raise BenchError("pulse needs matching time and current arrays of at least 3 points")
    if not (np.isfinite(pulse).all() and np.isfinite(pulse_time).all()):
        raise BenchError("pulse is not finite")
    if pulse.max() == -pulse.min():
        raise BenchError("pulse has no main lobe")
    lobe = pulse if pulse.max() > -pulse.min() else -pulse
    peak = int(np.argmax(lobe))
    half = lobe[peak] / 2
    below = np.nonzero(lobe[:peak] < half)[0]
    after = np.nonzero(lobe[peak:] < half)[0]
    if below.size == 0 or after.size == 0:
        raise BenchError("pulse lobe does not fall below half height on both sides")
    i, j = below[-1], peak + after[0]
    rise = np.interp(half, [lobe[i], lobe[i + 1]], [pulse_time[i], pulse_time[i + 1]])
    fall = np.interp(half, [lobe[j], lobe[j - 1]], [pulse_time[j], pulse_time[j - 1]])
    return 0.5 * (rise + fall)


def neighbour_pwl(pulse_time, pulse, pattern, start, step=5e-12, tolerance=0.3e-3):
    """Neighbour coil current for pattern as a PWL, within 0.3 mA (2.5% of a pulse) of the fitted sum."""
    bits = np.asarray(pattern)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise BenchError("neighbour pattern must be a non-empty list of 0 and 1")
    signs = np.where(bits > 0, 1.0, -1.0)
    stop = start + (len(signs) + 3) * UI
    grid = np.arange(0.0, stop, step)
    current = np.zeros_like(grid)
    for k, sign in enumerate(signs):
        offset = start + k * UI
        current += sign * np.interp(grid - offset, pulse_time, pulse, left=0.0, right=0.0)
    keep = thin(grid, current, tolerance)
    return " ".join(f"{t * 1e9:.4f}n {i:.5e}" for t, i in zip(grid[keep], current[keep]))


def thin(x, y, tolerance):
    """Douglas-Peucker: indices of a polyline within tolerance of the full one.

    Each PWL corner is a time-step breakpoint, so a dense source slows the run severalfold.
    """
    keep = np.zeros(len(x), dtype=bool)
    keep[[0, -1]] = True
    stack = [(0, len(x) - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        span = slice(first + 1, last)
        line = y[first] + (y[last] - y[first]) * (x[span] - x[first]) / (x[last] - x[first])
        error = np.abs(y[span] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            stack += [(first, middle), (middle, last)]
    return np.nonzero(keep)[0]


# Timed runs

def control_block(stop_ns, commands, save=(), marks=8):
    """Control section: the transient in marks, each echoed to the log for the heartbeat, then commands."""
    lines = [".control"]
    if save:
        lines.append("save " + " ".join(save))
    first = True
    for mark in np.linspace(0, stop_ns, marks + 1)[1:-1]:
        lines += [f"stop when time > {mark:.3f}n", "run" if first else "resume",
                  f"echo progress {mark:.3f}", "delete all"]
        first = False
    lines += ["run" if first else "resume", "echo progress done", "rusage everything"]
    lines += list(commands)
    lines.append(".endc")
    return "\n".join(lines)


STATISTICS = {
    "timepoints": r"^Transient timepoints = (\S+)",
    "rejected": r"^Rejected timepoints = (\S+)",
    "iterations": r"^Total iterations = (\S+)",
    "transient_iterations": r"^Transient iterations = (\S+)",
    "analysis_s": r"^Total analysis time \(seconds\) = (\S+)",
    "transient_s": r"^Transient analysis time = (\S+)",
    "load_s": r"^Matrix load time = (\S+)",
}


def run_timed(deck_text, folder, name, label, stop_ns, timeout=7200):
    """Run one deck like spice.run, with progress and CPU seconds on stderr.

    Returns ngspice's statistics and cpu_s, the CPU seconds of the ngspice process.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if log.exists():
        log.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{label}: ngspice started, {stop_ns:.1f} ns")
    try:
        process = subprocess.Popen(["ngspice", "-b", "-o", str(log), deck.name], cwd=folder, env=env,
                                   stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    except FileNotFoundError as error:
        raise spice.SpiceError("ngspice is not installed") from error
    started = clock.monotonic()
    beat = started
    try:
        while process.poll() is None:
            clock.sleep(1.0)
            now = clock.monotonic()
            if now - started > timeout:
                process.kill()
                process.wait()
                raise spice.SpiceError(f"ngspice stopped after {timeout} s on {deck}")
            if now - beat >= HEARTBEAT_S:
                beat = now
                say(f"{label}: {_progress(log)} of {stop_ns:.1f} ns, {_process_cpu(process.pid):.0f} CPU s")
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    stderr = process.stderr.read()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text() if log.exists() else ""
    failed = process.returncode != 0 or "simulation(s) aborted" in text or "\nError" in text \
        or text.startswith("Error") or "progress done" not in text
    if failed:
        tail = "\n".join(text.splitlines()[-30:])
        raise spice.SpiceError(f"ngspice failed on {deck} (exit {process.returncode}):\n{tail}\n{stderr[-2000:]}")
    statistics = run_statistics(text)
    statistics["cpu_s"] = cpu
    say(f"{label}: ngspice ended, {cpu:.1f} CPU s ({statistics['timepoints']:.0f} time points, "
        f"{statistics['iterations']:.0f} iterations, {statistics['rejected']:.0f} rejected)")
    return statistics


def run_statistics(text):
    """ngspice's rusage figures from a log; a missing one is an error."""
    statistics = {}
    for key, pattern in STATISTICS.items():
        found = re.findall(pattern, text, re.M)
        if not found:
            raise spice.SpiceError(f"ngspice log has no {key} statistic")
        try:
            statistics[key] = float(found[-1])
        except ValueError as error:
            raise spice.SpiceError(f"ngspice {key} statistic is not a number: {found[-1]!r}") from error
    return statistics


def _progress(log):
    try:
        marks = re.findall(r"^progress (\S+)", log.read_text(), re.M)
    except OSError:
        return "0 ns"
    return f"{marks[-1]} ns" if marks else "0 ns"


def _process_cpu(pid):
    try:
        fields = pathlib.Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return float("nan")
