"""Transmit current pulse: a PRBS run of the serialiser and driver, and its fitted bit response."""

import numpy as np

from sikir import prbs, spice, stimulus, waves
from sikir.bench import UI, BenchError

START_NS = 2.0
TAIL_NS = 6.0


def driver_pulse(context, bits=24):
    """Coil current of one BPM bit, fitted from a PRBS run of the transmitter at this corner."""
    pattern = prbs.prbs7(seed=0x3C, length=bits)
    sources = stimulus.tx_sources(pattern, START_NS, vdd_node="vdd_stim")
    stop = START_NS + bits * UI * 1e9 + TAIL_NS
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
.tran 1p {stop:.3f}n
.control
run
wrdata pulse.txt i(vprobe)
.endc
"""
    spice.run(context.deck(f"transmit pulse at {context.corner}", body), context.folder, "pulse")
    wave = waves.read_wrdata(context.folder / "pulse.txt", ["i_coil"])
    time, current = wave["time"], wave["i_coil"]
    first = stimulus.serial_latency_ns() * 1e-9 + START_NS * 1e-9
    return fit_pulse(time, current, pattern, first)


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


def neighbour_pwl(pulse_time, pulse, seed, bits, start, step=5e-12, tolerance=0.3e-3):
    """Neighbour coil current as a PWL, within 0.3 mA (2.5% of a pulse) of the fitted sum."""
    signs = np.where(prbs.prbs7(seed=seed, length=bits) > 0, 1.0, -1.0)
    stop = start + (bits + 3) * UI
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
