"""Statistical eye of the integrating receiver: held-value distributions, BER, margin and height.

Equation numbers are those of the model document (Statistical eye, Equations).
"""

import math

import numpy as np
from scipy.special import ndtr, ndtri

TARGET_BER = 1e-12


class EyeError(ValueError):
    pass


# Inputs

def check_cursors(cursors_mv, name="cursors_mv", columns=None):
    """A finite 2-D array of cursors in mV, one row a phase."""
    try:
        array = np.asarray(cursors_mv, dtype=float)
    except (TypeError, ValueError) as error:
        raise EyeError(f"{name} is not numeric: {error}") from None
    if array.ndim != 2 or array.shape[0] < 2 or array.shape[1] < 1:
        raise EyeError(f"{name} must be phases x cursors, got shape {array.shape}")
    if columns is not None and array.shape[1] != columns:
        raise EyeError(f"{name} has {array.shape[1]} cursors, expected {columns}")
    if not np.isfinite(array).all():
        raise EyeError(f"{name} holds values that are not finite")
    return array


def check_phases(phase_ps, ui_ps):
    """A uniform grid of phases in ps over [0, ui_ps)."""
    phase = np.asarray(phase_ps, dtype=float)
    if phase.ndim != 1 or phase.size < 2 or not np.isfinite(phase).all():
        raise EyeError("phase_ps must be a finite 1-D grid of at least two phases")
    step = phase[1] - phase[0]
    if step <= 0 or not np.allclose(np.diff(phase), step, atol=1e-6 * ui_ps):
        raise EyeError("phase_ps must be uniform and increasing")
    if abs(phase[0]) > 1e-9 or abs(phase[-1] + step - ui_ps) > 1e-6 * ui_ps:
        raise EyeError(f"phase_ps must cover [0, {ui_ps:g}) ps exactly, got {phase[0]:g} to {phase[-1]:g} "
                       f"in steps of {step:g}")
    return phase, step


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise EyeError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# Held value

def aperture_parts(response, phases_ps, offset_ps, window):
    """response(p + w + offset) for every phase p and aperture sample w, zero outside (1 ps samples)."""
    index = np.rint(np.asarray(phases_ps)[:, None] + offset_ps + np.arange(window)[None, :]).astype(int)
    inside = (index >= 0) & (index < response.size)
    out = np.zeros(index.shape)
    out[inside] = response[index[inside]]
    return out


def patterns(count):
    """Every +-1 pattern of count bits, one a row."""
    rows = np.arange(2 ** count)[:, None] >> np.arange(count)[None, :] & 1
    return 2.0 * rows - 1.0


def held_values(signs, parts, integrate, fixed=None):
    """Held value (V) of each bit pattern at each phase (eq. 2).

    parts: bits x phases x aperture samples, the preamplifier output (V) of each bit at 1 ps
    steps through the aperture; integrate: the integrator, samples of its input (V) to the held
    value (V); fixed: a voltage that adds to every pattern (phases x samples).
    """
    held = np.zeros((signs.shape[0], parts.shape[1]))
    for first in range(0, parts.shape[1], 16):
        block = slice(first, first + 16)
        voltage = np.einsum("sk,kpw->spw", signs, parts[:, block])
        if fixed is not None:
            voltage += fixed[None, block]
        held[:, block] = integrate(voltage)
    return held


# Distributions

def spread(pdf, shift_bins):
    """pdf moved by a fractional number of bins along its last axis, split between neighbours."""
    whole = np.floor(shift_bins).astype(int)
    part = shift_bins - whole
    out = np.zeros_like(pdf)
    size = pdf.shape[-1]
    for row in range(pdf.shape[0]):
        for offset, weight in ((whole[row], 1.0 - part[row]), (whole[row] + 1, part[row])):
            if weight == 0.0:
                continue
            if abs(offset) >= size:
                raise EyeError("held-value grid too small for the cursors")
            if offset >= 0:
                out[row, offset:] += weight * pdf[row, :size - offset]
            else:
                out[row, :offset] += weight * pdf[row, -offset:]
    return out


def interference_pdf(cursors_mv, step_mv=0.05):
    """Distribution of sum_k c_k s_k with s_k = +-1 equally likely, at each phase (eq. 5).

    cursors_mv: phases x cursors (mV). Returns (grid_mv, pdf), pdf phases x bins, each row summing to one.
    """
    cursors = check_cursors(cursors_mv)
    step = positive(step_mv, "step_mv")
    reach = float(np.abs(cursors).sum(axis=1).max())
    bins = int(math.ceil(reach / step)) + 2
    grid = step * np.arange(-bins, bins + 1)
    pdf = np.zeros((cursors.shape[0], grid.size))
    pdf[:, bins] = 1.0
    for column in cursors.T:
        pdf = 0.5 * (spread(pdf, column / step) + spread(pdf, -column / step))   # eq. 5
    return grid, pdf


def held_pdf(main_mv, cursors_mv, step_mv=0.05):
    """Distribution of the held value for random data: main cursor of either sign plus interference (eq. 6)."""
    main = np.asarray(main_mv, dtype=float)
    grid, pdf = interference_pdf(cursors_mv, step_mv)
    if main.shape != (pdf.shape[0],) or not np.isfinite(main).all():
        raise EyeError(f"main_mv must hold one finite value a phase, got shape {main.shape}")
    pad = int(math.ceil(np.abs(main).max() / step_mv)) + 2
    wide = np.pad(pdf, ((0, 0), (pad, pad)))
    grid = step_mv * np.arange(-(grid.size // 2 + pad), grid.size // 2 + pad + 1)
    return grid, 0.5 * (spread(wide, main / step_mv) + spread(wide, -main / step_mv))   # eq. 6


def split_main(cursors_mv, cursor_first):
    """Main cursor column and the remaining columns of a cursor table."""
    cursors = check_cursors(cursors_mv)
    main = -int(cursor_first)
    if not 0 <= main < cursors.shape[1]:
        raise EyeError(f"cursor_first {cursor_first} puts the main cursor outside {cursors.shape[1]} columns")
    return cursors[:, main], np.delete(cursors, main, axis=1)


# Error rate

def ber_noise(main_mv, grid_mv, pdf, threshold_mv, noise_mv):
    """BER at each phase from Gaussian noise on the held value (eq. 7).

    A decision is 1 when held + threshold + noise > 0. threshold_mv: scalar or one a phase (mV).
    """
    sigma = positive(noise_mv, "noise_mv")
    main = np.asarray(main_mv, dtype=float)[:, None]
    threshold = np.broadcast_to(np.asarray(threshold_mv, dtype=float), main.shape[:1])[:, None]
    level = grid_mv[None, :] + threshold
    wrong_one = ndtr(-(main + level) / sigma)          # eq. 7, a 1 sent
    wrong_zero = ndtr((level - main) / sigma)          # eq. 7, a 0 sent
    return 0.5 * np.einsum("pn,pn->p", pdf, wrong_one + wrong_zero)


def jitter_average(ber, phase_step_ps, jitter_ps):
    """BER averaged over Gaussian phase jitter, circular over one UI (eq. 8)."""
    sigma = positive(jitter_ps, "jitter_ps")
    step = positive(phase_step_ps, "phase_step_ps")
    reach = int(math.ceil(8 * sigma / step))
    if 2 * reach + 1 > ber.shape[0]:
        raise EyeError("jitter wider than the phase grid")
    offsets = step * np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (offsets / sigma) ** 2)
    weights /= weights.sum()
    out = np.zeros_like(ber)
    for offset, weight in zip(range(-reach, reach + 1), weights):
        out += weight * np.roll(ber, offset, axis=0)   # eq. 8
    return out


def ber_map(cursors_mv, cursor_first, neighbours_mv=(), offset_mv=0.0, thresholds_mv=(0.0,),
            noise_mv=2.0, jitter_ps=4.0, phase_step_ps=1.0, step_mv=0.05):
    """BER against phase and threshold for the victim's cursors and each neighbour's (eq. 4 to 8).

    offset_mv: fixed held offset at each phase (scalar or one a phase), for example the clock coil's.
    Returns phases x thresholds.
    """
    main, others = split_main(cursors_mv, cursor_first)
    columns = [others]
    for index, neighbour in enumerate(neighbours_mv):
        neighbour = check_cursors(neighbour, f"neighbour {index}")
        if neighbour.shape[0] != main.size:
            raise EyeError(f"neighbour {index} has {neighbour.shape[0]} phases, the victim {main.size}")
        columns.append(neighbour)
    interference = np.hstack(columns)                  # eq. 4
    grid, pdf = interference_pdf(interference, step_mv)
    offset = np.broadcast_to(np.asarray(offset_mv, dtype=float), main.shape)
    if not np.isfinite(offset).all():
        raise EyeError("offset_mv is not finite")
    ber = np.stack([ber_noise(main, grid, pdf, offset + threshold, noise_mv)
                    for threshold in np.atleast_1d(thresholds_mv)], axis=1)
    return jitter_average(ber, phase_step_ps, jitter_ps)


# Figures

def open_run(passing):
    """Longest circular run of True phases: (first index, length); (0, 0) if none."""
    passing = np.asarray(passing, dtype=bool)
    size = passing.size
    if passing.all():
        return 0, size
    best = (0, 0)
    start = int(np.argmin(passing))                    # a failing phase
    length = 0
    for step in range(1, size + 1):
        index = (start + step) % size
        if passing[index]:
            length += 1
            if length > best[1]:
                best = ((index - length + 1) % size, length)
        else:
            length = 0
    return best


def margin(ber, phase_step_ps, ui_ps, target=TARGET_BER):
    """Timing margin (UI) and eye centre (ps): the widest run of phases with BER under target (eq. 9)."""
    first, length = open_run(np.asarray(ber) < target)
    width = length * phase_step_ps
    centre = (first * phase_step_ps + (width - phase_step_ps) / 2) % ui_ps if length else float("nan")
    return width / ui_ps, centre


def eye_height(cursors_mv, cursor_first, neighbours_mv=()):
    """Smallest correctly signed held value at each phase, worst data on every cursor (eq. 10)."""
    main, others = split_main(cursors_mv, cursor_first)
    height = main - np.abs(others).sum(axis=1)         # eq. 10
    for index, neighbour in enumerate(neighbours_mv):
        neighbour = check_cursors(neighbour, f"neighbour {index}")
        height = height - np.abs(neighbour).sum(axis=1)
    return height


def pattern_held(cursors_mv, cursor_first, bits, phase_index):
    """Held values (mV) of a bit sequence at one phase row, one a decided bit (eq. 4)."""
    cursors = check_cursors(cursors_mv)
    signs = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if signs.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise EyeError("bits must be a 1-D sequence of 0 and 1")
    row = cursors[phase_index]
    first = int(cursor_first)
    span = row.size
    decided = range(max(0, first + span - 1), signs.size + min(0, first))
    held = []
    for n in decided:
        held.append(sum(row[k] * signs[n - (first + k)] for k in range(span)))   # eq. 4
    return np.array(held)


def refine(cursors_mv, phase_ps, ui_ps, step_ps=1.0):
    """Cursor table interpolated onto a finer phase grid, wrapping into the next bit at one UI."""
    cursors = check_cursors(cursors_mv)
    phase, _ = check_phases(phase_ps, ui_ps)
    if cursors.shape[0] != phase.size:
        raise EyeError(f"{cursors.shape[0]} cursor rows for {phase.size} phases")
    # at one UI the aperture holds the next bit: every cursor moves one column earlier
    wrapped = np.append(cursors[0, 1:], 0.0)
    rows = np.vstack([cursors, wrapped])
    axis = np.append(phase, ui_ps)
    fine = np.arange(0.0, ui_ps, positive(step_ps, "step_ps"))
    table = np.stack([np.interp(fine, axis, rows[:, column]) for column in range(rows.shape[1])], axis=1)
    return fine, table


def refine_values(values, phase_ps, ui_ps, step_ps=1.0):
    """A periodic quantity against phase on the finer grid."""
    values = np.asarray(values, dtype=float)
    phase, _ = check_phases(phase_ps, ui_ps)
    if values.shape != phase.shape or not np.isfinite(values).all():
        raise EyeError("values must be finite, one a phase")
    fine = np.arange(0.0, ui_ps, positive(step_ps, "step_ps"))
    return np.interp(fine, np.append(phase, ui_ps), np.append(values, values[0]))


def q_of(ber):
    """Gaussian Q of an error rate, for reading a bathtub."""
    return -ndtri(np.asarray(ber, dtype=float))
