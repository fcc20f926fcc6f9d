# ----------------------------------------------------------------------------
# test_lane_analysis.py    lane bench decisions, streams and energy
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import lane
from benches.ngspice import SimulationError

UI = lane.UI
VDD = 0.7
STEP = 1e-12


def square(time, period, first_rise, high=VDD):
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < period / 2), high, 0.0)


def held(time, edges, values, delay):
    """Level that takes values[k] at edges[k] + delay and holds it."""
    out = np.zeros_like(time)
    for edge, value in zip(edges, values):
        out[time >= edge + delay] = value * VDD
    return out


def slicer_wave(bits, first_rise=1e-9, clk_to_q=30e-12):
    time = np.arange(0, first_rise + (len(bits) + 6) * UI, STEP)
    even_edges = first_rise + 2 * UI * np.arange(len(bits) // 2)
    odd_edges = even_edges + UI
    wave = {"time": time,
            "v_ck_even": square(time, 2 * UI, first_rise),
            "v_ck_odd": square(time, 2 * UI, first_rise + UI),
            "v_q_even": held(time, even_edges, bits[0::2], clk_to_q),
            "v_q_odd": held(time, odd_edges, bits[1::2], clk_to_q)}
    return wave


BITS = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0])


def test_decisions_in_time_order():
    wave = slicer_wave(BITS)
    instants, decisions = lane.slicer_decisions(wave, VDD, start=0.5e-9)
    assert np.allclose(np.diff(instants), UI, atol=2e-12)
    assert instants[0] == pytest.approx(1e-9, abs=2e-12)
    assert decisions.size >= len(BITS)
    assert np.array_equal(decisions[:len(BITS)], BITS)


def test_decisions_follow_the_even_slicer_first():
    wave = slicer_wave(BITS)
    wave["v_q_even"], wave["v_q_odd"] = wave["v_q_odd"], wave["v_q_even"]
    _, decisions = lane.slicer_decisions(wave, VDD, start=0.5e-9)
    assert not np.array_equal(decisions[:len(BITS)], BITS)


def demux_wave(words, first_edge=1e-9, lead=250e-12):
    time = np.arange(0, first_edge + (len(words) + 1) * 4 * UI, STEP)
    edges = first_edge + 4 * UI * np.arange(len(words))
    wave = {"time": time, "v_rx_clk2": square(time, 4 * UI, first_edge)}
    for k in range(4):
        wave[f"v_q{k}"] = held(time, edges, [w[k] for w in words], -lead)
    return wave


def test_demux_stream_order():
    words = [(1, 0, 0, 0), (0, 1, 1, 0), (1, 1, 0, 1)]
    wave = demux_wave(words)
    stream = lane.demux_stream(wave, VDD, start=0.5e-9)
    assert stream.tolist()[:12] == [1, 0, 0, 0, 0, 1, 1, 0, 1, 1, 0, 1]


def test_demux_stream_needs_a_clock():
    wave = demux_wave([(1, 0, 0, 0)])
    wave["v_rx_clk2"] = np.zeros_like(wave["time"])
    with pytest.raises(SimulationError, match="never rose"):
        lane.demux_stream(wave, VDD, start=0.5e-9)


def test_counting_starts_after_the_skipped_edges():
    # a glitch edge during the supply ramp comes before reset release
    wave = demux_wave([(0, 0, 0, 0)] * 6, first_edge=2.1e-9)
    wave["v_rx_clk2"] = np.maximum(wave["v_rx_clk2"],
                                   square(wave["time"], 1e-9, 40e-12) *
                                   (wave["time"] < 0.3e-9))
    timing = dict(lane.LANE_TIMING, reset_release=1e-9, skipped_edges=2)
    start = lane.counting_start(wave, VDD, timing)
    assert start + UI == pytest.approx(2.1e-9 + 2 * 4 * UI, abs=2e-12)
    timing["skipped_edges"] = 0
    assert lane.counting_start(wave, VDD, timing) + UI == \
        pytest.approx(2.1e-9, abs=2e-12)


def test_counting_needs_enough_edges():
    wave = demux_wave([(0, 0, 0, 0)] * 4, first_edge=2.1e-9)
    wave["v_rx_clk2"][wave["time"] > 2.1e-9 + 6 * UI] = 0.0
    timing = dict(lane.LANE_TIMING, reset_release=1e-9, skipped_edges=2)
    with pytest.raises(SimulationError, match="rose 2 times"):
        lane.counting_start(wave, VDD, timing)


def test_energy_shares():
    time = np.linspace(0, 10e-9, 101)
    wave = {"time": time}
    for net in lane.SUPPLIES:
        wave[f"i_v{net}"] = np.zeros_like(time)
    wave["i_vvdd_tx"][:] = -1e-3
    wave["i_vvdd_stx"][:] = -8e-3
    wave["i_vvdd_nb"][:] = -5e-3
    energy, parts = lane.energy_pj_per_bit(wave, VDD, 0, 10e-9)
    # 0.7 mW of the bit's own and 5.6 mW / 8 of the strobe, at 8 Gb/s
    assert energy == pytest.approx((0.7e-3 + 0.7e-3) / 8e9 * 1e12, rel=1e-6)
    assert parts["vdd_nb"] == pytest.approx(3.5e-3)


def test_bits_pwl_changes_inside_each_period():
    text = lane.bits_pwl([0, 1, 1, 0], 500e-12, 100e-12, VDD)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times[1] == pytest.approx(600e-12)
    assert levels[:3] == [0.0, 0.0, pytest.approx(VDD)]
    assert levels[-1] == 0.0


def pwl_levels(text, times):
    values = [float(x) for x in text.replace(",", " ").split()]
    return np.interp(times, values[0::2], values[1::2])


def test_clock_pwl_is_high_for_half_a_word():
    delay = 300e-12
    text = lane.clock_pwl(delay, 2e-9, VDD)
    word = 4 * UI
    probes = delay + np.array([-5e-12, 10e-12, 100e-12, 240e-12, 260e-12,
                               400e-12, word + 10e-12, word + 100e-12])
    levels = pwl_levels(text, probes)
    assert levels == pytest.approx([0, VDD / 2, VDD, VDD, VDD / 2, 0,
                                    VDD / 2, VDD], abs=1e-6)


def test_generator_is_a_b_source_of_time():
    line = lane.generator("ck0_src", "ck0_src", "0 0 3.0e-10 0.7")
    assert line == "Bck0_src ck0_src 0 v=pwl(time, 0, 0, 3.0e-10, 0.7)"
