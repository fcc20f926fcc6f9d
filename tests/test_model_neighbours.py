# ----------------------------------------------------------------------------
# test_model_neighbours.py    model eye with switching neighbours
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from model import margin, prbs
from model.slice import LANE_BIT, UI, load_params

from tests.test_model_slice import synthetic_params

ROOT = Path(__file__).resolve().parents[1]
SWING = 0.35 * 28 / 100                 # V, pad swing of the synthetic slice
COUPLING = 0.25                         # neighbour pulse against the pin's
BUS = {-1: 42, 1: 85}
RAMP = np.convolve(np.ones(int(UI)), np.ones(20) / 20)


def coupled_params(through, coupling=COUPLING, ctle_mv=0.0):
    params = synthetic_params(through)
    params["response"]["neighbour"] = list(coupling * np.asarray(through))
    params["ctle"]["offset_mv"] = ctle_mv
    return params


def positions(truth):
    """PRBS7 position of each measured bit."""
    errors, _, lag = prbs.compare(truth, prbs.prbs7(prbs.PERIOD))
    assert errors == 0
    return (np.arange(truth.size) + lag) % prbs.PERIOD


def sign_at(shift, index):
    period = prbs.prbs7(prbs.PERIOD)
    return np.where(period[(index + shift) % prbs.PERIOD] == 1, 1.0, -1.0)


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pin, shifts", [(LANE_BIT, (42, 85)), (0, (85,)),
                                         (7, (42,))])
def test_each_neighbour_adds_its_own_advanced_bit(pin, shifts):
    # square pulses: each sample reads the pin's bit and the neighbours'
    # bits of the same slot, an edge pin having one neighbour
    params = coupled_params(np.ones(int(UI)))
    time, level, clocks, _, _, aperture, truth, _ = margin.pin_samples(
        params, 32, 32, 32, 0, pin=pin, neighbours=BUS)
    index = positions(truth)
    expected = sign_at(0, index) + COUPLING * sum(sign_at(s, index) for s in shifts)
    assert np.interp(clocks + aperture, time, level) == pytest.approx(
        SWING * expected, abs=1e-9)


def test_switching_neighbours_close_the_eye_by_both_couplings():
    params = coupled_params(np.ones(int(UI)))
    quiet = margin.lane_eye(params, 32, 32, 32, 0, jitter_ps=0.0)
    switching = margin.lane_eye(params, 32, 32, 32, 0, jitter_ps=0.0,
                                neighbours=BUS)
    # every sign of the two neighbours meets both values of the pin's bit
    index = np.arange(prbs.PERIOD)
    own = sign_at(0, index)
    aggression = sign_at(42, index) + sign_at(85, index)
    assert set(aggression[own > 0]) == set(aggression[own < 0]) == {-2.0, 0.0, 2.0}
    assert quiet["eye_height_mv"] == pytest.approx(2e3 * SWING, abs=0.5)
    assert switching["eye_height_mv"] == pytest.approx(
        2e3 * SWING * (1 - 2 * COUPLING), abs=0.5)
    assert switching["bit_errors_noise_free"] == 0


def test_neighbours_in_step_scale_the_bathtub_walls():
    # with the neighbours sending the pin's own bits the slicer input is
    # the quiet one times 1 + 2 k, so each wall's distance from the 20 ps
    # ramp's middle falls by that factor; about half the bits change at
    # each boundary
    params = coupled_params(RAMP)
    options = dict(noise_mv=10.0, jitter_ps=0.0)
    quiet = margin.lane_eye(params, 32, 32, 32, 0, **options)
    in_step = margin.lane_eye(params, 32, 32, 32, 0, neighbours={-1: 0, 1: 0},
                              **options)
    lost_quiet = UI * (1 - quiet["bathtub_width_ui"])
    lost = UI * (1 - in_step["bathtub_width_ui"])
    depth = norm.isf(1e-12 * prbs.PERIOD / 64)
    assert lost_quiet == pytest.approx(20.0 * 10e-3 * depth / SWING, abs=0.1)
    assert lost / lost_quiet == pytest.approx(1 / (1 + 2 * COUPLING), abs=0.005)
    assert UI * (in_step["timing_margin_ui"] - quiet["timing_margin_ui"]) \
        == pytest.approx(0.5 * (lost_quiet - lost), abs=0.1)
    assert in_step["noise_mv"] == quiet["noise_mv"]
    assert in_step["jitter_ps"] == quiet["jitter_ps"]


# ----------------------------------------------------------------------------
# Quiet neighbours
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ss_cold():
    return load_params(ROOT / "model" / "params" / "ss_cold.json")


def test_no_neighbours_give_the_quiet_figures_exactly(ss_cold):
    quiet = margin.lane_eye(ss_cold, 41, 41, 30, 47)
    assert margin.lane_eye(ss_cold, 41, 41, 30, 47, neighbours={}) == quiet
    assert margin.lane_eye(ss_cold, 41, 41, 30, 47, pin=0, skew_ps=-3.0) == \
        margin.lane_eye(ss_cold, 41, 41, 30, 47, pin=0, skew_ps=-3.0,
                        neighbours={-1: 42})


def test_a_silent_crosstalk_response_gives_the_quiet_figures_exactly(ss_cold):
    params = dict(ss_cold, response=dict(ss_cold["response"]))
    params["response"]["neighbour"] = [0.0] * len(ss_cold["response"]["neighbour"])
    assert margin.lane_eye(params, 41, 41, 30, 47, neighbours=BUS) == \
        margin.lane_eye(params, 41, 41, 30, 47)


def test_committed_crosstalk_narrows_the_lane_bit(ss_cold):
    # codes trained at ss_cold with the RX pad compensation in place
    quiet = margin.lane_eye(ss_cold, 41, 41, 32, 55)
    switching = margin.lane_eye(ss_cold, 41, 41, 32, 55, neighbours=BUS)
    assert switching["timing_margin_ui"] < quiet["timing_margin_ui"] - 0.05
    assert switching["eye_height_mv"] < quiet["eye_height_mv"]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("neighbours", [{0: 42}, {2: 42}, {-1: 42, "+1": 85},
                                        [42, 85], {-1: 4.5}, {-1: "42"},
                                        {-1: True}, {1: None}])
def test_garbled_neighbours_fail(neighbours):
    with pytest.raises(margin.MarginError):
        margin.lane_eye(synthetic_params(), 32, 32, 32, 0, neighbours=neighbours)


def test_garbled_advance_fails_in_the_waveform():
    with pytest.raises(margin.MarginError):
        margin.pin_waveform(synthetic_params(), 32, 32, 32, 0, aggressors=[None])
