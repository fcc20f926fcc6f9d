# ----------------------------------------------------------------------------
# measure.py    latency, FIFO margin, deskew steps, unknown outputs, eye centres
# ----------------------------------------------------------------------------

import numpy as np

from model import eye, margin

WORD_PS = 1000
UI_PS = 125


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Stream alignment
# ----------------------------------------------------------------------------

def best_lag(sent, received, lags, min_overlap):
    """Lag with the fewest mismatches where received[j] == sent[j + lag].

    sent and received are sequences of integers. Only lags whose overlap
    holds at least min_overlap items count. The best lag must be unique and
    must match more than half of its overlap, or the streams are taken as
    unrelated. Returns (lag, mismatches, overlap).
    """
    if len(sent) == 0 or len(received) == 0:
        raise MeasureError("best_lag: empty stream")
    sent = np.asarray([int(x) for x in sent], dtype=np.uint64)
    received = np.asarray([int(x) for x in received], dtype=np.uint64)
    scores = []
    for lag in lags:
        first = max(0, -lag)
        last = min(len(received), len(sent) - lag)
        overlap = last - first
        if overlap < min_overlap:
            continue
        wrong = int(np.count_nonzero(received[first:last] != sent[first + lag:last + lag]))
        scores.append((wrong, lag, overlap))
    if not scores:
        raise MeasureError(f"best_lag: no lag overlaps {min_overlap} items")
    scores.sort()
    wrong, lag, overlap = scores[0]
    if len(scores) > 1 and scores[1][0] == wrong:
        raise MeasureError(f"best_lag: lags {lag} and {scores[1][1]} match equally")
    if 2 * wrong >= overlap:
        raise MeasureError(f"best_lag: best lag {lag} misses {wrong} of {overlap}")
    return lag, wrong, overlap


def word_clock_latency(sent, received, max_clocks=32):
    """Word clocks from the clk edge that takes a word in to the one that
    presents it.

    sent and received map clk edge times (ps) to words. Every received word
    is compared with the word sent a whole number of word clocks earlier.
    Returns (clocks, mismatches, compared).
    """
    sent_times = sorted(sent)
    received_times = sorted(received)
    if not sent_times or not received_times:
        raise MeasureError("word_clock_latency: no words")
    for times in (sent_times, received_times):
        if any(t % WORD_PS for t in times):
            raise MeasureError("word_clock_latency: a time is off the word-clock grid")
    start = sent_times[0]
    span = (sent_times[-1] - start) // WORD_PS + 1
    sent_list = [sent.get(start + k * WORD_PS) for k in range(span)]
    if any(word is None for word in sent_list):
        raise MeasureError("word_clock_latency: sent words are not contiguous")
    base = received_times[0]
    received_span = (received_times[-1] - base) // WORD_PS + 1
    received_list = [received.get(base + k * WORD_PS) for k in range(received_span)]
    if any(word is None for word in received_list):
        raise MeasureError("word_clock_latency: received words are not contiguous")
    offset = (base - start) // WORD_PS
    lags = [offset - clocks for clocks in range(max_clocks + 1)]
    lag, wrong, overlap = best_lag(sent_list, received_list, lags,
                                   min(len(received_list), 16))
    return offset - lag, wrong, overlap


# ----------------------------------------------------------------------------
# Latency from the RX pad and FIFO margin
# ----------------------------------------------------------------------------

def word_bits(words, pin):
    """Bits of one pin from a list of 64-bit words, bit 0 of each word first."""
    return [(word >> (8 * pin + i)) & 1 for word in words for i in range(8)]


def pad_latencies(sent_words, latency, captures, pad_time, pin):
    """Latency (ps) of each sent word from its first bit at the RX pad to
    the clk edge that presents it.

    sent_words is a list of (clk edge ps, 64-bit word) in time order, one a
    word clock. captures is the pin's list of (clk2 edge ps, nibble) that
    the serialiser took, bit 0 of a nibble the first out. pad_time(t_capture)
    gives the RX pad crossing of the first bit taken at that edge.
    """
    if not sent_words or not captures:
        raise MeasureError("pad_latencies: no words or no captures")
    times = [t for t, _ in sent_words]
    if any(b - a != WORD_PS for a, b in zip(times, times[1:])):
        raise MeasureError("pad_latencies: sent words are not one a word clock")
    if any(b[0] <= a[0] for a, b in zip(captures, captures[1:])):
        raise MeasureError("pad_latencies: captures are not in time order")
    sent_bits = word_bits([w for _, w in sent_words], pin)
    serial_bits = [(nibble >> i) & 1 for _, nibble in captures for i in range(4)]
    lags = range(-len(serial_bits) + 64, len(sent_bits) - 64 + 1)
    lag, wrong, _ = best_lag(sent_bits, serial_bits, lags, 64)
    if wrong:
        raise MeasureError(f"pad_latencies: pin {pin} serialised {wrong} wrong bits")
    result = []
    for k, (t_sent, _) in enumerate(sent_words):
        j = 8 * k - lag
        if j < 0 or j // 4 >= len(captures):
            continue
        t_capture = captures[j // 4][0]
        first = pad_time(t_capture) + (j % 4) * UI_PS
        result.append(t_sent + latency * WORD_PS - first)
    if not result:
        raise MeasureError(f"pad_latencies: no word of pin {pin} was captured")
    return result


def fifo_margins(sent_words, latency, writes, pin):
    """Time (ps) from each word's FIFO write to the clk edge that reads it.

    writes is the pin's list of (write edge ps, byte) in time order. A
    word's read edge is latency word clocks after it was sent.
    """
    if not sent_words or not writes:
        raise MeasureError("fifo_margins: no words or no writes")
    if any(b[0] <= a[0] for a, b in zip(writes, writes[1:])):
        raise MeasureError("fifo_margins: writes are not in time order")
    sent_bytes = [(word >> (8 * pin)) & 0xFF for _, word in sent_words]
    written = [byte for _, byte in writes]
    lags = range(-len(written) + 8, len(sent_bytes) - 8 + 1)
    lag, wrong, _ = best_lag(sent_bytes, written, lags, 8)
    if wrong:
        raise MeasureError(f"fifo_margins: pin {pin} wrote {wrong} wrong words")
    margins = []
    for i, (t_write, _) in enumerate(writes):
        k = i + lag
        if 0 <= k < len(sent_words):
            margins.append(sent_words[k][0] + latency * WORD_PS - t_write)
    return margins


# ----------------------------------------------------------------------------
# Deskew steps
# ----------------------------------------------------------------------------

def deskew_step_violations(samples):
    """Deskew code changes of more than one step in one word clock while DQS
    ran.

    samples holds one (clock index, 8 codes, DQS running) a word clock, in
    order. Returns (violations, changes while DQS ran), where a violation is
    (clock, pin, code before, code after).
    """
    if len(samples) < 2:
        raise MeasureError("deskew_step_violations: fewer than two samples")
    for clock, codes, _ in samples:
        if len(codes) != 8 or any(not 0 <= c <= 255 for c in codes):
            raise MeasureError(f"deskew_step_violations: bad codes at clock {clock}")
    violations = []
    changes = 0
    for (clock_a, before, _), (clock_b, after, running) in zip(samples, samples[1:]):
        if clock_b != clock_a + 1:
            raise MeasureError(f"deskew_step_violations: clock {clock_a} is followed by {clock_b}")
        for pin in range(8):
            if before[pin] == after[pin] or not running:
                continue
            changes += 1
            if abs(after[pin] - before[pin]) > 1:
                violations.append((clock_b, pin, before[pin], after[pin]))
    return violations, changes


# ----------------------------------------------------------------------------
# Unknown outputs
# ----------------------------------------------------------------------------

KNOWN = set("01")
UNKNOWN = set("xXzZuUwW-")


def count_unknown(samples):
    """Output bits that were X or Z in any sample.

    samples are equal-length strings of the output bits, one a clock.
    """
    if not samples:
        raise MeasureError("count_unknown: no samples")
    width = len(samples[0])
    if width == 0:
        raise MeasureError("count_unknown: empty sample")
    unknown = set()
    for sample in samples:
        if len(sample) != width:
            raise MeasureError("count_unknown: samples differ in width")
        for position, value in enumerate(sample):
            if value in UNKNOWN:
                unknown.add(position)
            elif value not in KNOWN:
                raise MeasureError(f"count_unknown: value {value!r} is not a logic level")
    return len(unknown)


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

def worst_cases(latencies_ps, margins_ps):
    """Largest latency and smallest FIFO margin, with the other extremes."""
    if len(latencies_ps) == 0 or len(margins_ps) == 0:
        raise MeasureError("worst_cases: no latency or no margin")
    return {"latency_ns": max(latencies_ps) / 1000.0,
            "latency_ns_lowest": min(latencies_ps) / 1000.0,
            "fifo_margin_ps": min(margins_ps),
            "fifo_margin_highest_ps": max(margins_ps)}


# ----------------------------------------------------------------------------
# Model eye centre at the trained codes
# ----------------------------------------------------------------------------

def eye_centres(params, pu, pd, vref, codes, skews_ps, seed=1):
    """The model's eye centre after the sampling instant (ps) of every pin
    at its trained deskew code and static skew, with quiet neighbours, as
    the lane bench measures the lane bit's eye."""
    if len(codes) != 8 or len(skews_ps) != 8:
        raise MeasureError("eye_centres: eight codes and eight skews are needed")
    centres = []
    for pin, (code, skew) in enumerate(zip(codes, skews_ps)):
        try:
            figures = margin.lane_eye(params, pu, pd, vref, int(code), pin=pin,
                                      skew_ps=float(skew), seed=seed)
        except (margin.MarginError, eye.EyeError) as error:
            raise MeasureError(f"eye_centres: pin {pin}: {error}") from None
        centre = figures["eye_centre_from_sampling_ps"]
        if not np.isfinite(centre):
            raise MeasureError(f"eye_centres: pin {pin} has no open eye at code {code}")
        centres.append(float(centre))
    return centres


# ----------------------------------------------------------------------------
# Tracking after drift
# ----------------------------------------------------------------------------

def code_moves_ps(table_ps, before, after):
    """Delay (ps) by which each pin's code moved, from the deskew table of
    the present condition; positive when the clock became later."""
    table = np.asarray(table_ps, dtype=float)
    if table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table)):
        raise MeasureError("code_moves_ps: the deskew table is not a finite list")
    if len(before) != len(after) or len(before) == 0:
        raise MeasureError("code_moves_ps: codes before and after differ in count")
    moves = []
    for old, new in zip(before, after):
        if isinstance(old, bool) or isinstance(new, bool) \
                or int(old) != old or int(new) != new:
            raise MeasureError(f"code_moves_ps: codes {old!r} and {new!r} are not integers")
        if not (0 <= old < table.size and 0 <= new < table.size):
            raise MeasureError(f"code_moves_ps: code {old} or {new} outside the table")
        moves.append(float(table[int(new)] - table[int(old)]))
    return moves


def timing_margins(params, pu, pd, vref, codes, skews_ps, seed=1):
    """The model's timing margin (UI) at an estimated 1e-12 of every pin at
    its code and static skew, with quiet neighbours."""
    if len(codes) != 8 or len(skews_ps) != 8:
        raise MeasureError("timing_margins: eight codes and eight skews are needed")
    margins = []
    for pin, (code, skew) in enumerate(zip(codes, skews_ps)):
        try:
            figures = margin.lane_eye(params, pu, pd, vref, int(code), pin=pin,
                                      skew_ps=float(skew), seed=seed)
        except (margin.MarginError, eye.EyeError) as error:
            raise MeasureError(f"timing_margins: pin {pin}: {error}") from None
        margins.append(float(figures["timing_margin_ui"]))
    return margins


def smallest(values):
    """Index and value of the smallest of a list of finite numbers."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"smallest: {values} is empty or not finite")
    index = int(np.argmin(values))
    return index, values[index]
