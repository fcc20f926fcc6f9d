# ----------------------------------------------------------------------------
# margin.py    model eye and timing margin of one pin
# ----------------------------------------------------------------------------
"""The model's eye of one pin at given codes, measured as the transistor
lane bench measures its own, and its timing margin at an estimated error
rate from the model's noise and jitter. The pin carries the offsets and
the duty-cycle error that its slice draws from a seed.
"""

import numpy as np
from scipy.special import log_ndtr

from model import eye, prbs
from model.slice import (LANE_BIT, PINS, UI, Kickback, Responses, check_params,
                         draw_mismatch, mismatch_sigmas, strobe_table)

TARGET_BER = 1e-12
WARM_UI = 64                    # bits sent before the measured ones
JITTER_SPAN = 8.0               # jitter integrated over +-8 sigma
SUPPLY_NOISE_MV = 10.0          # peak supply noise on the clock path, stated
NOMINAL = {"slicer_even_mv": 0.0, "slicer_odd_mv": 0.0, "ctle_mv": 0.0,
           "duty_error_ps": 0.0}


class MarginError(ValueError):
    pass


def pin_mismatch(params, seed, pin):
    """Offsets and duty-cycle error of one pin of the slice of this seed."""
    drawn = draw_mismatch(seed, mismatch_sigmas(params))
    return {key: float(drawn[key][pin]) for key in NOMINAL}


def neighbour_advances(pin, neighbours):
    """Advances (bits) of the pin's neighbours present on the bus, from a
    table of side (-1 below, +1 above) to advance. None leaves them quiet."""
    if neighbours is None:
        return []
    if not isinstance(neighbours, dict) or not set(neighbours) <= {-1, 1}:
        raise MarginError(f"neighbours must map the sides -1 and +1 to "
                          f"advances, got {neighbours!r}")
    return [neighbours[side] for side in sorted(neighbours)
            if 0 <= pin + side < PINS]


def pin_waveform(params, pu, pd, vref, deskew, periods=2, skew_ps=0.0,
                 strobe_shift_ps=0.0, step_ps=1.0, mismatch=None, aggressors=()):
    """Slicer input of one pin sending PRBS7, its neighbours quiet unless
    given.

    Returns the time grid (ps), the differential slicer input with the
    CTLE's curve and offset and the kickback, the slicer clock crossings of
    the measured bits, the noise-free decisions there, and the decision
    threshold of each crossing. Times are data-relative, so the static skew
    moves the clocks. mismatch holds the pin's drawn offsets and duty-cycle
    error (see pin_mismatch), none by default. aggressors holds one advance
    (bits) for each switching neighbour, which sends the pin's PRBS7 that
    many bits ahead at the same driver codes and launch times.
    """
    mismatch = dict(NOMINAL, **(mismatch or {}))
    check_params(params)
    aggressors = () if aggressors is None else tuple(aggressors)
    for advance in aggressors:
        if isinstance(advance, (bool, np.bool_)) \
                or not isinstance(advance, (int, np.integer)):
            raise MarginError(f"a neighbour's advance must be a whole number "
                              f"of bits, got {advance!r}")
    for name, value, top in (("pu", pu, 63), ("pd", pd, 63), ("vref", vref, 63)):
        if not 0 <= int(value) <= top:
            raise MarginError(f"{name} = {value} outside 0..{top}")
    responses = Responses(params)
    kick = Kickback(params)
    even_table = np.asarray(params["deskew"]["even_ps"], dtype=float)
    odd_table = np.asarray(params["deskew"]["odd_ps"], dtype=float)
    if not 0 <= int(deskew) < even_table.size:
        raise MarginError(f"deskew = {deskew} outside 0..{even_table.size - 1}")
    steady = strobe_table(params)[-1]
    tx_delay = float(params["timing"]["tx_delay_ps"])
    aperture = float(params["slicer"]["aperture_ps"])
    nominal = 1e-3 * float(params["slicer"]["offset_mv"])
    offset = 1e-3 * float(params["ctle"]["offset_mv"])
    vref_level = float(params["vref"]["volts"][int(vref)])

    # data and its launch times
    count = WARM_UI + periods * prbs.PERIOD + 8
    bits = prbs.prbs7(count)
    high, low = responses.swing(int(pu), int(pd))
    swing = np.where(bits == 1, high, low)
    launch = tx_delay + UI * np.arange(count)

    # linear response on the grid, then the CTLE's curve
    time = np.arange(launch[WARM_UI - 8], launch[-1], step_ps)
    x = time - tx_delay - responses.start
    newest = np.floor(x / UI).astype(np.int64)
    slots = newest[:, None] - np.arange(responses.cursors)[None, :]
    valid = (slots >= 0) & (slots < count)
    cursors = responses.folded_at(responses.folded_through, x - newest * UI)
    signal = np.einsum("ij,ij->i", np.where(valid, swing[np.clip(slots, 0, count - 1)],
                                            0.0), cursors)

    # switching neighbours through the crosstalk response
    if len(aggressors):
        x = time - tx_delay - responses.neighbour_start
        newest = np.floor(x / UI).astype(np.int64)
        slots = newest[:, None] - np.arange(responses.neighbour_cursors)[None, :]
        valid = (slots >= 0) & (slots < count)
        slots = np.clip(slots, 0, count - 1)
        cursors = responses.folded_at(responses.folded_neighbour, x - newest * UI)
        for advance in aggressors:
            shift = int(advance) % prbs.PERIOD
            stream = prbs.prbs7(count + shift)[shift:]
            aggressor = np.where(stream == 1, high, low)
            signal += np.einsum("ij,ij->i", np.where(valid, aggressor[slots], 0.0),
                                cursors)

    signal += responses.rest - vref_level
    level = responses.static(signal - 1e-3 * mismatch["ctle_mv"]) + offset

    # slicer clocks: the strobe leaves with the data, rising on even slots;
    # a static skew moves them against the data
    shift = steady + strobe_shift_ps + skew_ps
    duty = 0.5 * mismatch["duty_error_ps"]
    even = launch[0::2] + shift[0] - duty + even_table[int(deskew)] - even_table[0]
    odd = launch[1::2] + shift[1] + duty + odd_table[int(deskew)] - odd_table[0]
    clocks = np.sort(np.concatenate([even, odd]))
    is_even = np.isin(clocks, even)
    threshold = nominal + 1e-3 * np.where(is_even, mismatch["slicer_even_mv"],
                                          mismatch["slicer_odd_mv"])

    # kickback from the clocks and the decisions
    last_even = np.searchsorted(even, time, side="right") - 1
    phase = np.where(last_even >= 0, time - even[np.maximum(last_even, 0)], np.nan)
    decided = np.interp(clocks + aperture, time, level,
                        left=np.nan, right=np.nan) > threshold
    signs = np.where(decided, 1.0, -1.0)
    inside = ~np.isnan(phase)
    kick_level = np.zeros(time.shape)
    kick_level[inside] += kick.table_at(kick.common, phase[inside])
    kick_level[inside] += kick.table_at(kick.signal, phase[inside]) * signal[inside]
    for table, mine in ((kick.even, is_even), (kick.odd, ~is_even)):
        edges = clocks[mine] + kick.switch
        index = np.searchsorted(edges, time, side="right") - 1
        sign = np.where(index >= 0, signs[mine][np.maximum(index, 0)], 0.0)
        kick_level[inside] += kick.table_at(table, phase[inside]) * sign[inside]
    level = level + kick_level

    # measured bits: a UI of waveform either side, after the warm-up
    keep = (clocks - UI > time[0]) & (clocks + UI < time[-1]) \
        & (clocks > launch[WARM_UI])
    clocks, threshold = clocks[keep], threshold[keep]
    decided = np.interp(clocks + aperture, time, level) > threshold
    return time, level, clocks, decided.astype(np.uint8), threshold, aperture


def truth_bits(time, level, clocks, decided):
    """True bits of the sampling instants, as the lane bench finds them:
    the PRBS lock of the decisions, with the neighbouring lags tried and
    the one with the widest opening near the instant kept. The lock wins a
    tie, which a flat-topped eye gives when the next eye's top reaches the
    end of the window."""
    period = prbs.prbs7(prbs.PERIOD)
    _, _, lag = prbs.compare(decided, period, min_bits=min(64, decided.size))
    best = None
    for trial in (lag, lag - 1, lag + 1):
        truth = period[(np.arange(decided.size) + trial) % prbs.PERIOD]
        phases, lowest_one, highest_zero = eye.opening(time, level, clocks, truth, UI)
        near = np.abs(phases) <= UI / 2
        score = np.max(lowest_one[near] - highest_zero[near])
        if best is None or score > best[0]:
            best = (score, truth)
    return best[1]


def supply_offset_ps(ps_per_10mv, noise_mv=SUPPLY_NOISE_MV):
    """Half the spacing (ps) of the dual-Dirac supply term: the clock
    path's sensitivity times the peak supply noise. The sign of the
    sensitivity does not matter, because the noise swings both ways."""
    for name, value in (("sensitivity", ps_per_10mv), ("supply noise", noise_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not np.isfinite(value):
            raise MarginError(f"the {name} {value!r} is not a finite number")
    if noise_mv < 0:
        raise MarginError(f"the supply noise {noise_mv} mV is negative")
    return abs(float(ps_per_10mv)) * float(noise_mv) / 10.0


def bathtub(time, level, instants, truth, threshold, noise_mv, jitter_ps,
            span_ps=None, step_ps=0.25, supply_ps=0.0):
    """Estimated error rate against phase from the sampling instants.

    Each bit's margin at phase tau is its distance from the threshold (one
    for all instants, or one each) on its own side. The noise is Gaussian
    in volts, so a bit errs at tau with the noise's tail beyond its margin.
    The supply term moves every instant by plus or minus supply_ps with
    half weight each, and the random jitter, Gaussian in time, spreads
    that over neighbouring phases. The rate is the mean over the bits.
    Returns the phases (ps) and the log10 of the rate.
    """
    if noise_mv <= 0 or jitter_ps < 0:
        raise MarginError("the bathtub needs positive noise and non-negative "
                          "jitter")
    if isinstance(supply_ps, bool) or not isinstance(supply_ps, (int, float, np.floating)) \
            or not np.isfinite(supply_ps):
        raise MarginError(f"the supply term {supply_ps!r} ps is not a finite number")
    offset = abs(float(supply_ps))
    span_ps = UI if span_ps is None else span_ps
    reach = int(np.ceil(JITTER_SPAN * jitter_ps / step_ps))
    grid = np.arange(-span_ps - reach * step_ps,
                     span_ps + (reach + 0.5) * step_ps, step_ps)
    sign = np.where(np.asarray(truth) == 1, 1.0, -1.0)
    limit = np.broadcast_to(np.asarray(threshold, dtype=float), sign.shape)

    def rate_at(shift):
        at = np.asarray(instants, dtype=float)[:, None] + grid[None, :] + shift
        margins = (np.interp(at, time, level) - limit[:, None]) * sign[:, None]
        return np.exp(log_ndtr(-margins / (noise_mv * 1e-3))).mean(axis=0)

    rate = rate_at(0.0) if offset == 0 else 0.5 * (rate_at(-offset) + rate_at(offset))
    if reach:
        offsets = np.arange(-reach, reach + 1) * step_ps / jitter_ps
        kernel = np.exp(-0.5 * offsets ** 2)
        rate = np.convolve(rate, kernel / kernel.sum(), mode="valid")
    phases = grid[reach:grid.size - reach]
    return phases, np.log10(np.maximum(rate, 1e-300))


def margin_at(phases, log_rate, target=TARGET_BER):
    """Distances (ps) from phase 0 to the bathtub's walls at the target
    rate, left and right. A closed bathtub at phase 0 gives zeros."""
    limit = np.log10(target)
    centre = int(np.argmin(np.abs(phases)))
    if log_rate[centre] > limit:
        return 0.0, 0.0
    walls = []
    for direction in (-1, 1):
        k = centre
        while 0 <= k + direction < phases.size and log_rate[k + direction] <= limit:
            k += direction
        if not 0 <= k + direction < phases.size:
            raise MarginError("the bathtub stays open over the whole span")
        a, b = k, k + direction
        x = phases[a] + (limit - log_rate[a]) * (phases[b] - phases[a]) \
            / (log_rate[b] - log_rate[a])
        walls.append(abs(x))
    return walls[0], walls[1]


def split_eye(time, level, clocks, truth, levels):
    """Eye figures as eye.measure gives them, and the centre phase, with
    each clock crossing's bit judged against its own decision level.
    The even and odd slicers differ only in that level."""
    clocks = np.asarray(clocks, dtype=float)
    truth = np.asarray(truth)
    levels = np.broadcast_to(np.asarray(levels, dtype=float), clocks.shape)
    lowest_one = highest_zero = None
    for value in np.unique(levels):
        mine = levels == value
        phases, low, high = eye.opening(time, level, clocks[mine], truth[mine],
                                        UI, threshold=value)
        lowest_one = low if lowest_one is None else np.minimum(lowest_one, low)
        highest_zero = high if highest_zero is None else np.maximum(highest_zero, high)
    inner = lowest_one - highest_zero
    window = np.abs(phases) <= UI / 4 + 1e-18
    span = eye._open_span(lowest_one, highest_zero)
    if span is None:
        width, centre = 0.0, float("nan")
    else:
        width = (phases[span[1]] - phases[span[0]]) / UI
        centre = 0.5 * (phases[span[0]] + phases[span[1]])
    return {"eye_mv_over_half_ui": 1e3 * inner[window].min(),
            "eye_height_mv": 1e3 * inner.max(),
            "eye_width_ui": float(width)}, float(centre)


def pin_samples(params, pu, pd, vref, deskew, pin=LANE_BIT, skew_ps=0.0,
                strobe_shift_ps=0.0, periods=2, seed=1, neighbours=None):
    """Slicer input, clock crossings, decisions, thresholds, aperture and
    true bits of one pin of the slice of this seed, with its mismatch.
    neighbours maps a side (-1, +1) to the advance of that neighbour's
    PRBS7 (see neighbour_advances), and an edge pin has one neighbour."""
    if not 0 <= int(pin) < PINS:
        raise MarginError(f"pin {pin} outside 0..{PINS - 1}")
    if pin == LANE_BIT and skew_ps:
        raise MarginError(f"pin {LANE_BIT} carries no static skew in the model")
    aggressors = neighbour_advances(pin, neighbours)
    mismatch = pin_mismatch(params, seed, pin)
    time, level, clocks, decided, threshold, aperture = pin_waveform(
        params, pu, pd, vref, deskew, periods, skew_ps, strobe_shift_ps,
        mismatch=mismatch, aggressors=aggressors)
    truth = truth_bits(time, level, clocks, decided)
    return time, level, clocks, decided, threshold, aperture, truth, mismatch


def pin_bathtub(params, pu, pd, vref, deskew, pin=LANE_BIT, skew_ps=0.0,
                strobe_shift_ps=0.0, noise_mv=1.0, jitter_ps=1.0, periods=2,
                seed=1, neighbours=None, supply_ps=0.0):
    """The bathtub from which lane_eye takes the pin's timing margin, with
    the supply term supply_ps (see supply_offset_ps).

    Returns the phases from the sampling instant (ps), the log10 of the
    estimated error rate there and the number of bits it is taken over.
    """
    time, level, clocks, _, threshold, aperture, truth, _ = pin_samples(
        params, pu, pd, vref, deskew, pin, skew_ps, strobe_shift_ps, periods,
        seed, neighbours)
    phases, log_rate = bathtub(time, level, clocks + aperture, truth, threshold,
                               noise_mv, jitter_ps, supply_ps=supply_ps)
    return phases, log_rate, int(clocks.size)


def lane_eye(params, pu, pd, vref, deskew, pin=LANE_BIT, skew_ps=0.0,
             strobe_shift_ps=0.0, noise_mv=1.0, jitter_ps=1.0, periods=2, seed=1,
             neighbours=None, supply_ps=0.0):
    """The model's eye of one pin at these codes, as the lane bench
    measures the transistor eye, and its timing margin.

    eye_height_mv, eye_mv_over_half_ui and eye_width_ui come from the
    slicer input folded on the slicer clock crossings, with the decision
    level at zero as the lane bench takes it, moved by the pin's drawn
    slicer offsets. The pin carries the mismatch of the slice of this
    seed, whose default is that of SliceModel. The eye centre is given
    against the clock crossing and against the sampling instant (the
    crossing plus the slicer aperture). The timing margin is the nearer
    wall of the bathtub at an estimated 1e-12 from the sampling instant,
    with the stated noise and jitter: the random jitter and the supply
    term of plus and minus supply_ps. The neighbours are quiet unless
    neighbours gives their advances (see pin_samples).
    """
    time, level, clocks, decided, threshold, aperture, truth, mismatch = \
        pin_samples(params, pu, pd, vref, deskew, pin, skew_ps, strobe_shift_ps,
                    periods, seed, neighbours)
    drawn = threshold - 1e-3 * float(params["slicer"]["offset_mv"])
    figures, centre = split_eye(time, level, clocks, truth, drawn)
    phases, log_rate = bathtub(time, level, clocks + aperture, truth, threshold,
                               noise_mv, jitter_ps, supply_ps=supply_ps)
    left, right = margin_at(phases, log_rate)
    figures.update({
        "eye_centre_from_clock_ps": float(centre),
        "eye_centre_from_sampling_ps": float(centre - aperture),
        "timing_margin_ui": min(left, right) / UI,
        "bathtub_width_ui": (left + right) / UI,
        "bits": int(clocks.size),
        "bit_errors_noise_free": int(np.sum(decided != truth)),
        "noise_mv": float(noise_mv), "jitter_ps": float(jitter_ps),
        "supply_ps": abs(float(supply_ps)),
        **{f"mismatch_{key}": value for key, value in mismatch.items()},
    })
    return figures
