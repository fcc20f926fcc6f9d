# ----------------------------------------------------------------------------
# measure.py    edge, delay and sampling measurements of waveforms
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def waveform(time, *waves):
    """Returns time and waves as float arrays after checking their shape.

    Time must be finite and strictly increasing, and every wave must hold
    one finite sample a time point.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("waveform: time must be a 1-D array of length >= 2")
    if not np.all(np.isfinite(time)):
        raise MeasureError("waveform: NaN or inf in the time points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform: time is not strictly increasing")
    out = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"waveform: {wave.shape} samples against {time.shape} times")
        if not np.all(np.isfinite(wave)):
            raise MeasureError("waveform: NaN or inf in the samples")
        out.append(wave)
    return time, out


def sample(time, wave, instants):
    """Wave at the given instants, which must lie inside the record."""
    time, (wave,) = waveform(time, wave)
    instants = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise MeasureError("sample: NaN or inf in the instants")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sample: an instant lies outside the record")
    return np.interp(instants, time, wave)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def signed_crossings(time, wave, level, equal_above=False):
    """Times where wave crosses level, interpolated, and +1 or -1 for a
    rising or a falling crossing, in time order.

    A sample exactly at the level counts as below it, or as above it with
    equal_above set.
    """
    time, (wave,) = waveform(time, wave)
    above = wave >= level if equal_above else wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times, np.where(above[index + 1], 1, -1)


def crossings(time, wave, level, rising, equal_above=False):
    """Times where wave crosses level in the given direction, interpolated."""
    times, signs = signed_crossings(time, wave, level, equal_above)
    return times[signs > 0] if rising else times[signs < 0]


def schmitt_edges(time, wave, low, high):
    """Rising and falling edges of a waveform with hysteresis.

    An edge counts only when the wave swings from below `low` to above
    `high` or back. Each edge is timed where it last passed the middle of
    the two levels. Returns (rise_times, fall_times).
    """
    if not low < high:
        raise MeasureError("schmitt_edges: low must be below high")
    time, (wave,) = waveform(time, wave)
    middle = (low + high) / 2
    rise_mid = crossings(time, wave, middle, True)
    fall_mid = crossings(time, wave, middle, False)
    rises, falls = [], []
    state = None
    for i in np.nonzero((wave > high) | (wave < low))[0]:
        level = wave[i] > high
        if level == state:
            continue
        if state is not None:
            pool = rise_mid if level else fall_mid
            before = pool[pool <= time[i]]
            (rises if level else falls).append(before[-1])
        state = level
    return np.array(rises), np.array(falls)


def runt_count(time, wave, vdd, tail):
    """Partial pulses: crossings of vdd/2 that are not full 20-80 % swings.

    Crossings in the last `tail` seconds of the record are left out, because
    an edge cut off by the end of the run has not finished its swing.
    """
    time, (wave,) = waveform(time, wave)
    last = time[-1] - tail
    rise_half = crossings(time, wave, vdd / 2, True)
    fall_half = crossings(time, wave, vdd / 2, False)
    rises, falls = schmitt_edges(time, wave, 0.2 * vdd, 0.8 * vdd)
    half = np.sum(rise_half < last) + np.sum(fall_half < last)
    full = np.sum(rises < last) + np.sum(falls < last)
    return int(half - full)


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def edge_delays(reference, response, longest, missing="raise"):
    """Delay from every reference edge to the first response edge after it.

    A reference edge with no response within `longest` seconds raises, or
    gets NaN with missing="nan" (an output that holds shows no edge). No
    response edge may answer two reference edges.
    """
    if missing not in ("raise", "nan"):
        raise MeasureError(f"edge_delays: missing must be 'raise' or 'nan', not {missing!r}")
    reference = np.asarray(reference, dtype=float)
    response = np.sort(np.asarray(response, dtype=float))
    if reference.size == 0:
        raise MeasureError("edge_delays: no reference edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(response))):
        raise MeasureError("edge_delays: NaN or inf in the edge times")
    delays = []
    for t in reference:
        later = response[(response >= t) & (response <= t + longest)]
        if later.size:
            delays.append(later[0] - t)
        elif missing == "nan":
            delays.append(np.nan)
        else:
            raise MeasureError(f"edge_delays: no response within {longest:.3g} s "
                               f"of the reference edge at {t:.4g} s")
    delays = np.array(delays)
    picked = (reference + delays)[np.isfinite(delays)]
    if np.unique(np.round(picked, 16)).size != picked.size:
        raise MeasureError("edge_delays: one response edge answers two reference edges")
    return delays


def launch_delays(edges, launches, longest):
    """Delay from the latest launching edge before each edge, within longest."""
    launches = np.sort(np.asarray(launches, dtype=float))
    out = []
    for edge in np.asarray(edges, dtype=float):
        before = launches[(launches < edge) & (launches >= edge - longest)]
        if before.size == 0:
            raise MeasureError(f"launch_delays: no launching edge within {longest:.3g} s "
                               f"before {edge:.4g} s")
        out.append(edge - before.max())
    return np.array(out)


def paired_delays(launch, arrive):
    """Delay of the k-th arriving edge from the k-th launched edge.

    This holds for a first-in first-out chain of edges that starts at rest.
    Launched edges still in flight at the end may have no partner. An
    arriving edge without a launch, or one that comes before its launch,
    fails.
    """
    launch = np.asarray(launch, dtype=float)
    arrive = np.asarray(arrive, dtype=float)
    if launch.size == 0:
        raise MeasureError("paired_delays: no launched edges")
    if arrive.size > launch.size:
        raise MeasureError(f"paired_delays: {arrive.size} edges arrived for "
                           f"{launch.size} launched")
    delays = arrive - launch[:arrive.size]
    if np.any(delays <= 0):
        first = int(np.nonzero(delays <= 0)[0][0])
        raise MeasureError(f"paired_delays: edge {first} arrives before it leaves")
    return delays


def edge_count_error(launch, arrive, settled_before):
    """Edges lost or added by a chain.

    Every edge launched before `settled_before` must have arrived, and no
    more edges may arrive than were launched.
    """
    launch = np.asarray(launch, dtype=float)
    arrived = np.asarray(arrive, dtype=float).size
    due = int(np.sum(launch < settled_before))
    return max(0, due - arrived) + max(0, arrived - launch.size)


# ----------------------------------------------------------------------------
# Clock phases
# ----------------------------------------------------------------------------

def duty_cycle(rises, falls):
    """Mean high time over period, from rising and falling edge times.

    Uses every whole period that starts and ends on a rising edge.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    if rises.size < 2:
        raise MeasureError("duty_cycle: fewer than two rising edges")
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"duty_cycle: {inside.size} falling edges between "
                               f"rising edges at {start:.4g} and {end:.4g} s")
        highs.append((inside[0] - start) / (end - start))
    return float(np.mean(highs))


def shortest_phases(rises, falls):
    """Shortest high phase and shortest low phase between full edges."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    highs, lows = [], []
    for r in rises:
        after = falls[falls > r]
        if after.size:
            highs.append(after[0] - r)
    for f in falls:
        after = rises[rises > f]
        if after.size:
            lows.append(after[0] - f)
    if not highs or not lows:
        raise MeasureError("shortest_phases: no complete pulse")
    return min(highs), min(lows)
