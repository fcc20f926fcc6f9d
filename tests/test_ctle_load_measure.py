# ----------------------------------------------------------------------------
# test_ctle_load_measure.py    kickback, clock edges and inputs of the load bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.blocks.ctle_load_bench import (UI, crossing_phase, kickback, lock_truth,
                                            pad_wave, replay_input, worst_kickback)
from benches.measure import crossings
from model import prbs

PS = 1e-12
STEP = 0.25 * PS
VDD = 0.7


def square(time, first_rise):
    """4 GHz clock that rises at first_rise and every 250 ps after."""
    phase = np.mod(time - first_rise, 2 * UI)
    return np.where((time >= first_rise) & (phase < UI), VDD, 0.0)


def bumps(time, centres, heights, width=3 * PS):
    out = np.zeros_like(time)
    for centre, height in zip(centres, heights):
        out += height * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return out


# ----------------------------------------------------------------------------
# kickback
# ----------------------------------------------------------------------------

def test_kickback_known_answer_and_sign():
    time = np.arange(0, 2000 * PS, STEP)
    reference = 0.1 * np.sin(2 * np.pi * time / (800 * PS))
    instants = np.array([500, 1000, 1500]) * PS
    loaded = reference + bumps(time, instants + 5 * PS, [0.012, -0.030, 0.004])
    assert kickback(time, loaded, reference, instants, UI / 4) == pytest.approx(
        [0.012, -0.030, 0.004], abs=1e-5)


def test_kickback_ignores_a_change_outside_its_window():
    time = np.arange(0, 2000 * PS, STEP)
    reference = np.zeros_like(time)
    instants = np.array([1000 * PS])
    late = reference + bumps(time, instants + 60 * PS, [0.05])
    near = reference + bumps(time, instants + 20 * PS, [0.05])
    assert abs(kickback(time, late, reference, instants, UI / 4)[0]) < 1e-4
    assert kickback(time, near, reference, instants, UI / 4)[0] == pytest.approx(0.05, abs=1e-5)


@pytest.mark.parametrize("change", [
    {"loaded": [0.0, 1.0]},
    {"loaded": [0.0, float("nan"), 0.0]},
    {"time": [0.0, 2.0, 1.0]},
    {"instants": []},
    {"instants": [2.5]},
    {"window": 0.0},
])
def test_kickback_rejects_garbled_input(change):
    args = {"time": [0.0, 1.0, 2.0], "loaded": [0.0, 0.1, 0.0],
            "reference": [0.0, 0.0, 0.0], "instants": [1.0], "window": 0.5}
    args.update(change)
    with pytest.raises(ValueError):
        kickback(args["time"], args["loaded"], args["reference"], args["instants"],
                 args["window"])


# ----------------------------------------------------------------------------
# Kickback by edge and the worst edge
# ----------------------------------------------------------------------------

def test_kickback_is_assigned_to_the_edge_that_caused_it():
    time = np.arange(0, 1400 * PS, STEP)
    even = square(time, 100 * PS)
    odd = square(time, 225 * PS)
    even_edges = crossings(time, even, VDD / 2, True, equal_above=True)[1:4]
    odd_edges = crossings(time, odd, VDD / 2, True, equal_above=True)[1:4]
    reference = np.zeros_like(time)
    loaded = (bumps(time, even_edges + 4 * PS, [0.008] * 3)
              + bumps(time, odd_edges + 4 * PS, [-0.003] * 3))
    peaks = {"even": kickback(time, loaded, reference, even_edges, UI / 4),
             "odd": kickback(time, loaded, reference, odd_edges, UI / 4)}
    assert peaks["even"] == pytest.approx([0.008] * 3, abs=1e-4)
    assert peaks["odd"] == pytest.approx([-0.003] * 3, abs=1e-4)


def test_worst_kickback_in_both_orders():
    assert worst_kickback({"even": [0.003, -0.002], "odd": [-0.008]}) == pytest.approx(
        ("odd", 0.008))
    assert worst_kickback({"even": [-0.008], "odd": [0.003, -0.002]}) == pytest.approx(
        ("even", 0.008))


@pytest.mark.parametrize("peaks", [{}, {"even": []}, {"even": [0.01], "odd": [np.nan]}])
def test_worst_kickback_rejects_garbled_input(peaks):
    with pytest.raises(ValueError):
        worst_kickback(peaks)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_pad_wave_levels_and_sign():
    bits = [1] * 12 + [0] * 12
    time, volts = pad_wave(bits, 0.35, 0.1, 100 * PS, 20 * PS)
    assert np.interp(100 * PS + 11.5 * UI, time, volts) == pytest.approx(0.45, abs=1e-4)
    assert np.interp(100 * PS + 23.5 * UI, time, volts) == pytest.approx(0.25, abs=1e-4)
    assert np.interp(100 * PS + 12 * UI + 10 * PS, time, volts) > 0.35


def test_crossing_phase_known_answer():
    time = np.arange(0, 4000 * PS, STEP)
    bits = prbs.prbs7(30)
    _, volts = pad_wave(bits, 0.35, 0.1, 30 * PS, 1 * PS, step=STEP)
    volts = np.interp(time, np.arange(volts.size) * STEP, volts)
    # edges of 20 ps from each boundary, so the mid level falls 10 ps in
    assert crossing_phase(time, volts, 0.35) == pytest.approx(40 * PS, abs=1.5 * PS)


def test_crossing_phase_rejects_a_flat_wave():
    time = np.arange(0, 1000 * PS, PS)
    with pytest.raises(ValueError):
        crossing_phase(time, np.full_like(time, 0.35), 0.35)


def test_lock_truth_finds_the_pattern_at_its_lag():
    period = prbs.prbs7(prbs.PERIOD)
    lag = 37
    sent = period[(np.arange(90) + lag) % prbs.PERIOD]
    time = np.arange(0, 92 * UI, PS)
    index = np.clip((time // UI).astype(int), 0, sent.size - 1)
    diff = np.where(sent[index] > 0, 0.08, -0.08)
    instants = (np.arange(2, 88) + 0.5) * UI
    truth = lock_truth(time, diff, instants)
    assert np.array_equal(truth, sent[2:88])


def lane_table(path, stop, step=2 * PS, names=("time", "v(rx_pad1)", "v(vref)")):
    time = np.arange(0, stop, step)
    columns = {"time": time, "v(rx_pad1)": 0.35 + 0.05 * np.sin(time / 50e-12),
               "v(vref)": np.full_like(time, 0.351)}
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns.get(n, time) for n in names)):
            handle.write(" ".join(f"{v:.6e}" for v in row) + "\n")


def test_replay_input_moves_the_window_and_averages_vref(tmp_path):
    path = tmp_path / "lane.txt"
    lane_table(path, 6e-9)
    source = replay_input(path, skip=1e-9, count=20)
    assert source["vref"] == pytest.approx(0.351)
    assert source["bits"] == 20
    assert source["pad_cap"] is None
    assert source["time"][0] == 0.0
    assert source["time"][-1] == pytest.approx(400 * PS + 20 * UI, abs=2 * PS)


def test_replay_input_rejects_missing_short_or_garbled_files(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        replay_input(tmp_path / "absent.txt", skip=1e-9, count=20)
    short = tmp_path / "short.txt"
    lane_table(short, 2e-9)
    with pytest.raises(ValueError, match="shorter"):
        replay_input(short, skip=1e-9, count=20)
    garbled = tmp_path / "garbled.txt"
    lane_table(garbled, 6e-9)
    lines = garbled.read_text().splitlines()
    lines[200] = lines[200].rsplit(" ", 1)[0] + " nan"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="complete"):
        replay_input(garbled, skip=1e-9, count=20)
    unnamed = tmp_path / "unnamed.txt"
    lane_table(unnamed, 6e-9, names=("time", "v(eye_p)", "v(vref)"))
    with pytest.raises(ValueError, match="rx_pad1"):
        replay_input(unnamed, skip=1e-9, count=20)
