# ----------------------------------------------------------------------------
# test_deskew_measure.py    code sweep, schedule and supply checks
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches import ngspice
from benches.blocks.deskew_bench import (
    CODES, FIRST_RISE, OUTPUTS, PERIOD, SETTLE, code_delays, code_sources,
    distinct_times, excursion, make_schedule, mean_supply, sweep_figures)


def line(first, step, codes=4):
    return {c: first + step * c for c in range(codes)}


# ----------------------------------------------------------------------------
# code_delays, sweep_figures and excursion
# ----------------------------------------------------------------------------

def test_code_delays_take_the_last_clean_edge():
    schedule = [(0, 0.0, 1e-9), (1, 1e-9, 2e-9)]
    launch = np.array([0.05e-9, 0.3e-9, 0.6e-9, 0.9e-9, 1.3e-9, 1.6e-9])
    delays = np.array([90e-12, 91e-12, 92e-12, 150e-12, 95e-12, 96e-12])
    result = code_delays(schedule, launch, delays, 0.1e-9)
    # 0.05 ns is before the code settled and 0.9 ns is still in flight at 1 ns
    assert result == {0: pytest.approx(92e-12), 1: pytest.approx(96e-12)}


def test_code_delays_fail_without_a_clean_edge():
    schedule = [(0, 0.0, 0.3e-9)]
    with pytest.raises(ValueError, match="no clean edge for code 0"):
        code_delays(schedule, [0.2e-9], [0.2e-9], 0.1e-9)


def test_sweep_figures_of_a_known_line():
    delays = {name: line(90e-12, 2e-12) for name in OUTPUTS}
    delays["odd_rise"] = line(91e-12, 2e-12)
    delays["odd_rise"][2] = 96.5e-12
    delays["even_fall"] = line(80e-12, 3e-12)
    figures = sweep_figures(delays)
    assert figures["step_max"] == pytest.approx(3.5e-12)
    assert figures["step_min"] == pytest.approx(0.5e-12)
    assert figures["range"] == pytest.approx(6e-12)
    assert figures["skew_max"] == pytest.approx(2.5e-12)


@pytest.mark.parametrize("bad", OUTPUTS)
def test_sweep_figures_catch_a_falling_step_on_any_output_edge(bad):
    delays = {name: line(90e-12, 2e-12) for name in OUTPUTS}
    delays[bad][3] = delays[bad][2] - 1e-12
    figures = sweep_figures(delays)
    assert figures["step_min"] == pytest.approx(-1e-12)
    assert figures["range"] == pytest.approx(3e-12)


@pytest.mark.parametrize("even, odd", [(92e-12, 95e-12), (95e-12, 92e-12)])
def test_sweep_figures_skew_of_the_rising_edges_in_both_orders(even, odd):
    delays = {name: line(90e-12, 2e-12) for name in OUTPUTS}
    delays["even_rise"][1] = even
    delays["odd_rise"][1] = odd
    # a fall that lags by 20 ps is no sampling skew
    delays["odd_fall"] = line(110e-12, 2e-12)
    assert sweep_figures(delays)["skew_max"] == pytest.approx(3e-12)


def test_sweep_figures_need_every_output_edge_and_matching_codes():
    delays = {name: line(90e-12, 2e-12) for name in OUTPUTS}
    with pytest.raises(ValueError, match="output edges"):
        sweep_figures({key: delays[key] for key in OUTPUTS[:3]})
    delays["odd_fall"] = {0: 1.0, 2: 2.0, 3: 3.0, 4: 4.0}
    with pytest.raises(ValueError, match="codes 0..N-1"):
        sweep_figures(delays)
    with pytest.raises(ValueError, match="codes 0..N-1"):
        sweep_figures({name: {0: 1.0} for name in OUTPUTS})


def test_excursion_of_an_edge_caught_by_a_step():
    schedule = [(15, 0.0, 1e-9), (16, 1e-9, 2e-9)]
    static = {15: 100e-12, 16: 102e-12}
    launch = np.array([0.5e-9, 0.95e-9, 1.5e-9])
    inside = np.array([100e-12, 101e-12, 102e-12])
    assert excursion(schedule, launch, inside, static) == pytest.approx(0.0)
    dip = np.array([100e-12, 90e-12, 102e-12])
    assert excursion(schedule, launch, dip, static) == pytest.approx(10e-12)
    peak = np.array([100e-12, 107e-12, 102e-12])
    assert excursion(schedule, launch, peak, static) == pytest.approx(5e-12)


def test_excursion_counts_an_edge_that_left_before_the_code_settled():
    schedule = [(15, 0.0, 1e-9), (16, 1e-9, 2e-9)]
    static = {15: 100e-12, 16: 102e-12}
    launch = np.array([0.5e-9, 1.1e-9, 1.5e-9])
    delays = np.array([100e-12, 110e-12, 102e-12])
    assert excursion(schedule, launch, delays, static) == pytest.approx(8e-12)


# ----------------------------------------------------------------------------
# make_schedule and code_sources
# ----------------------------------------------------------------------------

def test_schedule_windows_fit_a_rise_and_a_fall():
    codes = [0, 1, 2, 255, 254]
    schedule = make_schedule(codes, 100e-12, 700e-12, 0.0)
    starts = [w[1] for w in schedule]
    ends = [w[2] for w in schedule]
    assert starts[1:] == pytest.approx(ends[:-1])
    for code, start, end in schedule:
        flight = 100e-12 + 600e-12 * code / 255
        assert end - start >= SETTLE + PERIOD + 1.15 * flight
    # the code changes must not sit on one clock phase
    phases = {round((s % PERIOD) * 1e13) for s in starts[1:]}
    assert len(phases) == len(starts) - 1


def test_schedule_window_grows_with_the_flight():
    short = make_schedule([0], 100e-12, 700e-12, 0.0)[0]
    long = make_schedule([CODES - 1], 100e-12, 700e-12, 0.0)[0]
    grown = (long[2] - long[1]) - (short[2] - short[1])
    assert grown == pytest.approx(1.15 * 600e-12, abs=10e-12)


def bit_levels(text, bit):
    """(time, level) corners of one code bit's PWL source."""
    source = re.search(rf"^vc{bit} .*pwl\((.*)\)$", text, re.MULTILINE).group(1)
    fields = source.split()
    return [(float(t), v == "{vdd}") for t, v in zip(fields[::2], fields[1::2])]


def test_code_sources_step_every_bit_at_the_top_boundary():
    text = code_sources([(127, 0.0, 1e-9), (128, 1e-9, 2e-9)])
    for bit in range(8):
        levels = bit_levels(text, bit)
        assert levels[1][1] == (bit < 7)
        assert levels[-2] == (pytest.approx(1e-9), bit < 7)
        assert levels[-1][1] == (bit == 7)


def test_code_sources_leave_unchanged_bits_alone():
    text = code_sources([(4, 0.0, 1e-9), (5, 1e-9, 2e-9)])
    assert len(bit_levels(text, 0)) == 4
    for bit in range(1, 8):
        assert len(bit_levels(text, bit)) == 2
    assert bit_levels(text, 2)[1][1]


# ----------------------------------------------------------------------------
# mean_supply
# ----------------------------------------------------------------------------

def test_mean_supply_over_whole_periods_after_the_flight():
    time = np.arange(0, FIRST_RISE + 1.5e-9, 1e-13)
    current = np.where(time < FIRST_RISE + 0.4e-9, 5e-3, 1e-4)
    current = current + 1e-4 * np.sin(2 * np.pi * time / PERIOD)
    wave = {"time": time, "supply_long": current}
    assert mean_supply(wave, "long", 0.4e-9) == pytest.approx(1e-4, rel=1e-3)


def test_mean_supply_needs_a_whole_period():
    time = np.arange(0, FIRST_RISE + 0.5e-9, 1e-13)
    wave = {"time": time, "supply_long": np.ones_like(time)}
    with pytest.raises(ValueError, match="no whole period"):
        mean_supply(wave, "long", 0.4e-9)


# ----------------------------------------------------------------------------
# distinct_times
# ----------------------------------------------------------------------------

def test_distinct_times_drop_repeated_stamps():
    wave = {"time": np.array([0.0, 1.0, 1.0, 1.0, 2.0]),
            "in": np.array([0.0, 0.1, 0.2, 0.3, 0.4])}
    kept = distinct_times(wave)
    assert kept["time"] == pytest.approx([0.0, 1.0, 2.0])
    assert kept["in"] == pytest.approx([0.0, 0.1, 0.4])


def test_distinct_times_fail_on_time_running_backwards():
    wave = {"time": np.array([0.0, 2.0, 1.0]), "in": np.zeros(3)}
    with pytest.raises(ngspice.SimulationError, match="backwards"):
        distinct_times(wave)
