# ----------------------------------------------------------------------------
# test_model_margin.py    model eye, bathtub and timing margin
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.stats import norm

from model import margin
from model.slice import LANE_BIT, UI

from tests.test_model_slice import synthetic_params

A = 0.1                         # V, eye half height
EDGE = 20.0                     # ps, ramp half width at each boundary


def ramp_eye(bits, step=0.25):
    """Bits centred on 125 ps slots, flat at +-A, with linear ramps of
    2 EDGE through zero at the boundaries."""
    bits = np.asarray(bits)
    time = np.arange(0.0, UI * (bits.size + 2), step)
    levels = np.where(bits == 1, A, -A)
    slot = np.clip(((time - UI) // UI).astype(int), 0, bits.size - 1)
    phase = time - UI - slot * UI - UI / 2          # from the slot's centre
    level = levels[slot].astype(float)
    for side in (-1, 1):
        neighbour = np.clip(slot + side, 0, bits.size - 1)
        near = side * phase > UI / 2 - EDGE
        mix = (side * phase[near] - (UI / 2 - EDGE)) / (2 * EDGE)
        level[near] = levels[slot][near] * (1 - mix) + levels[neighbour][near] * mix
    instants = UI + UI / 2 + UI * np.arange(1, bits.size - 1)
    return time, level, instants, bits[1:-1]


def test_bathtub_wall_of_a_linear_edge_with_noise_alone():
    time, level, instants, truth = ramp_eye([0, 1] * 20)
    phases, log_rate = margin.bathtub(time, level, instants, truth, 0.0, 1.0, 0.0)
    left, right = margin.margin_at(phases, log_rate)
    # the margin falls at A / EDGE per ps and must stay 7.034 sigma
    expected = UI / 2 - 7.0345 * 1e-3 * EDGE / A
    assert left == pytest.approx(expected, abs=0.05)
    assert right == pytest.approx(expected, abs=0.05)


def test_bathtub_adds_jitter_as_a_slope_times_its_sigma():
    time, level, instants, truth = ramp_eye([0, 1] * 20)
    phases, log_rate = margin.bathtub(time, level, instants, truth, 0.0, 1.0, 1.0)
    left, right = margin.margin_at(phases, log_rate)
    slope = A / EDGE * 1e3                          # mV a ps
    combined = np.hypot(1.0, slope * 1.0)
    expected = UI / 2 - 7.0345 * combined / slope
    assert right == pytest.approx(expected, abs=0.1)
    assert left == pytest.approx(expected, abs=0.1)


def test_bathtub_takes_the_nearer_wall_in_both_orders():
    time, level, instants, truth = ramp_eye([0, 1] * 20)
    phases, log_rate = margin.bathtub(time, level, instants + 10.0, truth, 0.0,
                                      1.0, 0.0)
    left, right = margin.margin_at(phases, log_rate)
    assert right < left
    phases, log_rate = margin.bathtub(time, level, instants - 10.0, truth, 0.0,
                                      1.0, 0.0)
    left, right = margin.margin_at(phases, log_rate)
    assert left < right
    assert min(left, right) == pytest.approx(UI / 2 - 10.0 - 1.4069, abs=0.05)


def test_closed_eye_has_no_margin():
    time, level, instants, truth = ramp_eye([0, 1] * 20)
    phases, log_rate = margin.bathtub(time, 0.001 * level, instants, truth, 0.0,
                                      1.0, 0.0)
    assert margin.margin_at(phases, log_rate) == (0.0, 0.0)


def test_bathtub_needs_noise():
    time, level, instants, truth = ramp_eye([0, 1] * 10)
    with pytest.raises(margin.MarginError):
        margin.bathtub(time, level, instants, truth, 0.0, 0.0, 1.0)


def test_lane_eye_of_a_square_response():
    # the square bit spans 124 ps of the 1 ps table, centred 0.5 ps early
    figures = margin.lane_eye(synthetic_params(), 32, 32, 32, 0, jitter_ps=0.0)
    swing = 2 * 0.35 * 28 / 100
    assert figures["eye_height_mv"] == pytest.approx(1e3 * swing, abs=0.5)
    assert figures["eye_mv_over_half_ui"] == pytest.approx(1e3 * swing, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.02)
    assert figures["eye_centre_from_clock_ps"] == pytest.approx(-0.5, abs=1.0)
    assert figures["timing_margin_ui"] == pytest.approx(61.5 / UI, abs=0.01)
    assert figures["bit_errors_noise_free"] == 0
    assert figures["bits"] >= 127


def test_lane_eye_moves_with_the_deskew_code():
    # 30 codes are 30 ps: the eye centre moves 30 ps earlier on the clock
    plain = margin.lane_eye(synthetic_params(), 32, 32, 32, 0, jitter_ps=0.0)
    moved = margin.lane_eye(synthetic_params(), 32, 32, 32, 30, jitter_ps=0.0)
    assert moved["eye_centre_from_clock_ps"] - plain["eye_centre_from_clock_ps"] \
        == pytest.approx(-30.0, abs=1.0)
    assert moved["timing_margin_ui"] == pytest.approx((61.5 - 30.0) / UI, abs=0.01)


def test_jitter_moves_a_vertical_wall_by_its_tail():
    # a vertical edge passes the jitter unchanged: 7.03 sigma at 1e-12
    plain = margin.lane_eye(synthetic_params(), 32, 32, 32, 30, jitter_ps=0.0)
    jittered = margin.lane_eye(synthetic_params(), 32, 32, 32, 30, jitter_ps=1.0)
    lost = (plain["timing_margin_ui"] - jittered["timing_margin_ui"]) * UI
    assert lost == pytest.approx(7.03, abs=0.3)


def test_lane_eye_rejects_a_skew_on_the_lane_bit():
    with pytest.raises(margin.MarginError, match="no static skew"):
        margin.lane_eye(synthetic_params(), 32, 32, 32, 0, skew_ps=5.0)


@pytest.mark.parametrize("skew", [-10.0, 10.0])
def test_flat_topped_eye_keeps_its_own_lock_under_a_skew(skew):
    # with an early clock the next eye's flat top reaches the end of the
    # window and opens as wide as the bit's own eye
    through = np.convolve(np.ones(int(UI)), np.ones(20) / 20)
    plain = margin.lane_eye(synthetic_params(through), 32, 32, 32, 0, jitter_ps=0.0)
    skewed = margin.lane_eye(synthetic_params(through), 32, 32, 32, 0, pin=6,
                             skew_ps=skew, jitter_ps=0.0)
    assert skewed["bit_errors_noise_free"] == 0
    assert skewed["eye_centre_from_sampling_ps"] - plain["eye_centre_from_sampling_ps"] \
        == pytest.approx(-skew, abs=1.0)


def test_pin_bathtub_of_a_vertical_edge_is_the_jitter_tail():
    # deskew 30 leaves the vertical edge 32 ps after the sampling instant;
    # about half the bits change there, so 3 sigma inside it the rate is
    # 0.5 Q(3)
    sigma = 4.0
    phases, log_rate, bits = margin.pin_bathtub(synthetic_params(), 32, 32, 32, 30,
                                                jitter_ps=sigma)
    depth = np.log10(64 / 127 * norm.sf(3.0))
    assert np.interp(32.0 - 3 * sigma, phases, log_rate) == pytest.approx(depth, abs=0.05)
    assert np.interp(3 * sigma - 32.0, phases, log_rate) < -30.0
    assert bits >= 2 * 127


def test_pin_bathtub_gives_the_margin_of_lane_eye():
    params = synthetic_params(np.convolve(np.ones(int(UI)), np.ones(20) / 20))
    for pin, skew in ((LANE_BIT, 0.0), (6, 10.0), (6, -10.0)):
        phases, log_rate, _ = margin.pin_bathtub(params, 32, 32, 32, 30, pin=pin,
                                                 skew_ps=skew)
        left, right = margin.margin_at(phases, log_rate)
        figures = margin.lane_eye(params, 32, 32, 32, 30, pin=pin, skew_ps=skew)
        assert min(left, right) / UI == pytest.approx(figures["timing_margin_ui"],
                                                      abs=1e-9)


@pytest.mark.parametrize("options", [{"pin": 8}, {"pin": -1},
                                     {"pin": LANE_BIT, "skew_ps": 3.0},
                                     {"noise_mv": 0.0}])
def test_pin_bathtub_rejects_a_bad_pin_or_noise(options):
    with pytest.raises(margin.MarginError):
        margin.pin_bathtub(synthetic_params(), 32, 32, 32, 30, **options)
