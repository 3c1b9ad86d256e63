"""Lane measurements: sampled bits, bit errors, energy per bit and eye height."""

import math
import re

import numpy as np


class MeasureError(ValueError):
    pass


def sample_bits(t, v, times, threshold=0.0):
    """Logic value (1 above threshold) of v at each instant, linearly interpolated."""
    t, v = _waveform(t, v, "v")
    times = _instants(t, times)
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def compare_bits(received, sent, max_shift=None, min_bits=32, shifts=None):
    """Fewest bit errors of received against the periodic pattern sent.

    received[k] is compared with sent[(k + shift) % len(sent)] for every shift
    from 0 to len(sent) - 1 (or to max_shift), or only for the shifts listed
    in shifts (taken modulo len(sent)), and the first shift with the fewest
    errors, in that order, wins. Returns (errors, bits_compared, shift).

    A lane compares at the shifts its latency allows, so that a stream from
    elsewhere, or this one a few bits late, counts its errors.

    Inverted data is never taken as aligned. Every shift of an inverted
    m-sequence disagrees in about half the bits (63 of 127 over a whole PRBS7
    period), and a stuck stream disagrees wherever the pattern has the other
    value (64 of 127 for zeros against PRBS7). Shorter windows than one period
    can align a little better by chance.
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    period = sent.size
    if period < 2:
        raise MeasureError(f"sent pattern has {period} bits, need at least 2")
    if received.size < min_bits:
        raise MeasureError(f"{received.size} received bits, need at least {min_bits} to align")
    if shifts is not None and max_shift is not None:
        raise MeasureError("give max_shift or shifts, not both")
    if shifts is None:
        if max_shift is None:
            max_shift = period - 1
        if isinstance(max_shift, bool) or not isinstance(max_shift, (int, np.integer)) \
                or not 0 <= max_shift < period:
            raise MeasureError(f"max_shift must be an integer from 0 to {period - 1}, got {max_shift!r}")
        allowed = list(range(max_shift + 1))
    else:
        allowed = _shifts(shifts, period)

    # fold the received bits onto one period as +-1 sums
    folded = np.zeros(period)
    np.add.at(folded, np.arange(received.size) % period, 2.0 * received - 1.0)

    # circular correlation: agreements minus disagreements at each shift
    pattern = 2.0 * sent - 1.0
    correlation = np.fft.irfft(np.conj(np.fft.rfft(folded)) * np.fft.rfft(pattern), n=period)
    errors = np.rint((received.size - correlation[allowed]) / 2.0).astype(np.int64)
    best = int(np.argmin(errors))
    return int(errors[best]), int(received.size), int(allowed[best])


def shift_window(expected, slack, period):
    """Shifts from expected - slack to expected + slack, expected first, modulo period."""
    for name, value in (("expected", expected), ("slack", slack), ("period", period)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasureError(f"{name} must be an integer, got {value!r}")
    if period < 2 or not 0 <= slack or 2 * slack + 1 > period:
        raise MeasureError(f"slack {slack} does not fit a period of {period}")
    order = [0] + [sign * step for step in range(1, slack + 1) for sign in (-1, 1)]
    return [int((expected + offset) % period) for offset in order]


def sent_index(instants, origin, ui):
    """Index of the bit sent at origin + k ui nearest to each instant."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.ndim != 1 or instants.size == 0 or not np.isfinite(instants).all():
        raise MeasureError("instants must be a non-empty 1-D finite array")
    if not (np.isfinite(origin) and np.isfinite(ui)) or ui <= 0:
        raise MeasureError(f"origin and ui must be finite and ui positive, got {origin!r}, {ui!r}")
    return np.rint((instants - origin) / ui).astype(np.int64)


def valid_middle(changes, clock_edges, period):
    """Phase after each clock edge of the middle of a data valid window, and the spread of the changes.

    The data changes at a fixed phase of the clock and holds for one period,
    so its middle lies half a period after the mean change (a circular mean
    over the period). Returns (middle, spread): phase from the clock edge, and
    the largest distance of a change from the mean, both in s.
    """
    changes = np.atleast_1d(np.asarray(changes, dtype=float))
    clock_edges = np.atleast_1d(np.asarray(clock_edges, dtype=float))
    if changes.ndim != 1 or changes.size == 0:
        raise MeasureError("no data changes to place the valid window")
    if clock_edges.ndim != 1 or clock_edges.size < 2:
        raise MeasureError("need at least two clock edges")
    if not (np.isfinite(changes).all() and np.isfinite(clock_edges).all()) or (np.diff(clock_edges) <= 0).any():
        raise MeasureError("clock edges must be finite and increasing, changes finite")
    if not np.isfinite(period) or period <= 0:
        raise MeasureError(f"period must be positive, got {period!r}")
    inside = (changes >= clock_edges[0]) & (changes < clock_edges[-1])
    if not inside.any():
        raise MeasureError("no data change lies between the clock edges")
    changes = changes[inside]
    last = clock_edges[np.searchsorted(clock_edges, changes, side="right") - 1]
    angle = 2 * np.pi * (changes - last) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    spread = float(np.max(np.abs(np.angle(np.exp(1j * (angle - mean)))))) * period / (2 * np.pi)
    change = (mean % (2 * np.pi)) * period / (2 * np.pi)
    return float((change + period / 2) % period), spread


def _shifts(shifts, period):
    allowed = []
    for shift in np.atleast_1d(np.asarray(shifts, dtype=object)):
        if isinstance(shift, (bool, np.bool_)) or not isinstance(shift, (int, np.integer)):
            raise MeasureError(f"shifts must be integers, got {shift!r}")
        value = int(shift) % period
        if value not in allowed:
            allowed.append(value)
    if not allowed:
        raise MeasureError("no shifts allowed")
    return allowed


def energy_pj_per_bit(t, i_supply, v_supply, t_start, t_stop, bits, sign=-1.0):
    """Supply energy from t_start to t_stop over bits, in pJ per bit.

    Power is sign * v_supply * i_supply, integrated by the trapezoid rule
    (times in s, current in A, voltage in V, scalar or one per time point).
    The default sign suits ngspice's i(vsource), which is negative while the
    source delivers current out of its positive terminal. Negative energy
    means the sign is wrong and is an error.
    """
    t, i_supply = _waveform(t, i_supply, "i_supply")
    if np.ndim(v_supply) == 0:
        v_supply = np.full(t.size, float(v_supply))
    _, v_supply = _waveform(t, v_supply, "v_supply")
    if sign not in (1, -1):
        raise MeasureError(f"sign must be +1 or -1, got {sign!r}")
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise MeasureError(f"bit count must be a positive integer, got {bits!r}")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is not inside the data "
                           f"({t[0]:g} to {t[-1]:g} s)")

    # window with interpolated ends
    power = sign * v_supply * i_supply
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    window = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))
    energy = float(np.sum(0.5 * (window[1:] + window[:-1]) * np.diff(times)))
    if energy < 0:
        raise MeasureError(f"supply energy is negative ({energy:.4g} J): "
                           "check the sign of the supply current")
    return energy / bits * 1e12


def eye_height_mv(t, vdiff, instants, bits):
    """Smallest correctly signed vdiff at the sampling instants, in mV.

    Each sample counts as vdiff for a 1 and -vdiff for a 0, so a wrong
    decision gives a negative height.
    """
    t, vdiff = _waveform(t, vdiff, "vdiff")
    instants = _instants(t, instants)
    bits = _bits(bits, "bits")
    if bits.size != instants.size:
        raise MeasureError(f"{instants.size} instants but {bits.size} bits")
    signed = np.interp(instants, t, vdiff) * (2.0 * bits - 1.0)
    return float(signed.min()) * 1e3


def worst(values, key="min"):
    """Worst value and its index (first one on a tie)."""
    if key not in ("min", "max"):
        raise MeasureError(f"key must be 'min' or 'max', got {key!r}")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"need a non-empty list of values, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise MeasureError(f"values are not all finite: {values.tolist()}")
    index = int(np.argmin(values) if key == "min" else np.argmax(values))
    return float(values[index]), index


NAME = re.compile(r"^[A-Za-z_][\w.]*$")


def format_figures(figures):
    """'name = value' lines, 6 significant digits."""
    lines = []
    for name, value in figures.items():
        if not isinstance(name, str) or not NAME.match(name):
            raise MeasureError(f"figure name {name!r} is not a single word")
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MeasureError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
        lines.append(f"{name} = {float(value):.6g}")
    return "\n".join(lines) + "\n"


def _waveform(t, v, label):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"time must be a 1-D array of at least 2 points, got shape {t.shape}")
    if v.shape != t.shape:
        raise MeasureError(f"{label} has shape {v.shape}, time has {t.shape}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError(f"time or {label} is not finite")
    if (np.diff(t) < 0).any() or t[-1] <= t[0]:
        raise MeasureError("time is not increasing")
    return t, v


def _instants(t, times):
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1 or times.size == 0:
        raise MeasureError("no sampling instants")
    if not np.isfinite(times).all():
        raise MeasureError("sampling instants are not finite")
    outside = (times < t[0]) | (times > t[-1])
    if outside.any():
        raise MeasureError(f"{int(outside.sum())} sampling instants outside the data "
                           f"({t[0]:g} to {t[-1]:g} s), first at {times[outside][0]:g} s")
    return times


def _bits(bits, label):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{label} must be a non-empty 1-D bit array, got shape {array.shape}")
    if array.dtype == bool:
        return array.astype(np.uint8)
    if not np.issubdtype(array.dtype, np.number):
        raise MeasureError(f"{label} is not numeric ({array.dtype})")
    if not np.isin(array, (0, 1)).all():
        bad = array[~np.isin(array, (0, 1))][0]
        raise MeasureError(f"{label} holds a non-binary value {bad!r}")
    return array.astype(np.uint8)
