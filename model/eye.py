# ----------------------------------------------------------------------------
# eye.py    eye opening at the slicer input
# ----------------------------------------------------------------------------
"""Eye figures from a waveform, its sampling instants and the true bits.

Each bit k is sampled at instants[k]. The eye is folded about those
instants, so phase 0 is the trained sampling instant of every bit. At each
phase tau the inner opening is the lowest '1' less the highest '0'.

  eye_mv_over_half_ui  lowest opening over tau in [-UI/4, +UI/4]
  eye_height_mv        highest opening over all phases
  eye_width_ui         span of phases, around the best one, over which every
                       '1' is above the decision level and every '0' below it
"""

import numpy as np


class EyeError(ValueError):
    pass


def _check(time, volts, instants, bits):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.size < 2 or time.shape != volts.shape:
        raise EyeError("waveform: time and voltage must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise EyeError("waveform: holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise EyeError("waveform: time is not increasing")
    if instants.shape != bits.shape or instants.size == 0:
        raise EyeError("one true bit is needed for each sampling instant")
    if not np.all(np.isin(bits, (0, 1))):
        raise EyeError("true bits hold values other than 0 and 1")
    if np.count_nonzero(bits) == 0 or np.count_nonzero(bits == 0) == 0:
        raise EyeError("an eye needs both ones and zeros")
    return time, volts, instants, bits.astype(bool)


def opening(time, volts, instants, bits, ui, points=257, threshold=0.0):
    """Phases (s) over +-1 UI and, at each, the lowest one, the highest zero.

    The fold reaches a whole UI either side so that a sampling instant far
    from the eye centre still sees the whole eye.
    """
    time, volts, instants, bits = _check(time, volts, instants, bits)
    if ui <= 0:
        raise EyeError("UI must be positive")
    phases = np.linspace(-ui, ui, points)
    span = (instants[0] - ui, instants[-1] + ui)
    if span[0] < time[0] or span[1] > time[-1]:
        raise EyeError("sampling instants run outside the waveform")
    grid = instants[None, :] + phases[:, None]
    samples = np.interp(grid, time, volts) - threshold
    lowest_one = samples[:, bits].min(axis=1)
    highest_zero = samples[:, ~bits].max(axis=1)
    return phases, lowest_one, highest_zero


def _open_span(lowest_one, highest_zero):
    """First and last index of the open run that holds the widest opening."""
    open_at_level = (lowest_one > 0) & (highest_zero < 0)
    if not np.any(open_at_level):
        return None
    inner = np.where(open_at_level, lowest_one - highest_zero, -np.inf)
    left = right = int(np.argmax(inner))
    while left > 0 and open_at_level[left - 1]:
        left -= 1
    while right < len(inner) - 1 and open_at_level[right + 1]:
        right += 1
    return left, right


def measure(time, volts, instants, bits, ui, points=257, threshold=0.0):
    """Returns eye_mv_over_half_ui, eye_height_mv, eye_width_ui."""
    phases, lowest_one, highest_zero = opening(
        time, volts, instants, bits, ui, points, threshold)
    inner = lowest_one - highest_zero

    window = np.abs(phases) <= ui / 4 + 1e-18
    over_half_ui = inner[window].min()
    height = inner.max()

    # width at the decision level, contiguous about the best phase
    span = _open_span(lowest_one, highest_zero)
    width = 0.0 if span is None else (phases[span[1]] - phases[span[0]]) / ui

    return {"eye_mv_over_half_ui": 1e3 * over_half_ui,
            "eye_height_mv": 1e3 * height,
            "eye_width_ui": float(width)}


def centre_phase(time, volts, instants, bits, ui, points=257, threshold=0.0):
    """Phase (s) at the middle of the eye's width at the decision level.

    Training moves the sampling instant by this much.
    """
    phases, lowest_one, highest_zero = opening(
        time, volts, instants, bits, ui, points, threshold)
    span = _open_span(lowest_one, highest_zero)
    if span is None:
        raise EyeError("the eye is closed at the decision level")
    return 0.5 * (phases[span[0]] + phases[span[1]])


def crossings(time, volts, level, rising=True):
    """Times at which a waveform crosses a level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float) - level
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise EyeError("waveform: time and voltage must be equal 1-D arrays")
    if rising:
        index = np.nonzero((volts[:-1] < 0) & (volts[1:] >= 0))[0]
    else:
        index = np.nonzero((volts[:-1] > 0) & (volts[1:] <= 0))[0]
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)
