# ----------------------------------------------------------------------------
# test_demux_checks.py    bit grouping, setup margin and PRBS of the demux bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.blocks.demux_bench import expected_groups, prbs7, reset_figures, setup_hold

PS = 1e-12
UI = 125 * PS


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:127] != prbs7(127, seed=0x01)


def test_prbs7_rejects_bad_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


# sampling instants every UI from 0; rx_clk2 edge 50 ps after the ck falling
# edge at 7 UI, so q3 is the bit sampled at 3 UI
def test_expected_groups_known_answer():
    instants = np.arange(12) * UI
    bits = list(range(12))
    rows, misplaced = expected_groups([7 * UI + 50 * PS], instants, bits, 4 * UI)
    assert rows == [[0, 1, 2, 3]]
    assert misplaced == 0


def test_expected_groups_early_edge_and_wrong_phase():
    instants = np.arange(12) * UI
    bits = list(range(12))
    rows, misplaced = expected_groups([5 * UI + 50 * PS, 8 * UI + 50 * PS],
                                      instants, bits, 4 * UI)
    assert rows[0] is None
    assert rows[1] == [1, 2, 3, 4]
    assert misplaced == 1


def test_expected_groups_rejects_mismatched_input():
    with pytest.raises(ValueError):
        expected_groups([0.0], np.arange(4) * UI, [0, 1, 0], 4 * UI)
    with pytest.raises(ValueError):
        expected_groups([0.0], [0.0, 2 * UI, UI], [0, 1, 0], 4 * UI)


def test_setup_hold_known_answer():
    edges = [1000 * PS, 1500 * PS]
    transitions = [np.array([700 * PS, 1200 * PS]), np.array([800 * PS, 1600 * PS])]
    setup, hold = setup_hold(edges, transitions, 500 * PS)
    assert setup == pytest.approx(200 * PS)
    assert hold == pytest.approx(100 * PS)


def test_setup_hold_worst_in_either_order():
    edges = [1000 * PS]
    late = np.array([900 * PS])
    early = np.array([600 * PS])
    assert setup_hold(edges, [late, early], 500 * PS)[0] == pytest.approx(100 * PS)
    assert setup_hold(edges, [early, late], 500 * PS)[0] == pytest.approx(100 * PS)


def test_setup_hold_without_edges_fails():
    with pytest.raises(ValueError, match="no edges"):
        setup_hold([], [np.array([1.0])], 500 * PS)


# reset falls at 0.3 ns, ck toggles every 125 ps from 0.6 ns, rx_clk2 rises
# 55 ps after a chosen ck falling edge
def reset_waves(launch, glitch=False):
    time = np.arange(0, 2000) * 1 * PS
    reset = np.where(time < 300 * PS, 0.7, 0.0)
    phase = np.floor((time - 600 * PS) / UI)
    ck = np.where((time >= 600 * PS) & (phase % 2 == 0), 0.7, 0.0)
    first_fall = 600 * PS + UI
    rise = first_fall + (launch - 1) * 2 * UI + 55 * PS
    rx = np.where((time < rise - 4 * UI) | (time >= rise), 0.7, 0.0)
    rx = np.where(time < first_fall, 0.7, rx)
    if glitch:
        rx = np.where((time > 400 * PS) & (time < 450 * PS), 0.0, rx)
    return {"time": time, "reset": reset, "ck": ck, "rx": rx}


def test_reset_figures_launch_edge():
    assert reset_figures(reset_waves(2), "ck", "rx", 0.35) == (0, 2)
    assert reset_figures(reset_waves(3), "ck", "rx", 0.35) == (0, 3)


def test_reset_figures_counts_edges_while_static():
    held, _ = reset_figures(reset_waves(2, glitch=True), "ck", "rx", 0.35)
    assert held == 2


def test_reset_figures_without_reset_edge_fails():
    wave = reset_waves(2)
    wave["reset"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError, match="falling edges of reset"):
        reset_figures(wave, "ck", "rx", 0.35)
