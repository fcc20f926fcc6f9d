# ----------------------------------------------------------------------------
# test_slicer_measure.py    edge, sample and decision-time measurement
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.blocks.slicer_bench import (crossings, response_delays, sample,
                                         split_delays)

PS = 1e-12


# triangle 0 -> 1 V over 0..100 ps, back to 0 V at 200 ps
def triangle():
    time = np.linspace(0, 200 * PS, 201)
    wave = np.where(time <= 100 * PS, time / (100 * PS), 2 - time / (100 * PS))
    return time, wave


def test_crossings_rising_and_falling():
    time, wave = triangle()
    assert crossings(time, wave, 0.25, rising=True) == pytest.approx([25 * PS])
    assert crossings(time, wave, 0.25, rising=False) == pytest.approx([175 * PS])


def test_crossings_level_matters():
    time, wave = triangle()
    assert crossings(time, wave, 0.5, rising=True) == pytest.approx([50 * PS])


@pytest.mark.parametrize("time, wave", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0], [0.0]),
])
def test_crossings_rejects_garbled_waves(time, wave):
    with pytest.raises(ValueError):
        crossings(time, wave, 0.5, rising=True)


def test_sample_inside_and_outside_the_record():
    time, wave = triangle()
    assert sample(time, wave, [40 * PS, 150 * PS]) == pytest.approx([0.4, 0.5])
    with pytest.raises(ValueError, match="outside"):
        sample(time, wave, [250 * PS])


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


def test_response_delays_picks_first_edge_in_window():
    delays = response_delays([0.0, 250 * PS], [30 * PS, 45 * PS, 400 * PS], 100 * PS)
    assert delays[0] == pytest.approx(30 * PS)
    assert np.isnan(delays[1])
