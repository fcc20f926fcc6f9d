# ----------------------------------------------------------------------------
# test_strobe_rx_measure.py    edge, delay and duty-cycle measurement checks
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.blocks.strobe_rx_bench import crossings, duty_cycle, edge_delays


def square(period, high, delay, cycles, step=1e-13):
    """Trapezoid clock of 0..1 with 2 ps edges, first rise at `delay`."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - delay, period)
    edge = 2e-12
    wave = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1)
    wave[time < delay] = 0
    return time, wave


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

def test_crossings_of_a_sine():
    time = np.linspace(10e-12, 990e-12, 19601)
    wave = np.sin(2 * np.pi * 4e9 * time)
    rising = crossings(time, wave, 0.0, True)
    falling = crossings(time, wave, 0.0, False)
    assert rising == pytest.approx([250e-12, 500e-12, 750e-12], abs=1e-14)
    assert falling == pytest.approx([125e-12, 375e-12, 625e-12, 875e-12], abs=1e-14)


def test_crossings_level_moves_the_edge():
    time = np.linspace(0, 100e-12, 1001)
    ramp = time / 100e-12
    assert crossings(time, ramp, 0.25, True) == pytest.approx([25e-12], abs=1e-15)
    assert crossings(time, ramp, 0.75, True) == pytest.approx([75e-12], abs=1e-15)
    assert crossings(time, ramp, 0.5, False).size == 0


@pytest.mark.parametrize("time, wave, message", [
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0]), "increasing"),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0]), "NaN"),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), "one length"),
    (np.array([0.0]), np.array([0.0]), "one length"),
])
def test_crossings_rejects_garbled_input(time, wave, message):
    with pytest.raises(ValueError, match=message):
        crossings(time, wave, 0.5, True)


# ----------------------------------------------------------------------------
# edge_delays
# ----------------------------------------------------------------------------

def test_edge_delays_pairs_each_edge_with_the_next_response():
    reference = np.array([100e-12, 350e-12, 600e-12])
    response = reference + np.array([30e-12, 31e-12, 29e-12])
    assert edge_delays(reference, response, 250e-12) == pytest.approx(
        [30e-12, 31e-12, 29e-12])


def test_edge_delays_fails_on_a_missing_response():
    reference = np.array([100e-12, 350e-12, 600e-12])
    response = np.array([130e-12, 630e-12])
    with pytest.raises(ValueError, match="no response"):
        edge_delays(reference, response, 100e-12)


def test_edge_delays_fails_when_one_response_answers_two_edges():
    reference = np.array([100e-12, 110e-12])
    response = np.array([150e-12])
    with pytest.raises(ValueError, match="two reference edges"):
        edge_delays(reference, response, 100e-12)


# ----------------------------------------------------------------------------
# duty_cycle
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("high", [75e-12, 175e-12])
def test_duty_cycle_of_a_known_clock(high):
    time, wave = square(250e-12, high, 20e-12, 6)
    rises = crossings(time, wave, 0.5, True)
    falls = crossings(time, wave, 0.5, False)
    assert duty_cycle(rises, falls) == pytest.approx(high / 250e-12, abs=2e-3)
    # swapped edges give the complement, which the test must tell apart
    assert duty_cycle(falls, rises) == pytest.approx(1 - high / 250e-12, abs=2e-3)


def test_duty_cycle_fails_on_a_missing_falling_edge():
    rises = np.array([0.0, 250e-12, 500e-12])
    falls = np.array([125e-12])
    with pytest.raises(ValueError, match="0 falling edges"):
        duty_cycle(rises, falls)


def test_duty_cycle_needs_two_rising_edges():
    with pytest.raises(ValueError, match="fewer than two"):
        duty_cycle(np.array([0.0]), np.array([125e-12]))
