# ----------------------------------------------------------------------------
# test_prbs.py    PRBS7 pattern and bit comparison
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import prbs


def test_pattern_is_maximal_length():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.count_nonzero(bits[:127]) == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_longest_runs():
    bits = prbs.prbs7(127)
    text = "".join(map(str, np.concatenate([bits, bits[:7]])))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


def test_clean_stream_at_any_lag():
    pattern = prbs.prbs7(127)
    for lag in (0, 5, 126):
        received = np.roll(np.tile(pattern, 2), -lag)[:150]
        assert prbs.compare(received, pattern) == (0, 150, lag)


def test_counts_each_error():
    pattern = prbs.prbs7(127)
    received = np.tile(pattern, 2)[10:170].copy()
    received[[3, 77, 140]] ^= 1
    errors, compared, lag = prbs.compare(received, pattern)
    assert (errors, compared, lag) == (3, 160, 10)


def test_inverted_stream_is_not_locked():
    pattern = prbs.prbs7(127)
    errors, compared, _ = prbs.compare(1 - np.tile(pattern, 2)[:140], pattern)
    assert errors > 40 and compared == 140


def test_slip_shows_as_errors():
    pattern = prbs.prbs7(127)
    stream = np.tile(pattern, 3)
    received = np.concatenate([stream[:80], stream[81:161]])
    errors, _, _ = prbs.compare(received, pattern)
    assert errors > 20


def test_too_few_bits_fail():
    pattern = prbs.prbs7(127)
    with pytest.raises(prbs.CompareError, match="only 100 bits"):
        prbs.compare(pattern[:100], pattern)


def test_garbled_stream_fails():
    pattern = prbs.prbs7(127)
    bad = np.tile(pattern, 2)[:130].astype(float)
    bad[5] = 0.5
    with pytest.raises(prbs.CompareError, match="other than 0 and 1"):
        prbs.compare(bad, pattern)
    with pytest.raises(prbs.CompareError):
        prbs.compare([], pattern)
