# ----------------------------------------------------------------------------
# test_serialiser_measures.py    serialiser bench measurements on known signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import ngspice
from benches.blocks import serialiser_bench as bench

UI = bench.UI


def nrz(bits, delay=30e-12, rise_shift=0.0, step=0.25e-12):
    """Pad-like NRZ wave with linear 10 ps edges; rising edges late by
    rise_shift."""
    time = np.arange(0, (len(bits) + 2) * UI, step)
    wave = np.full(time.size, 0.182 + 0.336 * bits[0])
    for i in range(1, len(bits)):
        if bits[i] == bits[i - 1]:
            continue
        centre = delay + i * UI + (rise_shift if bits[i] else 0.0)
        ramp = np.clip((time - centre) / 10e-12 + 0.5, 0, 1)
        ramp = ramp if bits[i] else 1 - ramp
        wave = np.where(time >= centre - 5e-12, 0.182 + 0.336 * ramp, wave)
    return time, wave


# crossings and spread

def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 100001)
    wave = np.sin(2 * np.pi * 2e9 * time + 0.1)
    times, directions = bench.crossings(time, wave, 0.0)
    expected = (np.arange(1, 5) * 0.5 - 0.1 / (2 * np.pi)) / 2e9
    assert times == pytest.approx(expected, abs=1e-15)
    assert list(directions) == [-1, 1, -1, 1]


def test_crossings_need_a_crossing():
    with pytest.raises(bench.MeasureError, match="never crosses"):
        bench.crossings(np.arange(5.0), np.zeros(5), 0.5)


def test_spread_and_skew_of_late_rising_edges():
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0]
    time, wave = nrz(bits, rise_shift=2e-12)
    times, directions = bench.crossings(time, wave, 0.35)
    spread, skew = bench.crossing_spread(times, directions)
    assert spread == pytest.approx(2e-12, abs=0.05e-12)
    assert skew == pytest.approx(2e-12, abs=0.05e-12)
    time, wave = nrz(bits, rise_shift=-2e-12)
    times, directions = bench.crossings(time, wave, 0.35)
    assert bench.crossing_spread(times, directions)[1] == pytest.approx(
        -2e-12, abs=0.05e-12)


def test_spread_across_the_ui_wrap():
    times = np.array([1.0, 2.0, 3.0]) * UI + np.array([-1e-12, 1e-12, 0.0]) + UI / 2
    assert bench.crossing_spread(times, [1, -1, 1])[0] == pytest.approx(2e-12)
    times = np.array([1.0, 2.0, 3.0]) * UI + np.array([-1e-12, 1e-12, 0.0])
    assert bench.crossing_spread(times, [1, -1, 1])[0] == pytest.approx(2e-12)


def test_spread_needs_both_directions():
    with pytest.raises(bench.MeasureError, match="rising and falling"):
        bench.crossing_spread(np.arange(4) * UI, [1, 1, 1, 1])


# crowbar

def test_crowbar_margin_and_overlap():
    time = np.arange(0, 100e-12, 0.1e-12)
    pull_up_n = np.where(time < 50e-12, 0.0, 0.7)
    pull_down = np.where(time < 45e-12, 0.0, 0.7)
    assert bench.crowbar_margin(pull_up_n, pull_down, 0.7) == pytest.approx(-0.35)
    assert bench.overlap_time(time, pull_up_n, pull_down, 0.7) == pytest.approx(
        5e-12, abs=0.2e-12)
    pull_down = np.where(time < 55e-12, 0.0, 0.7)
    assert bench.crowbar_margin(pull_up_n, pull_down, 0.7) == pytest.approx(0.35)
    assert bench.overlap_time(time, pull_up_n, pull_down, 0.7) == 0.0


def test_crowbar_margin_is_not_symmetric_in_its_arguments():
    pull_up_n = np.array([0.7, 0.7, 0.0, 0.0])
    pull_down = np.array([0.7, 0.0, 0.0, 0.0])
    assert bench.crowbar_margin(pull_up_n, pull_down, 0.7) == pytest.approx(0.35)
    assert bench.crowbar_margin(pull_down, pull_up_n, 0.7) == pytest.approx(-0.35)


def test_crowbar_rejects_unequal_waves():
    with pytest.raises(bench.MeasureError, match="matching"):
        bench.crowbar_margin(np.zeros(3), np.zeros(4), 0.7)


# bits

def test_sampled_bits_follow_the_wave():
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0]
    time, wave = nrz(bits)
    times, _ = bench.crossings(time, wave, 0.35)
    centres = bench.bit_centres(times, 0.0, time[-1] - UI)
    received = bench.sample_bits(time, wave, centres, 0.35)
    assert centres[0] == pytest.approx(30e-12 + UI / 2, abs=0.1e-12)
    assert list(received[:len(bits)]) == bits


def test_sampling_outside_the_wave_fails():
    with pytest.raises(bench.MeasureError, match="outside"):
        bench.sample_bits(np.arange(3.0), np.zeros(3), [5.0], 0.35)


def test_align_finds_latency_and_counts_errors():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, 60)
    received = sent[7:47].copy()
    received[[4, 20]] ^= 1
    lag, wrong = bench.align_bits(received, sent, first_index=10)
    assert lag == 3
    assert np.count_nonzero(wrong) == 2
    assert list(np.nonzero(wrong)[0]) == [4, 20]


def test_align_needs_bits():
    with pytest.raises(bench.MeasureError, match="nothing"):
        bench.align_bits([], [1, 0], first_index=0)


def test_dip_inside_a_run():
    bits = [0, 1, 1, 1, 0, 0, 1, 0]
    time, wave = nrz(bits)
    dipped = wave - 0.05 * np.exp(-((time - (30e-12 + 3 * UI)) / 3e-12) ** 2)
    times, _ = bench.crossings(time, dipped, 0.35)
    centres = bench.bit_centres(times, 0.0, time[-1] - UI)[:len(bits)]
    assert bench.run_dip(time, wave, centres, bits) < 1e-3
    assert bench.run_dip(time, dipped, centres, bits) == pytest.approx(
        0.05, rel=0.02)


def test_dip_ignores_settling_and_sees_a_rise_inside_zeros():
    bits = [1, 0, 0, 0, 1, 1, 0, 1]
    time, wave = nrz(bits)
    settling = wave + 0.01 * (time > 30e-12 + 4 * UI) * np.clip(
        (time - (30e-12 + 4 * UI)) / (2 * UI), 0, 1)
    times, _ = bench.crossings(time, wave, 0.35)
    centres = bench.bit_centres(times, 0.0, time[-1] - UI)[:len(bits)]
    assert bench.run_dip(time, settling, centres, bits) < 1e-3
    bump = wave + 0.03 * np.exp(-((time - (30e-12 + 2 * UI)) / 3e-12) ** 2)
    assert bench.run_dip(time, bump, centres, bits) == pytest.approx(
        0.03, rel=0.02)


def test_dip_needs_equal_neighbours():
    with pytest.raises(bench.MeasureError, match="equal neighbour"):
        bench.run_dip(np.arange(10.0), np.zeros(10), [2.0, 5.0], [0, 1])


# capture window

def test_window_between_failures_at_both_ends():
    offsets = np.arange(0, 500e-12, 25e-12)
    errors = np.zeros(offsets.size, dtype=int)
    errors[[0, 19]] = [4, 2]
    first, last, span = bench.error_free_window(offsets, errors)
    assert (first, last) == pytest.approx((25e-12, 450e-12))
    assert span == pytest.approx(425e-12)


def test_window_wraps_around_the_period():
    offsets = np.arange(0, 500e-12, 25e-12)
    errors = np.zeros(offsets.size, dtype=int)
    errors[[9, 10]] = 1
    first, last, span = bench.error_free_window(offsets, errors)
    assert (first, last) == pytest.approx((275e-12, 200e-12))
    assert span == pytest.approx(425e-12)


def test_window_without_errors_and_with_only_errors():
    offsets = np.arange(0, 500e-12, 25e-12)
    span = bench.error_free_window(offsets, np.zeros(offsets.size))[2]
    assert span == pytest.approx(475e-12)
    assert bench.error_free_window(offsets, np.ones(offsets.size)) == (
        None, None, 0.0)


def test_window_rejects_unsorted_offsets():
    with pytest.raises(bench.MeasureError, match="rise"):
        bench.error_free_window([0.0, 50e-12, 25e-12], [0, 0, 0])


# stimulus

def test_data_source_changes_only_where_bits_change():
    text = bench.data_source([0, 1, 1, 0], np.full(4, 250e-12))
    times = [float(part[:-1]) for part in text[4:-1].split()[::2]]
    edge = bench.FIRST_EDGE * 1e12
    assert times == pytest.approx([0, edge + 240, edge + 260, edge + 1240,
                                   edge + 1260])


# bench

def test_bench_fails_without_its_netlist(monkeypatch, tmp_path, capsys):
    def missing(*args, **kwargs):
        raise ngspice.SimulationError("cell netlist missing: serialiser.sp")
    monkeypatch.setattr(ngspice, "environment_inputs", missing)
    assert bench.main(["--workdir", str(tmp_path)]) == 1
    assert "cell netlist missing" in capsys.readouterr().err


def test_time_average_weights_by_time_not_samples():
    time = np.concatenate([np.linspace(0, 10e-12, 1001), [90e-12, 100e-12]])
    values = np.full(time.size, 1e-3)
    values[:1001] = 5e-3
    average = bench.time_average(time, values)
    expected = (5e-3 * 10e-12 + 3e-3 * 80e-12 + 1e-3 * 10e-12) / 100e-12
    assert average == pytest.approx(expected)
    assert average < 0.7 * np.mean(values)


def test_time_average_needs_a_span():
    with pytest.raises(bench.MeasureError, match="time span"):
        bench.time_average([1.0], [2.0])
