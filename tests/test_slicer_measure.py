# ----------------------------------------------------------------------------
# test_slicer_measure.py    decision-time measurement of the slicer
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.blocks.slicer_bench import split_delays

PS = 1e-12


# a splits from b at 2 mV/ps from 10 ps after each start
def split_pair(starts, slope):
    time = np.linspace(0, 400 * PS, 4001)
    a = np.zeros_like(time)
    for start in starts:
        inside = (time >= start + 10 * PS) & (time < start + 100 * PS)
        a[inside] = slope * (time[inside] - start - 10 * PS) / PS
    return time, a, np.zeros_like(time)


def test_split_delays_known_answer():
    time, a, b = split_pair([0.0, 200 * PS], 0.002)
    # 0.35 V of split at 2 mV/ps needs 175 ps, so use 0.1 V: 50 ps + 10 ps
    delays = split_delays(time, a, b, 0.1, [0.0, 200 * PS], 100 * PS)
    assert delays == pytest.approx([60 * PS, 60 * PS], abs=0.05 * PS)


def test_split_delays_either_sign():
    time, a, b = split_pair([0.0], 0.002)
    forward = split_delays(time, a, b, 0.1, [0.0], 100 * PS)
    backward = split_delays(time, b, a, 0.1, [0.0], 100 * PS)
    assert forward == pytest.approx(backward)


def test_split_delays_undecided_raises():
    time, a, b = split_pair([0.0], 0.0005)
    with pytest.raises(ValueError, match="no decision"):
        split_delays(time, a, b, 0.1, [0.0], 100 * PS)
