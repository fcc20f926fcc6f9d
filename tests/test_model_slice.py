# ----------------------------------------------------------------------------
# test_model_slice.py    bit-by-bit model equations and its API
# ----------------------------------------------------------------------------

import copy

import numpy as np
import pytest

from model.slice import (CURVE_SPAN, LANE_BIT, PINS, UI, ParameterError,
                         Responses, SliceModel, check_params, draw_skews)

START = 900.0                   # response start after the launch, ps
MID = 62.5                      # clocks fall mid-UI at deskew code 0
TX = 100.0


def synthetic_params(through=None, codes=256):
    """A slice with a known response: by default one UI of unit height,
    so that each decision reads the bit of the slot it samples."""
    if through is None:
        through = np.ones(int(UI))
    through = np.asarray(through, dtype=float)
    edge = START + MID
    return {
        "timing": {"tx_delay_ps": TX},
        "driver": {"pullup_ohm": [52.0] * 64, "pulldown_ohm": [52.0] * 64},
        "zq": {"rzq_ohm": 208.0, "vdd": 0.7,
               "pullup_replica_ohm": list(np.linspace(416, 140, 64)),
               "pulldown_replica_ohm": list(np.linspace(416, 140, 64)),
               "phase0_sense_mv": list((np.arange(64) - 31.5) * 4.0),
               "threshold_mv": [0.0, 0.0]},
        "vref": {"volts": [0.35] * 64},
        "levels": {"rest_v": 0.35, "termination_ohm": 28.0, "stub_ohm": 20.0},
        "response": {"start_ps": START, "through": list(through),
                     "neighbour": [0.0] * through.size, "pad_crossing_ps": 1000.0},
        "ctle": {"offset_mv": 0.0, "curve": [0.0, 1.0, 0.0, 0.0]},
        "kick": {"grid_ps": 2.0, "switch_ps": 40.0, "common": [0.0] * 125,
                 "even": [0.0] * 125, "odd": [0.0] * 125, "level": [0.0] * 125},
        "slicer": {"offset_mv": 0.0, "aperture_ps": 0.0},
        "strobe": {"edge_delay_ps": [[edge, edge]]},
        "deskew": {"even_ps": list(100.0 + np.arange(codes)),
                   "odd_ps": list(100.0 + np.arange(codes))},
        "demux": {"clk2_delay_ps": 40.0, "q_delay_ps": 40.0},
    }


def quiet_model(params, **options):
    options.setdefault("noise_mv", 0.0)
    options.setdefault("jitter_ps", 0.0)
    options.setdefault("skews_ps", [0.0] * PINS)
    return SliceModel(params, **options)


def run_words(model, pattern, words, deskew=0):
    """Drives the model as the harness does, with the same bit stream on
    every pin, and returns each pin's received bits in order."""
    model.set_controls(0, pu=32, pd=32, drv_en=1, term_en=1, rx_en=1, vref=32,
                       deskew=[deskew] * PINS, demux_reset=1)
    received = [[] for _ in range(PINS)]
    slot = 0
    for n in range(words):
        t = 1000.0 * n
        if n == 2:
            model.set_controls(t, demux_reset=0)
        for half in (0.0, 500.0):
            bits = [pattern[(slot + k) % len(pattern)] for k in range(4)]
            nibble = sum(b << k for k, b in enumerate(bits))
            model.transmit(t + half, [nibble] * PINS, n >= 4)
            slot += 4
        for pin, events in enumerate(model.receive(t + 1000.0)):
            for t_q, nibble, t_rise in events:
                assert t_q <= t_rise - 150
                received[pin] += [(nibble >> k) & 1 for k in range(4)]
    return received


def lag_of(received, pattern):
    """Lag at which a received stream matches the repeating pattern."""
    received = np.asarray(received)
    for lag in range(len(pattern)):
        expected = np.array([pattern[(k + lag) % len(pattern)]
                             for k in range(received.size)])
        if np.array_equal(expected, received):
            return lag
    return None


PATTERN = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0]


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def test_single_pulse_through_a_known_response():
    # a main cursor of 0.2 and a post-cursor of 0.05, one UI each
    through = np.concatenate([np.full(125, 0.2), np.full(125, 0.05)])
    model = quiet_model(synthetic_params(through))
    model.set_controls(0, pu=32, pd=32, drv_en=1)
    model.transmit(0, [0b0010] + [0] * 7, False)
    model.update_amplitudes(3)
    high, low = model.responses.swing(32, 32)
    launch = TX + UI
    inside = launch + START + 60.0
    value = model.slicer_input([0], [inside])[0]
    # slot 1 sends the one, slots 0, 2 and 3 zeros; at this instant slot 1
    # gives its main cursor and slot 0 its post-cursor
    assert value == pytest.approx(0.2 * high + 0.05 * low, abs=1e-12)


def test_one_ui_later_reads_the_next_cursor():
    through = np.concatenate([np.full(125, 0.2), np.full(125, 0.05)])
    model = quiet_model(synthetic_params(through))
    model.set_controls(0, pu=32, pd=32, drv_en=1)
    model.transmit(0, [0b0001] + [0] * 7, False)
    model.update_amplitudes(3)
    high, low = model.responses.swing(32, 32)
    at = TX + START + 30.0
    main, post = model.slicer_input([0, 0], [at, at + UI])
    assert main == pytest.approx(0.2 * high, abs=1e-12)
    # one UI on, slot 0 gives its post-cursor and slot 1 (a zero) its main
    assert post == pytest.approx(0.05 * high + 0.2 * low, abs=1e-12)


def test_swing_follows_the_driver_and_termination():
    model = quiet_model(synthetic_params())
    high, low = model.responses.swing(32, 32)
    assert high == pytest.approx(0.35 * 28 / 100, rel=1e-9)
    assert low == pytest.approx(-0.35 * 28 / 100, rel=1e-9)


def test_decisions_read_the_sampled_slot():
    received = run_words(quiet_model(synthetic_params()), PATTERN, 30)
    lags = {lag_of(stream[8:], PATTERN) for stream in received}
    assert len(lags) == 1 and None not in lags


def test_a_positive_skew_samples_later_data():
    # +70 ps puts the sampling instant past the end of its slot, so each
    # decision reads the next bit, and -70 ps the bit before
    plain = run_words(quiet_model(synthetic_params()), PATTERN, 30)
    skews = [0.0] * PINS
    skews[2], skews[5] = 70.0, -70.0
    skewed = run_words(quiet_model(synthetic_params(), skews_ps=skews), PATTERN, 30)
    base = lag_of(plain[2][8:], PATTERN)
    assert lag_of(skewed[2][8:], PATTERN) == (base + 1) % len(PATTERN)
    assert lag_of(skewed[5][8:], PATTERN) == (base - 1) % len(PATTERN)
    assert lag_of(skewed[0][8:], PATTERN) == base


def test_deskew_longer_than_a_strobe_period_moves_by_whole_bits():
    # codes 250 and 500 add 250 ps and 500 ps, two and four UI
    params = synthetic_params(codes=512)
    base = lag_of(run_words(quiet_model(params), PATTERN, 40)[0][8:], PATTERN)
    for code, bits in ((250, 2), (500, 4)):
        received = run_words(quiet_model(params), PATTERN, 40, deskew=code)
        assert lag_of(received[0][8:], PATTERN) == (base + bits) % len(PATTERN)


def test_rx_pad_time_moves_against_the_skew():
    skews = [0.0] * PINS
    skews[1] = 12.0
    model = quiet_model(synthetic_params(), skews_ps=skews)
    assert model.rx_pad_time(500.0, 0) == pytest.approx(500.0 + TX + 1000.0)
    assert model.rx_pad_time(500.0, 1) == pytest.approx(500.0 + TX + 1000.0 - 12.0)


def test_drawn_skews_hold_the_lane_bit_at_zero():
    skews = draw_skews(5)
    assert skews[LANE_BIT] == 0.0
    assert np.all(np.abs(skews) <= 20.0)
    assert np.ptp(np.delete(skews, LANE_BIT)) > 0


# ----------------------------------------------------------------------------
# Impedance comparator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("swap, threshold, first_one", [(0, 5.0, 33), (1, -5.0, 31)])
def test_zq_pull_up_answer_flips_at_the_right_code(swap, threshold, first_one):
    params = synthetic_params()
    params["zq"]["threshold_mv"] = [5.0, -5.0]
    model = quiet_model(params)
    answers = [model.zq_compare(0, pu, 0, 0, swap) for pu in range(64)]
    assert answers == [0] * first_one + [1] * (64 - first_one)


@pytest.mark.parametrize("swap, threshold", [(0, 5.0), (1, -5.0)])
def test_zq_pull_down_answer_depends_on_both_codes(swap, threshold):
    params = synthetic_params()
    params["zq"]["threshold_mv"] = [5.0, -5.0]
    model = quiet_model(params)
    down = np.asarray(params["zq"]["pulldown_replica_ohm"])
    for pu in (20, 40):
        up = params["zq"]["pullup_replica_ohm"][pu]
        mid_mv = 1e3 * (0.7 * down / (up + down) - 0.35)
        expected = (mid_mv > threshold).astype(int).tolist()
        answers = [model.zq_compare(0, pu, pd, 1, swap) for pd in range(64)]
        assert answers == expected
        # the answer turns once, from 1 (pull-down weak) to 0
        assert 0 < answers.index(0) < 64 and 0 not in answers[:answers.index(0)]
    flip20 = [model.zq_compare(0, 20, pd, 1, swap) for pd in range(64)].index(0)
    flip40 = [model.zq_compare(0, 40, pd, 1, swap) for pd in range(64)].index(0)
    assert flip40 > flip20


def test_zq_reference_resistor_open_and_short():
    open_model = quiet_model(synthetic_params(), rzq="open")
    short_model = quiet_model(synthetic_params(), rzq="short")
    assert {open_model.zq_compare(0, pu, 0, 0, 0) for pu in range(64)} == {1}
    assert {short_model.zq_compare(0, pu, 0, 0, 1) for pu in range(64)} == {0}


# ----------------------------------------------------------------------------
# API
# ----------------------------------------------------------------------------

def test_receive_beyond_the_transmitted_bits_fails():
    model = quiet_model(synthetic_params())
    model.set_controls(0, pu=32, pd=32, drv_en=1, term_en=1, rx_en=1)
    model.transmit(0, [0] * PINS, True)
    model.transmit(500, [0] * PINS, True)
    model.receive(1000.0)
    with pytest.raises(ValueError, match="not been transmitted"):
        model.receive(5000.0)


def test_transmit_must_follow_the_clk2_edges():
    model = quiet_model(synthetic_params())
    model.transmit(0, [0] * PINS, False)
    with pytest.raises(ValueError, match="expected the clk2 edge at 500"):
        model.transmit(1000, [0] * PINS, False)


def test_controls_must_not_go_back_in_time():
    model = quiet_model(synthetic_params())
    model.set_controls(1000, vref=10)
    with pytest.raises(ValueError, match="comes after"):
        model.set_controls(500, vref=11)
    with pytest.raises(ValueError, match="outside"):
        model.set_controls(1000, vref=64)


def test_demux_reset_holds_rx_clk2():
    model = quiet_model(synthetic_params())
    model.set_controls(0, pu=32, pd=32, drv_en=1, term_en=1, rx_en=1)
    events = 0
    for n in range(10):
        model.transmit(1000 * n, [5] * PINS, True)
        model.transmit(1000 * n + 500, [5] * PINS, True)
        events += sum(len(e) for e in model.receive(1000 * n + 1000))
    assert events == 0


def test_missing_or_garbled_parameters_fail():
    params = synthetic_params()
    broken = copy.deepcopy(params)
    del broken["deskew"]["odd_ps"]
    with pytest.raises(ParameterError, match="deskew has no odd_ps"):
        check_params(broken)
    broken = copy.deepcopy(params)
    broken["vref"]["volts"] = [0.35] * 63
    with pytest.raises(ParameterError, match="vref.volts must hold 64"):
        check_params(broken)
    broken = copy.deepcopy(params)
    broken["kick"]["common"] = [0.0] * 100
    with pytest.raises(ParameterError, match="kick.common"):
        SliceModel(broken)


# ----------------------------------------------------------------------------
# CTLE static curve
# ----------------------------------------------------------------------------

def test_static_curve_is_the_cubic_within_its_span():
    params = synthetic_params()
    params["ctle"]["curve"] = [0.0, 1.0, 0.0, -10.0]
    responses = Responses(params)
    x = np.array([-CURVE_SPAN, -0.05, 0.0, 0.1, CURVE_SPAN])
    assert responses.static(x) == pytest.approx(x - 10.0 * x ** 3)


def test_static_curve_goes_on_along_its_tangent():
    # the cubic turns back at 0.183 V; at -0.25 V it would read -0.094 V
    params = synthetic_params()
    params["ctle"]["curve"] = [0.0, 1.0, 0.0, -10.0]
    responses = Responses(params)
    value = -CURVE_SPAN + 10.0 * CURVE_SPAN ** 3
    slope = 1.0 - 30.0 * CURVE_SPAN ** 2
    below, above = responses.static(np.array([-0.25, 0.25]))
    assert below == pytest.approx(value + slope * (CURVE_SPAN - 0.25))
    assert above == pytest.approx(-below)


def test_static_curve_never_falls_beyond_its_span():
    params = synthetic_params()
    params["ctle"]["curve"] = [0.0, 1.0, 0.0, -20.0]
    responses = Responses(params)
    end = CURVE_SPAN - 20.0 * CURVE_SPAN ** 3
    assert responses.static(np.array([0.3, 1.0])) == pytest.approx([end, end])
    assert responses.static(np.array([-0.3])) == pytest.approx([-end])


@pytest.mark.parametrize("curve", [[1.0], "cubic", [0.0, 1.0, None]])
def test_garbled_curve_fails(curve):
    params = synthetic_params()
    params["ctle"]["curve"] = curve
    with pytest.raises(ParameterError, match="ctle.curve"):
        check_params(params)
