# ----------------------------------------------------------------------------
# test_measure.py    edge, delay and sampling measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.measure import (MeasureError, crossings, duty_cycle, edge_count_error,
                             edge_delays, launch_delays, paired_delays, runt_count,
                             sample, schmitt_edges, shortest_phases, signed_crossings,
                             waveform)

PS = 1e-12
VDD = 0.7


def triangle():
    """0 to 1 V over 0..100 ps, back to 0 V at 200 ps."""
    time = np.linspace(0, 200 * PS, 201)
    wave = np.where(time <= 100 * PS, time / (100 * PS), 2 - time / (100 * PS))
    return time, wave


def square(period, high, delay, cycles, step=0.1 * PS):
    """Trapezoid clock of 0..1 with 2 ps edges, first rise at `delay`."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - delay, period)
    edge = 2 * PS
    wave = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1)
    wave[time < delay] = 0
    return time, wave


def trapezoids(pulses, stop=2e-9, step=0.1 * PS, edge=4 * PS, peak=VDD):
    """Sum of pulses (start, width, height) on a fine time grid."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for start, width, height in pulses:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        wave += height * peak * (up - down)
    return time, wave


GARBLED_WAVES = [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, float("inf"), 2.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    ([0.0], [0.0]),
]


# ----------------------------------------------------------------------------
# waveform and sample
# ----------------------------------------------------------------------------

def test_waveform_returns_float_arrays():
    time, (first, second) = waveform([0, 1, 2], [0, 1, 0], [1, 1, 1])
    assert time.dtype == float and first.dtype == float
    assert list(second) == [1.0, 1.0, 1.0]


@pytest.mark.parametrize("time, wave", GARBLED_WAVES)
def test_waveform_rejects_garbled_input(time, wave):
    with pytest.raises(MeasureError):
        waveform(time, wave)


def test_sample_known_answer():
    time, wave = triangle()
    assert sample(time, wave, [40 * PS, 150 * PS]) == pytest.approx([0.4, 0.5])
    assert sample(time, wave, []).size == 0


@pytest.mark.parametrize("instants", [[250 * PS], [-1 * PS], [float("nan")]])
def test_sample_rejects_instants_outside_the_record(instants):
    time, wave = triangle()
    with pytest.raises(MeasureError):
        sample(time, wave, instants)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_of_a_sine():
    time = np.linspace(10 * PS, 990 * PS, 19601)
    wave = np.sin(2 * np.pi * 4e9 * time)
    assert crossings(time, wave, 0.0, True) == pytest.approx(
        [250 * PS, 500 * PS, 750 * PS], abs=0.01 * PS)
    assert crossings(time, wave, 0.0, False) == pytest.approx(
        [125 * PS, 375 * PS, 625 * PS, 875 * PS], abs=0.01 * PS)


def test_crossings_rising_falling_and_level():
    time, wave = triangle()
    assert crossings(time, wave, 0.25, rising=True) == pytest.approx([25 * PS])
    assert crossings(time, wave, 0.25, rising=False) == pytest.approx([175 * PS])
    assert crossings(time, wave, 0.75, rising=True) == pytest.approx([75 * PS])
    assert crossings(time, wave, 1.5, rising=True).size == 0


def test_signed_crossings_in_time_order():
    time = np.linspace(0, 1e-9, 100001)
    wave = np.sin(2 * np.pi * 2e9 * time + 0.1)
    times, signs = signed_crossings(time, wave, 0.0)
    expected = (np.arange(1, 5) * 0.5 - 0.1 / (2 * np.pi)) / 2e9
    assert times == pytest.approx(expected, abs=1e-15)
    assert list(signs) == [-1, 1, -1, 1]


def test_a_sample_at_the_level_counts_below_unless_told():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    touch = np.array([0.0, 0.5, 0.0, 1.0, 0.0])
    assert crossings(time, touch, 0.5, True) == pytest.approx([2.5])
    assert crossings(time, touch, 0.5, True, equal_above=True) == pytest.approx([1.0, 2.5])
    times, signs = signed_crossings(time, touch, 0.5, equal_above=True)
    assert times == pytest.approx([1.0, 1.0, 2.5, 3.5])
    assert list(signs) == [1, -1, 1, -1]


def test_crossings_of_the_even_and_odd_clocks():
    time = np.arange(0, 1200 * PS, 0.25 * PS)
    even = np.where((time >= 100 * PS) & (np.mod(time - 100 * PS, 250 * PS) < 125 * PS),
                    VDD, 0.0)
    odd = np.where((time >= 225 * PS) & (np.mod(time - 225 * PS, 250 * PS) < 125 * PS),
                   VDD, 0.0)
    assert crossings(time, even, VDD / 2, True, equal_above=True) == pytest.approx(
        np.array([100, 350, 600, 850, 1100]) * PS, abs=0.3 * PS)
    assert crossings(time, odd, VDD / 2, True, equal_above=True) == pytest.approx(
        np.array([225, 475, 725, 975]) * PS, abs=0.3 * PS)


@pytest.mark.parametrize("time, wave", GARBLED_WAVES)
def test_crossings_reject_garbled_waves(time, wave):
    with pytest.raises(ValueError):
        crossings(time, wave, 0.5, rising=True)


def test_schmitt_edges_of_full_pulses():
    time, wave = trapezoids([(100 * PS, 125 * PS, 1), (350 * PS, 125 * PS, 1)])
    rises, falls = schmitt_edges(time, wave, 0.2 * VDD, 0.8 * VDD)
    assert rises == pytest.approx([102 * PS, 352 * PS], abs=0.1 * PS)
    assert falls == pytest.approx([227 * PS, 477 * PS], abs=0.1 * PS)


def test_schmitt_edges_need_ordered_levels():
    time, wave = trapezoids([(100 * PS, 125 * PS, 1)])
    with pytest.raises(MeasureError, match="low must be below high"):
        schmitt_edges(time, wave, 0.8 * VDD, 0.2 * VDD)


def test_runt_count_finds_a_partial_pulse():
    full = [(100 * PS, 125 * PS, 1), (600 * PS, 125 * PS, 1)]
    time, wave = trapezoids(full)
    assert runt_count(time, wave, VDD, 50 * PS) == 0
    time, wave = trapezoids(full + [(350 * PS, 30 * PS, 0.6)])
    assert runt_count(time, wave, VDD, 50 * PS) == 2


def test_runt_count_leaves_out_the_tail():
    time, wave = trapezoids([(100 * PS, 125 * PS, 1), (1.97e-9, 125 * PS, 1)],
                            edge=40 * PS)
    assert wave[-1] < 0.8 * VDD
    assert runt_count(time, wave, VDD, 50 * PS) == 0
    assert runt_count(time, wave, VDD, 0.0) == 1


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def test_edge_delays_pairs_each_edge_with_the_next_response():
    reference = np.array([100, 350, 600]) * PS
    response = reference + np.array([30, 31, 29]) * PS
    assert edge_delays(reference, response, 250 * PS) == pytest.approx(
        np.array([30, 31, 29]) * PS)


@pytest.mark.parametrize("response", [[30 * PS, 45 * PS], [45 * PS, 30 * PS]])
def test_edge_delays_take_the_first_response_in_either_order(response):
    assert edge_delays([0.0], response, 100 * PS) == pytest.approx([30 * PS])


def test_edge_delays_fail_on_a_missing_response():
    reference = np.array([100, 350, 600]) * PS
    with pytest.raises(MeasureError, match="no response"):
        edge_delays(reference, np.array([130, 630]) * PS, 100 * PS)


def test_edge_delays_give_nan_for_a_held_output():
    delays = edge_delays([0.0, 250 * PS], [30 * PS, 45 * PS, 400 * PS], 100 * PS,
                         missing="nan")
    assert delays[0] == pytest.approx(30 * PS)
    assert np.isnan(delays[1])


@pytest.mark.parametrize("missing", ["raise", "nan"])
def test_edge_delays_fail_when_one_response_answers_two_edges(missing):
    with pytest.raises(MeasureError, match="two reference edges"):
        edge_delays([100 * PS, 110 * PS], [150 * PS], 100 * PS, missing=missing)


@pytest.mark.parametrize("reference, response, missing", [
    ([], [1.0], "raise"),
    ([0.0, float("nan")], [1.0], "raise"),
    ([0.0], [float("nan")], "nan"),
    ([0.0], [1.0], "skip"),
])
def test_edge_delays_reject_garbled_input(reference, response, missing):
    with pytest.raises(MeasureError):
        edge_delays(reference, response, 2.0, missing=missing)


def test_launch_delays_known_answer_and_missing_launch():
    delays = launch_delays([180 * PS, 430 * PS], [125 * PS, 375 * PS], 125 * PS)
    assert delays == pytest.approx([55 * PS, 55 * PS])
    with pytest.raises(MeasureError, match="no launching edge"):
        launch_delays([600 * PS], [125 * PS], 125 * PS)


@pytest.mark.parametrize("launches", [[100 * PS, 150 * PS], [150 * PS, 100 * PS]])
def test_launch_delays_take_the_latest_launch_in_either_order(launches):
    assert launch_delays([200 * PS], launches, 125 * PS) == pytest.approx([50 * PS])


def test_paired_delays_follow_the_edge_order():
    launch = np.array([0, 250, 500, 750]) * PS
    arrive = np.array([300, 560, 790]) * PS
    assert paired_delays(launch, arrive) == pytest.approx(np.array([300, 310, 290]) * PS)


def test_paired_delays_hold_a_delay_longer_than_three_periods():
    launch = np.arange(8) * 250 * PS
    arrive = launch[:4] + 810 * PS
    assert paired_delays(launch, arrive) == pytest.approx([810 * PS] * 4)


@pytest.mark.parametrize("launch, arrive, message", [
    ([0.0, 250 * PS], [100 * PS, 200 * PS, 350 * PS], "3 edges arrived for 2"),
    ([0.0, 250 * PS], [100 * PS, 240 * PS], "edge 1 arrives before"),
    ([], [], "no launched"),
])
def test_paired_delays_reject_impossible_pairs(launch, arrive, message):
    with pytest.raises(MeasureError, match=message):
        paired_delays(launch, arrive)


def test_edge_count_error_counts_lost_and_added_edges():
    launch = np.arange(10) * 250 * PS
    assert edge_count_error(launch, launch[:8] + 300 * PS, 2.0e-9) == 0
    assert edge_count_error(launch, launch[:6] + 300 * PS, 2.0e-9) == 2
    assert edge_count_error(launch, np.arange(12) * 200 * PS, 2.0e-9) == 2


# ----------------------------------------------------------------------------
# Clock phases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("high", [75 * PS, 175 * PS])
def test_duty_cycle_of_a_known_clock(high):
    time, wave = square(250 * PS, high, 20 * PS, 6)
    rises = crossings(time, wave, 0.5, True)
    falls = crossings(time, wave, 0.5, False)
    assert duty_cycle(rises, falls) == pytest.approx(high / (250 * PS), abs=2e-3)
    assert duty_cycle(falls, rises) == pytest.approx(1 - high / (250 * PS), abs=2e-3)


def test_duty_cycle_fails_on_a_missing_falling_edge():
    with pytest.raises(MeasureError, match="0 falling edges"):
        duty_cycle(np.array([0, 250, 500]) * PS, np.array([125 * PS]))


def test_duty_cycle_needs_two_rising_edges():
    with pytest.raises(MeasureError, match="fewer than two"):
        duty_cycle(np.array([0.0]), np.array([125 * PS]))


@pytest.mark.parametrize("first, second", [(125 * PS, 60 * PS), (60 * PS, 125 * PS)])
def test_shortest_phases_in_both_orders(first, second):
    rises = np.array([0, 250, 500]) * PS
    falls = np.array([first, 250 * PS + second, 625 * PS])
    high, low = shortest_phases(rises, falls)
    assert high == pytest.approx(60 * PS)
    assert low == pytest.approx(125 * PS)


def test_shortest_phases_need_a_pulse():
    with pytest.raises(MeasureError, match="no complete pulse"):
        shortest_phases([0.0], [])
