# ----------------------------------------------------------------------------
# test_deskew_line.py    deskew sign-off bench measurements and schedule
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches import deskew_line as bench
from benches.ngspice import ROOT

VDD = 0.7
HALF = VDD / 2
NETLIST = (ROOT / "spice" / "deskew.sp").read_text()


def square(edges, stop, start_high=False, step=0.5e-12, ramp=4e-12):
    """Wave that toggles at the given times, with linear edges."""
    time = np.arange(0, stop, step)
    level = np.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for t in edges:
        target = 0.0 if high else VDD
        blend = np.clip((time - t) / ramp + 0.5, 0, 1)
        level = level * (1 - blend) + target * blend
        high = not high
    return time, level


def line_wave(delay, stop=6e-9, drop=None):
    """Input clock from FIRST_RISE and outputs `delay` later, ck_odd
    inverted; `drop` removes one output pulse of ck_even."""
    inputs = [bench.edge_time(k) for k in range(int((stop - 1.2e-9) / bench.HALF))]
    time, wave_in = square(inputs, stop)
    outputs = [t + delay for t in inputs]
    even = outputs if drop is None else outputs[:drop] + outputs[drop + 2:]
    _, wave_even = square(even, stop)
    _, wave_odd = square(outputs, stop, start_high=True)
    return {"time": time, "in": wave_in, "ck_even": wave_even, "ck_odd": wave_odd}


def table_of(steps):
    """Four output edges whose delays rise by the given steps from 100 ps."""
    return {edge: 100e-12 + np.concatenate([[0.0], np.cumsum(steps[edge])])
            for edge in bench.OUTPUTS}


# ----------------------------------------------------------------------------
# Edge numbering
# ----------------------------------------------------------------------------

def test_edge_pairs_start_on_either_direction():
    assert bench.edge_time(0) == pytest.approx(bench.FIRST_RISE)
    assert bench.edge_time(3) == pytest.approx(bench.FIRST_RISE + 375e-12)
    # a pair from a rise takes the fall after it, one from a fall the rise
    assert bench.edge_numbers(4) == (3, 3)
    assert bench.edge_numbers(5) == (4, 3)


def test_node_crossing_follows_the_node_parity():
    edges = {"rise": np.array([1.0, 2.0, 3.0]), "fall": np.array([1.5, 2.5])}
    # odd nodes follow the input, even nodes are inverted
    assert bench.node_crossing(edges, 25, 2) == 2.0
    assert bench.node_crossing(edges, 24, 2) == 2.5
    assert bench.node_crossing(edges, 25, 3) == 2.5
    assert bench.node_crossing(edges, 24, 3) == 2.0
    with pytest.raises(bench.BenchError, match="no crossing"):
        bench.node_crossing(edges, 24, 4)


# ----------------------------------------------------------------------------
# Measure results
# ----------------------------------------------------------------------------

GOOD_LOG = """
  Measurements for Transient Analysis

k0_even_rise        =  1.500000e-10 targ=  1.650000e-09 trig=  1.500000e-09
k0_odd_fall         =  1.600000e-10 targ=  1.660000e-09 trig=  1.500000e-09
k0_even_rise        =  1.500000e-10 targ=  1.650000e-09 trig=  1.500000e-09
"""


def test_measures_give_delay_launch_and_arrival():
    found = bench.read_measures(GOOD_LOG, ["k0_even_rise", "k0_odd_fall"])
    assert found["k0_even_rise"] == pytest.approx((150e-12, 1.5e-9, 1.65e-9))
    assert found["k0_odd_fall"][0] == pytest.approx(160e-12)


def test_missing_measure_fails():
    with pytest.raises(bench.BenchError, match="k0_odd_rise failed or is missing"):
        bench.read_measures(GOOD_LOG, ["k0_even_rise", "k0_odd_rise"])


def test_failed_or_garbled_measure_fails():
    failed = GOOD_LOG + "k1_even_rise        failed!\n"
    with pytest.raises(bench.BenchError, match="k1_even_rise"):
        bench.read_measures(failed, ["k1_even_rise"])
    garbled = "k1_even_rise = 1.5e-1x targ= 1.6e-09 trig= 1.5e-09\n"
    with pytest.raises(bench.BenchError, match="k1_even_rise"):
        bench.read_measures(garbled, ["k1_even_rise"])
    negative = "k1_even_rise = -1.5e-10 targ= 1.4e-09 trig= 1.5e-09\n"
    with pytest.raises(bench.BenchError, match="k1_even_rise"):
        bench.read_measures(negative, ["k1_even_rise"])


def test_two_values_for_one_measure_fail():
    twice = GOOD_LOG + "k0_odd_fall = 1.7e-10 targ= 1.67e-09 trig= 1.5e-09\n"
    with pytest.raises(bench.BenchError, match="two values"):
        bench.read_measures(twice, ["k0_odd_fall"])


# ----------------------------------------------------------------------------
# Sweep figures
# ----------------------------------------------------------------------------

def test_figures_take_the_worst_of_the_four_edges():
    steps = {edge: np.full(7, 2e-12) for edge in bench.OUTPUTS}
    steps["odd_fall"] = np.array([2, 2, 4.5, 2, 2, 2, 2]) * 1e-12
    steps["even_fall"] = np.array([2, 2, 2, 2, -0.5, 2, 2]) * 1e-12
    steps["even_rise"] = np.array([1, 1, 1, 1, 1, 1, 1]) * 1e-12
    figures = bench.sweep_figures(table_of(steps))
    assert figures["step_max"] == (pytest.approx(4.5e-12), "odd_fall", 3)
    assert figures["step_min"] == (pytest.approx(-0.5e-12), "even_fall", 5)
    assert figures["range"] == (pytest.approx(7e-12), "even_rise")


def test_figures_do_not_depend_on_edge_order():
    steps = {edge: np.full(5, 2e-12) for edge in bench.OUTPUTS}
    steps["even_rise"] = np.array([2, 3.9, 2, 2, 2]) * 1e-12
    steps["odd_rise"] = np.array([2, 2, 2, 4.1, 2]) * 1e-12
    first = bench.sweep_figures(table_of(steps))
    swapped = dict(steps, even_rise=steps["odd_rise"], odd_rise=steps["even_rise"])
    second = bench.sweep_figures(table_of(swapped))
    assert first["step_max"] == (pytest.approx(4.1e-12), "odd_rise", 4)
    assert second["step_max"] == (pytest.approx(4.1e-12), "even_rise", 4)
    assert first["range"][0] == pytest.approx(second["range"][0]) == pytest.approx(10e-12)


def test_a_delay_that_falls_with_code_gives_a_negative_range():
    steps = {edge: np.full(3, 2e-12) for edge in bench.OUTPUTS}
    steps["odd_rise"] = np.full(3, -2e-12)
    figures = bench.sweep_figures(table_of(steps))
    assert figures["range"] == (pytest.approx(-6e-12), "odd_rise")
    assert figures["step_min"][0] == pytest.approx(-2e-12)


def test_incomplete_tables_fail():
    table = table_of({edge: np.full(3, 2e-12) for edge in bench.OUTPUTS})
    with pytest.raises(bench.BenchError, match="output edges"):
        bench.sweep_figures({k: v for k, v in table.items() if k != "odd_fall"})
    with pytest.raises(bench.BenchError, match="different code counts"):
        bench.sweep_figures(dict(table, even_fall=table["even_fall"][:-1]))
    with pytest.raises(bench.BenchError, match="finite"):
        bench.sweep_figures(dict(table, odd_rise=np.array([1e-10, np.nan, 2e-10, 3e-10])))


# ----------------------------------------------------------------------------
# Edge counts and pulses
# ----------------------------------------------------------------------------

def test_a_clean_line_loses_and_adds_no_edge():
    wave = line_wave(300e-12)
    missing, added = bench.edge_counts(wave, HALF, 5.9e-9, np.inf)
    assert (missing, added) == (0, 0)
    runts, phase = bench.pulse_checks(wave, VDD, 0.0, np.inf)
    assert runts == 0
    assert phase == pytest.approx(125e-12, abs=0.5e-12)


def test_a_dropped_pulse_is_counted_once_each_edge():
    wave = line_wave(300e-12, drop=6)
    missing, added = bench.edge_counts(wave, HALF, 5.9e-9, np.inf)
    assert (missing, added) == (2, 0)


def test_a_runt_is_counted():
    wave = line_wave(300e-12)
    # a pulse on ck_even that reaches only 60 % of the supply
    time = wave["time"]
    bump = (time > 3.0e-9) & (time < 3.04e-9)
    low = wave["ck_even"] < 0.1
    wave["ck_even"] = np.where(bump & low, 0.6 * VDD, wave["ck_even"])
    runts, _ = bench.pulse_checks(wave, VDD, 0.0, np.inf)
    assert runts == 2


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def test_plates_of_the_low_and_high_bits():
    plates = bench.plate_nodes(NETLIST)
    assert plates[0] == [25]
    assert plates[1] == [10]
    assert plates[2] == [10, 25]
    assert plates[7] == list(range(1, 33))
    assert bench.step_span(0, 1, plates) == (24, 26)
    assert bench.step_span(64, 192, plates) == (0, 33)


def test_a_netlist_without_every_bit_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cp5"))
    with pytest.raises(bench.BenchError, match="plates for bits"):
        bench.plate_nodes(text)


def test_gray_order_holds_every_code_and_switches_one_bit():
    codes = bench.gray_codes()
    assert sorted(codes) == list(range(bench.CODES))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_schedule_keeps_edges_clear_of_the_steps():
    plates = bench.plate_nodes(NETLIST)
    codes = bench.gray_codes()[:40]
    lag = 20e-12

    def flight(code):
        return 200e-12 + 2e-12 * code

    windows = bench.sweep_schedule(codes, plates, flight, lag)
    assert [w[0] for w in windows] == codes
    for k, (code, change, index, before, after) in enumerate(windows):
        launches = [bench.edge_time(index) + lag, bench.edge_time(index + 1) + lag]
        if before is not None:
            reached = launches[0] + bench.node_delay(flight, code, before)
            assert reached >= change + bench.SETTLE
        if after is not None:
            passed = launches[1] + bench.node_delay(flight, code, after)
            assert passed <= windows[k + 1][1]
        if k:
            assert index >= windows[k - 1][2] + 2
            assert change > windows[k - 1][1]


def test_node_delay_splits_code_0_and_the_loads():
    def flight(code):
        return 185e-12 + 1e-12 * code

    # code 0 spreads over 37 stages, the loads over n1 to n32
    assert bench.node_delay(flight, 0, 36) == pytest.approx(185e-12)
    assert bench.node_delay(flight, 0, 0) == pytest.approx(5e-12)
    assert bench.node_delay(flight, 255, 0) == pytest.approx(5e-12)
    assert bench.node_delay(flight, 255, 16) == pytest.approx(85e-12 + 127.5e-12)
    assert bench.node_delay(flight, 128, 33) == pytest.approx(170e-12 + 128e-12)


def test_clearance_reads_the_saved_nodes():
    # a line of uniform stages, 10 ps each from n0
    wave = line_wave(370e-12, stop=4e-9)
    windows = [(0, 0.0, 4, None, 26), (1, 1.9e-9, 8, 24, None)]
    for node in (24, 26):
        shift = (node + 1) * 10e-12
        inputs = [bench.edge_time(k) + shift for k in range(int(2.8e-9 / bench.HALF))]
        wave[f"n{node}"] = square(inputs, 4e-9, start_high=node % 2 == 0)[1]
    settled, cleared = bench.step_clearance(wave, windows, HALF)
    # edge 8 reaches n24 at 2.0 + 0.25 ns, edge 5 clears n26 at 1.625 + 0.27 ns
    assert settled == pytest.approx(2.25e-9 - 1.9e-9 - bench.SETTLE, abs=0.5e-12)
    assert cleared == pytest.approx(5e-12, abs=0.5e-12)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_fills_every_mark():
    text = bench.deck_text("* header", "* cells", [(0, 0.0), (1, 2e-9)],
                           [".meas tran x when v(in)=0.3 rise=1"], 3e-9, "sweep.txt",
                           ["v(in)", "v(xdsk.n25)"])
    assert not re.search(r"@[A-Z_]+@", text)
    assert ".save v(in) v(xdsk.n25)" in text
    assert "Vc0  cs0  0  pwl(0.000000e+00 {0} 2.000000e-09 {0} 2.020000e-09 {vdd})" in text
    assert "Vc1  cs1  0  pwl(0.000000e+00 {0})" in text


def test_code_sources_follow_each_bit():
    text = bench.code_sources([(3, 0.0), (1, 1e-9), (5, 2e-9)])
    # bit 1 falls at 1 ns, bit 2 rises at 2 ns, bit 0 stays high
    assert "Vc0  cs0  0  pwl(0.000000e+00 {vdd})" in text
    assert "Vc1  cs1  0  pwl(0.000000e+00 {vdd} 1.000000e-09 {vdd} 1.020000e-09 {0})" in text
    assert "Vc2  cs2  0  pwl(0.000000e+00 {0} 2.000000e-09 {0} 2.020000e-09 {vdd})" in text


def test_measures_pair_each_output_with_its_launching_edge():
    lines = bench.measure_lines("k7", 12, 11, 0.35)
    text = {line.split()[2]: line for line in lines}
    assert sorted(text) == sorted(f"k7_{edge}" for edge in bench.OUTPUTS)
    assert "trig v(in) val=0.35 rise=12" in text["k7_even_rise"]
    assert "targ v(ck_even) val=0.35 rise=12" in text["k7_even_rise"]
    # ck_odd is inverted: its rise follows the input fall
    assert "trig v(in) val=0.35 fall=11" in text["k7_odd_rise"]
    assert "targ v(ck_odd) val=0.35 rise=11" in text["k7_odd_rise"]
    assert "targ v(ck_odd) val=0.35 fall=12" in text["k7_odd_fall"]
    assert "targ v(ck_even) val=0.35 fall=11" in text["k7_even_fall"]


def test_an_added_pulse_is_counted():
    wave = line_wave(300e-12)
    time = wave["time"]
    extra = (time > 5.93e-9) & (time < 5.97e-9)
    wave["ck_odd"] = np.where(extra, 0.0, wave["ck_odd"])
    missing, added = bench.edge_counts(wave, HALF, 5.9e-9, np.inf)
    assert (missing, added) == (0, 2)
