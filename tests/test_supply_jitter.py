# ----------------------------------------------------------------------------
# test_supply_jitter.py    dual-Dirac supply term of the model's bathtub
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.stats import norm

from model import margin
from model.slice import UI

from tests.test_model_margin import ramp_eye
from tests.test_model_slice import synthetic_params

STEP = 0.25


def tub(supply_ps, jitter_ps=1.0, span_ps=None, shift=0.0):
    time, level, instants, truth = ramp_eye([0, 1, 1, 0, 1, 0, 0] * 6)
    return margin.bathtub(time, level, instants + shift, truth, 0.0, 1.0, jitter_ps,
                          span_ps=span_ps, supply_ps=supply_ps)


# ----------------------------------------------------------------------------
# Supply offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sensitivity, noise, expected", [
    (4.5, 10.0, 4.5), (-4.5, 10.0, 4.5), (6.2, 5.0, 3.1), (0.0, 10.0, 0.0),
])
def test_supply_offset_is_sensitivity_times_peak_noise(sensitivity, noise, expected):
    assert margin.supply_offset_ps(sensitivity, noise) == pytest.approx(expected,
                                                                        abs=1e-12)


def test_supply_offset_takes_the_stated_ten_millivolts():
    assert margin.SUPPLY_NOISE_MV == 10.0
    assert margin.supply_offset_ps(5.3) == pytest.approx(5.3)


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "5.3", True, [5.3]])
def test_supply_offset_rejects_a_missing_or_garbled_sensitivity(value):
    with pytest.raises(margin.MarginError, match="sensitivity"):
        margin.supply_offset_ps(value)


def test_supply_offset_rejects_negative_noise():
    with pytest.raises(margin.MarginError, match="negative"):
        margin.supply_offset_ps(5.0, -10.0)


# ----------------------------------------------------------------------------
# Bathtub with the supply term
# ----------------------------------------------------------------------------

def test_zero_supply_term_gives_the_bathtub_without_it():
    time, level, instants, truth = ramp_eye([0, 1, 1, 0, 1, 0, 0] * 6)
    plain = margin.bathtub(time, level, instants, truth, 0.0, 1.0, 1.0)
    for zero in (0.0, -0.0, 0):
        phases, log_rate = margin.bathtub(time, level, instants, truth, 0.0, 1.0, 1.0,
                                          supply_ps=zero)
        assert np.array_equal(phases, plain[0])
        assert np.array_equal(log_rate, plain[1])


@pytest.mark.parametrize("offset", [2.0, 3.75, 6.5])
def test_supply_term_is_half_the_rate_either_side(offset):
    # the bathtub without the term, on a span wide enough to shift, must
    # give the one with it as the mean of its copies moved by +-offset
    wide_phases, wide = tub(0.0, span_ps=UI + offset)
    phases, log_rate = tub(offset)
    k = int(round(offset / STEP))
    centre = np.searchsorted(wide_phases, phases[0] - 1e-9)
    rate = 10.0 ** wide
    expected = 0.5 * (rate[centre - k:centre - k + phases.size]
                      + rate[centre + k:centre + k + phases.size])
    assert np.allclose(log_rate, np.log10(expected), atol=1e-9)


@pytest.mark.parametrize("jitter", [0.0, 1.0])
@pytest.mark.parametrize("offset", [3.0, 4.6])
def test_supply_term_moves_the_walls_by_its_offset_down_the_tail(offset, jitter):
    # far down the tail one Dirac alone sets each wall, at half weight, so
    # the wall at 1e-12 lies where the plain bathtub reaches 2e-12, moved
    # inwards by the offset
    phases, plain = tub(0.0, jitter)
    left, right = margin.margin_at(phases, plain, target=2e-12)
    phases, moved = tub(offset, jitter)
    with_left, with_right = margin.margin_at(phases, moved)
    assert with_left == pytest.approx(left - offset, abs=0.01)
    assert with_right == pytest.approx(right - offset, abs=0.01)
    # twice the offset is caught
    assert abs(with_right - (right - 2 * offset)) > offset / 2


def test_supply_term_takes_either_sign():
    _, plus = tub(4.2)
    _, minus = tub(-4.2)
    assert np.array_equal(plus, minus)


def test_supply_term_keeps_the_nearer_wall_in_both_orders():
    for shift, nearer in ((8.0, "right"), (-8.0, "left")):
        phases, log_rate = tub(3.0, shift=shift)
        left, right = margin.margin_at(phases, log_rate)
        assert (right < left) == (nearer == "right")


@pytest.mark.parametrize("value", [float("nan"), None, "3", True])
def test_bathtub_rejects_a_garbled_supply_term(value):
    with pytest.raises(margin.MarginError, match="supply term"):
        tub(value)


def test_lane_eye_loses_the_offset_on_a_vertical_wall():
    # the square response's wall is vertical, so the noise and the random
    # jitter set its tail and the supply term takes its offset from it
    plain = margin.lane_eye(synthetic_params(), 32, 32, 32, 30, jitter_ps=1.0)
    moved = margin.lane_eye(synthetic_params(), 32, 32, 32, 30, jitter_ps=1.0,
                            supply_ps=margin.supply_offset_ps(5.0))
    lost = (plain["timing_margin_ui"] - moved["timing_margin_ui"]) * UI
    # about half the bits change at the wall; the half weight gives back
    # the step from Q at twice the rate
    share = 64 / 127
    back = norm.isf(1e-12 / share) - norm.isf(2e-12 / share)
    assert lost == pytest.approx(5.0 - back, abs=0.05)
    assert moved["supply_ps"] == 5.0
    assert plain["supply_ps"] == 0.0
