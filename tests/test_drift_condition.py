# ----------------------------------------------------------------------------
# test_drift_condition.py    parameters moved under a running model
# ----------------------------------------------------------------------------

import copy

import numpy as np
import pytest

from benches.logic.condition import (ConditionError, blend, retarget, same,
                                     shifted_strobe)
from benches.logic.measure import MeasureError, code_moves_ps, smallest
from model.slice import PINS, SliceModel
from tests.test_model_slice import quiet_model, synthetic_params

PATTERN = [1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1]


# ----------------------------------------------------------------------------
# Blending
# ----------------------------------------------------------------------------

def test_blend_moves_reals_in_a_straight_line():
    start = {"a": 10.0, "b": [1.0, 2.0], "c": [[0.0, 4.0]]}
    end = {"a": 30.0, "b": [3.0, 6.0], "c": [[2.0, 0.0]]}
    assert blend(start, end, 0.25) == {"a": 15.0, "b": [1.5, 3.0], "c": [[0.5, 3.0]]}
    assert blend(start, end, 0.0) == start
    assert blend(start, end, 1.0) == end


def test_blend_continues_a_trimmed_response_with_zeros():
    result = blend({"r": [1.0, 0.5, 0.25]}, {"r": [3.0, 1.5]}, 0.5)
    assert result == {"r": [2.0, 1.0, 0.125]}
    assert blend({"r": [3.0, 1.5]}, {"r": [1.0, 0.5, 0.25]}, 1.0) == {"r": [1.0, 0.5, 0.25]}


def test_blend_holds_integers_and_text_until_the_end():
    start = {"codes": 256, "name": "ss_cold", "order": [0, 255]}
    end = {"codes": 512, "name": "ss_hot", "order": [0, 511]}
    assert blend(start, end, 0.9)["codes"] == 256
    assert blend(start, end, 0.9)["name"] == "ss_cold"
    assert blend(start, end, 0.9)["order"] == [0, 255]
    assert blend(start, end, 1.0)["name"] == "ss_hot"


def test_blend_takes_a_float_against_an_integer():
    assert blend({"x": 1}, {"x": 3.0}, 0.5) == {"x": 2.0}


@pytest.mark.parametrize("start, end", [
    ({"a": 1.0}, {"b": 1.0}),
    ({"a": [[1.0, 2.0]]}, {"a": [[1.0, 2.0, 3.0]]}),
    ({"a": []}, {"a": [1.0]}),
    ({"a": 1.0}, {"a": "text"}),
    ({"a": {"b": 1.0}}, {"a": 1.0}),
])
def test_blend_rejects_unlike_tables(start, end):
    with pytest.raises(ConditionError):
        blend(start, end, 0.5)


@pytest.mark.parametrize("weight", [-0.1, 1.5])
def test_blend_rejects_a_weight_outside_zero_to_one(weight):
    with pytest.raises(ConditionError):
        blend({"a": 1.0}, {"a": 2.0}, weight)


def test_blend_leaves_its_inputs_alone():
    start = {"a": [1.0, 2.0], "n": [["x"]]}
    kept = copy.deepcopy(start)
    result = blend(start, {"a": [3.0, 4.0], "n": [["y"]]}, 0.5)
    result["n"][0][0] = "z"
    assert start == kept


# ----------------------------------------------------------------------------
# Strobe shift
# ----------------------------------------------------------------------------

def test_shifted_strobe_adds_to_every_edge_and_keeps_the_original():
    params = synthetic_params()
    params["strobe"]["edge_delay_ps"] = [[1000.0, 1001.0], [1002.0, 1003.0]]
    later = shifted_strobe(params, 12.5)
    assert later["strobe"]["edge_delay_ps"] == [[1012.5, 1013.5], [1014.5, 1015.5]]
    assert params["strobe"]["edge_delay_ps"] == [[1000.0, 1001.0], [1002.0, 1003.0]]
    earlier = shifted_strobe(params, -12.5)
    assert earlier["strobe"]["edge_delay_ps"][0] == [987.5, 988.5]


@pytest.mark.parametrize("table", [[1.0, 2.0], "garbled", [[1.0, 2.0, 3.0]]])
def test_shifted_strobe_rejects_a_garbled_table(table):
    params = synthetic_params()
    params["strobe"]["edge_delay_ps"] = table
    with pytest.raises(ConditionError):
        shifted_strobe(params, 5.0)


def test_shifted_strobe_rejects_a_missing_table():
    params = synthetic_params()
    del params["strobe"]
    with pytest.raises(ConditionError):
        shifted_strobe(params, 5.0)


# ----------------------------------------------------------------------------
# Equality and retargeting
# ----------------------------------------------------------------------------

def test_same_compares_arrays_nan_and_generators():
    assert same(np.array([1.0, np.nan]), np.array([1.0, np.nan]))
    assert not same(np.array([1.0, 2.0]), np.array([1.0, 2.5]))
    assert not same(np.array([1.0]), np.array([1]))
    first, second = np.random.default_rng(4), np.random.default_rng(4)
    assert same(first, second)
    second.random()
    assert not same(first, second)
    assert not same([1.0, 2.0], (1.0, 2.0))


class Toy:
    def __init__(self, params):
        self.params = params
        self.gain = 2.0 * params["gain"]
        self.count = 0


def test_retarget_takes_only_what_follows_the_parameters():
    running = Toy({"gain": 1.0})
    running.count = 17
    taken = retarget(running, Toy, {"gain": 3.0})
    assert sorted(taken) == ["gain", "params"]
    assert running.gain == 6.0 and running.count == 17


def test_retarget_fails_on_a_model_that_differs_from_a_fresh_one():
    running = Toy({"gain": 1.0})
    running.extra = 1
    with pytest.raises(ConditionError):
        retarget(running, Toy, {"gain": 3.0})


def lag_of(bits, pattern):
    """The pattern's phase in a received stream, or None if it breaks."""
    for lag in range(len(pattern)):
        if all(b == pattern[(k + lag) % len(pattern)] for k, b in enumerate(bits)):
            return lag
    return None


def drive(model, words, first_word=0):
    """Words of PATTERN through the model as the harness drives it."""
    received = [[] for _ in range(PINS)]
    for n in range(first_word, first_word + words):
        t = 1000.0 * n
        if n == 2:
            model.set_controls(t, demux_reset=0)
        for half in (0.0, 500.0):
            slot = 8 * n + (4 if half else 0)
            bits = [PATTERN[(slot + k) % len(PATTERN)] for k in range(4)]
            model.transmit(t + half, [sum(b << k for k, b in enumerate(bits))] * PINS,
                           n >= 4)
        for pin, events in enumerate(model.receive(t + 1000.0)):
            for _, nibble, _ in events:
                received[pin] += [(nibble >> k) & 1 for k in range(4)]
    return received


def test_retarget_moves_a_running_slice_model_without_losing_bits():
    params = synthetic_params()
    options = {"noise_mv": 0.0, "jitter_ps": 0.0, "skews_ps": [0.0] * PINS}
    model = quiet_model(params)
    model.set_controls(0, pu=32, pd=32, drv_en=1, term_en=1, rx_en=1, vref=32,
                       deskew=[0] * PINS, demux_reset=1)
    before = drive(model, 24)
    taken = retarget(model, lambda p: SliceModel(p, **options), shifted_strobe(params, 30.0))
    assert "edge_delay" in taken and "pins" not in taken and "controls" not in taken
    after = drive(model, 24, first_word=24)
    for pin in range(PINS):
        stream = before[pin] + after[pin]
        assert len(after[pin]) >= 8 * 20
        assert lag_of(stream[8:], PATTERN) is not None


def test_retarget_moves_the_clock_by_the_shift():
    params = synthetic_params()
    options = {"noise_mv": 0.0, "jitter_ps": 0.0, "skews_ps": [0.0] * PINS}
    model = quiet_model(params)
    retarget(model, lambda p: SliceModel(p, **options), shifted_strobe(params, 30.0))
    edges = np.array([[0.0, 1.0, 4.0]])
    model.set_controls(0, deskew=[0] * PINS)
    shifted, _ = model.clock_times(edges)
    plain, _ = quiet_model(params).clock_times(edges)
    assert shifted[0, 0] - plain[0, 0] == pytest.approx(30.0)


# ----------------------------------------------------------------------------
# Code moves and the worst pin
# ----------------------------------------------------------------------------

def test_code_moves_read_the_table_with_their_sign():
    table = [100.0 + 2.0 * code for code in range(256)]
    assert code_moves_ps(table, [10, 50], [20, 40]) == [20.0, -20.0]
    assert code_moves_ps(table, [20, 40], [10, 50]) == [-20.0, 20.0]


def test_code_moves_use_the_table_not_the_code_count():
    table = [0.0, 1.0, 5.0, 6.0]
    assert code_moves_ps(table, [0, 1], [2, 3]) == [5.0, 5.0]


@pytest.mark.parametrize("table, before, after", [
    ([0.0, 1.0], [0], [2]),
    ([0.0, 1.0], [0, 1], [1]),
    ([0.0, float("nan")], [0], [1]),
    ([0.0, 1.0], [0.5], [1]),
    ([0.0, 1.0], [], []),
    ([[0.0, 1.0]], [0], [1]),
])
def test_code_moves_reject_garbled_input(table, before, after):
    with pytest.raises(MeasureError):
        code_moves_ps(table, before, after)


def test_smallest_finds_the_worst_in_both_orders():
    assert smallest([0.3, 0.1, 0.2]) == (1, 0.1)
    assert smallest([0.1, 0.3]) == (0, 0.1)
    assert smallest([0.3, 0.1]) == (1, 0.1)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_smallest_rejects_empty_or_garbled_values(values):
    with pytest.raises(MeasureError):
        smallest(values)
