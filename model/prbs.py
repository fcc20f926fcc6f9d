# ----------------------------------------------------------------------------
# prbs.py    PRBS7 pattern and received-bit comparison
# ----------------------------------------------------------------------------

import numpy as np

PERIOD = 127


class CompareError(ValueError):
    pass


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit out first."""
    if not 0 < seed < 128:
        raise CompareError("PRBS7 seed must be a non-zero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for i in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[i] = new
        state = ((state << 1) | new) & 0x7F
    return bits


def as_bits(values, name="bits"):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise CompareError(f"{name}: expected a non-empty 1-D sequence")
    if not np.all(np.isin(values, (0, 1))):
        raise CompareError(f"{name}: holds values other than 0 and 1")
    return values.astype(np.uint8)


def compare(received, sent_period, min_bits=PERIOD):
    """Counts bit errors of a received stream against a repeating pattern.

    The pattern lock is the lag (modulo the pattern period) with the fewest
    errors, as a bit-error-rate tester finds it. No inversion is allowed, so
    a swapped sign shows as about half the bits in error.
    Returns (errors, bits_compared, lag).
    """
    received = as_bits(received, "received")
    pattern = as_bits(sent_period, "pattern")
    if received.size < min_bits:
        raise CompareError(
            f"only {received.size} bits received, {min_bits} needed")
    period = pattern.size
    index = np.arange(received.size)
    best = None
    for lag in range(period):
        expected = pattern[(index + lag) % period]
        errors = int(np.count_nonzero(expected != received))
        if best is None or errors < best[0]:
            best = (errors, lag)
    return best[0], int(received.size), best[1]
