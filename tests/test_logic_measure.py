# ----------------------------------------------------------------------------
# test_logic_measure.py    latency, FIFO margin, deskew steps, eye centres
# ----------------------------------------------------------------------------

import random

import numpy as np
import pytest

from benches.logic.measure import (MeasureError, best_lag, count_unknown,
                                   deskew_step_violations, eye_centres,
                                   fifo_margins, pad_latencies, word_bits,
                                   word_clock_latency, worst_cases)
from tests.test_model_slice import synthetic_params

WORDS = 96


def random_words(count, seed=3):
    rng = random.Random(seed)
    return [rng.getrandbits(64) for _ in range(count)]


def sent_stream(words, start=5000):
    return [(start + 1000 * k, word) for k, word in enumerate(words)]


# ----------------------------------------------------------------------------
# Stream alignment
# ----------------------------------------------------------------------------

def test_best_lag_finds_known_shift():
    rng = random.Random(1)
    sent = [rng.getrandbits(8) for _ in range(200)]
    received = sent[37:137]
    assert best_lag(sent, received, range(-50, 100), 32) == (37, 0, 100)


def test_best_lag_rejects_unrelated_streams():
    sent = [0, 1] * 100
    with pytest.raises(MeasureError):
        best_lag(sent, [1, 1, 1, 1] * 20, range(0, 10), 16)


def test_best_lag_rejects_a_tie():
    with pytest.raises(MeasureError):
        best_lag([0, 1] * 50, [0, 1] * 20, range(0, 4), 16)


# ----------------------------------------------------------------------------
# Word-clock latency
# ----------------------------------------------------------------------------

def test_latency_known_answer():
    words = random_words(WORDS)
    sent = dict(sent_stream(words))
    received = {t + 6000: w for t, w in sent.items() if t + 6000 <= 5000 + 1000 * (WORDS - 1)}
    assert word_clock_latency(sent, received) == (6, 0, len(received))


def test_latency_counts_a_wrong_word():
    words = random_words(WORDS)
    sent = dict(sent_stream(words))
    received = {t + 5000: w for t, w in sent.items()}
    received[20000] ^= 1
    clocks, wrong, _ = word_clock_latency(sent, received)
    assert (clocks, wrong) == (5, 1)


def test_latency_swapped_streams_fail():
    words = random_words(WORDS)
    sent = dict(sent_stream(words))
    received = {t + 6000: w for t, w in sent.items()}
    with pytest.raises(MeasureError):
        word_clock_latency(received, sent)


def test_latency_off_grid_fails():
    sent = dict(sent_stream(random_words(WORDS)))
    received = {t + 6001: w for t, w in sent.items()}
    with pytest.raises(MeasureError):
        word_clock_latency(sent, received)


# ----------------------------------------------------------------------------
# Pad latency and FIFO margin
# ----------------------------------------------------------------------------

EDGE_FIRST = 1500.0      # clk2 edge of the first serialised nibble
FLIGHT = 1380.0          # from that edge to the first bit at the RX pad


def captures_for(words, pin, skip_bits):
    """Serialiser nibbles of one pin that start skip_bits into the words."""
    bits = word_bits(words, pin)[skip_bits:]
    return [(EDGE_FIRST + 500.0 * m, sum(bits[4 * m + i] << i for i in range(4)))
            for m in range(len(bits) // 4)]


@pytest.mark.parametrize("skip_bits", [0, 3, 6])
def test_pad_latency_known_answer(skip_bits):
    words = random_words(WORDS)
    captures = captures_for(words, 2, skip_bits)
    result = pad_latencies(sent_stream(words, start=0), 6, captures, lambda t: t + FLIGHT, 2)
    assert len(result) == (WORDS - 1 if skip_bits else WORDS)
    expected = 6000 - EDGE_FIRST - FLIGHT + 125.0 * skip_bits
    assert all(value == pytest.approx(expected) for value in result)


def test_pad_latency_uses_the_pad_time_of_the_edge():
    words = random_words(WORDS)
    captures = captures_for(words, 0, 0)
    result = pad_latencies(sent_stream(words, 0), 6, captures, lambda t: t, 0)
    assert result[0] == pytest.approx(6000 - EDGE_FIRST)


def test_pad_latency_rejects_wrong_bits():
    words = random_words(WORDS)
    captures = captures_for(words, 1, 0)
    captures[10] = (captures[10][0], captures[10][1] ^ 0x4)
    with pytest.raises(MeasureError):
        pad_latencies(sent_stream(words, 0), 6, captures, lambda t: t, 1)


def test_pad_latency_rejects_disordered_captures():
    words = random_words(WORDS)
    captures = captures_for(words, 1, 0)
    captures[3], captures[4] = captures[4], captures[3]
    with pytest.raises(MeasureError):
        pad_latencies(sent_stream(words, 0), 6, captures, lambda t: t, 1)


def writes_for(words, pin, delay_ps):
    return [(1000 * k + delay_ps + (k % 3), (word >> (8 * pin)) & 0xFF)
            for k, word in enumerate(words)][4:]


def test_fifo_margin_known_answer():
    words = random_words(WORDS)
    margins = fifo_margins(sent_stream(words, 0), 6, writes_for(words, 5, 3800), 5)
    assert len(margins) == WORDS - 4
    assert min(margins) == 6000 - 3800 - 2
    assert max(margins) == 6000 - 3800


def test_fifo_margin_rejects_disordered_writes():
    words = random_words(WORDS)
    writes = writes_for(words, 5, 3800)
    writes[7], writes[8] = writes[8], writes[7]
    with pytest.raises(MeasureError):
        fifo_margins(sent_stream(words, 0), 6, writes, 5)


def test_fifo_margin_rejects_wrong_words():
    words = random_words(WORDS)
    writes = [(t, b ^ 0x10) for t, b in writes_for(words, 5, 3800)]
    with pytest.raises(MeasureError):
        fifo_margins(sent_stream(words, 0), 6, writes, 5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_in_both_orders(order):
    latencies = [3100.0, 3650.0, 2900.0][::order]
    margins = [900, 260, 1800][::order]
    worst = worst_cases(latencies, margins)
    assert worst["latency_ns"] == pytest.approx(3.65)
    assert worst["latency_ns_lowest"] == pytest.approx(2.9)
    assert worst["fifo_margin_ps"] == 260
    assert worst["fifo_margin_highest_ps"] == 1800


def test_worst_cases_need_values():
    with pytest.raises(MeasureError):
        worst_cases([], [300])


# ----------------------------------------------------------------------------
# Deskew steps
# ----------------------------------------------------------------------------

def samples_from(sequence, running=True):
    return [(clock, tuple([code] + [0] * 7), running)
            for clock, code in enumerate(sequence)]


def test_single_steps_pass():
    violations, changes = deskew_step_violations(samples_from([0, 1, 2, 3, 3, 2, 1]))
    assert (violations, changes) == ([], 5)


def test_jump_while_dqs_runs_is_caught():
    violations, _ = deskew_step_violations(samples_from([5, 6, 4, 4]))
    assert violations == [(2, 0, 6, 4)]


def test_jump_while_dqs_static_is_allowed():
    violations, changes = deskew_step_violations(samples_from([5, 60, 61], running=False))
    assert (violations, changes) == ([], 0)


def test_missing_clock_fails():
    samples = samples_from([0, 1, 2, 3])
    del samples[2]
    with pytest.raises(MeasureError):
        deskew_step_violations(samples)


def test_reversed_samples_fail():
    with pytest.raises(MeasureError):
        deskew_step_violations(samples_from([0, 1, 2])[::-1])


def test_code_out_of_range_fails():
    with pytest.raises(MeasureError):
        deskew_step_violations(samples_from([255, 256]))


# ----------------------------------------------------------------------------
# Unknown outputs
# ----------------------------------------------------------------------------

def test_unknown_bits_counted_once():
    assert count_unknown(["0101", "01x1", "z1x1", "0101"]) == 2


def test_known_outputs_count_zero():
    assert count_unknown(["0000", "1111"]) == 0


def test_unknown_samples_of_unequal_width_fail():
    with pytest.raises(MeasureError):
        count_unknown(["010", "0101"])


def test_unknown_without_samples_fails():
    with pytest.raises(MeasureError):
        count_unknown([])


def test_unknown_garbled_value_fails():
    with pytest.raises(MeasureError):
        count_unknown(["0121"])


# ----------------------------------------------------------------------------
# Model eye centres
# ----------------------------------------------------------------------------

def test_eye_centres_follow_code_and_skew_with_their_signs():
    # a bit of 125 ps with 20 ps edges, centred 10 ps after its launch on
    # the square bit; one code is 1 ps, and a later clock sees the eye earlier
    through = np.convolve(np.ones(125), np.ones(20) / 20)
    codes = [0, 0, 30, 0, 0, 0, 0, 0]
    skews = [10.0, 0.0, 0.0, 0.0, 0.0, 0.0, -10.0, 0.0]
    centres = eye_centres(synthetic_params(through), 32, 32, 32, codes, skews)
    base = centres[3]
    assert base == pytest.approx(9.5, abs=1.0)
    offsets = [c - base for c in centres]
    assert offsets == pytest.approx([-10.0, 0.0, -30.0, 0.0, 0.0, 0.0, 10.0, 0.0], abs=1.0)


def test_eye_centres_need_eight_pins():
    with pytest.raises(MeasureError, match="eight codes"):
        eye_centres(synthetic_params(), 32, 32, 32, [0] * 7, [0.0] * 8)


def test_eye_centres_reject_a_skew_on_the_lane_bit():
    with pytest.raises(MeasureError, match="pin 3"):
        eye_centres(synthetic_params(), 32, 32, 32, [0] * 8, [0.0, 0.0, 0.0, 4.0] + [0.0] * 4)
