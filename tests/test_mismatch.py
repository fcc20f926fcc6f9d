# ----------------------------------------------------------------------------
# test_mismatch.py    mismatch bench measurements and the model's spreads
# ----------------------------------------------------------------------------

import copy
import json

import numpy as np
import pytest

from benches import mismatch as mm
from benches.mismatch import BenchError
from model import characterise, margin
from model.characterise import CharacterisationError
from model.slice import (LANE_BIT, ParameterError, SliceModel, draw_mismatch,
                         load_params, mismatch_sigmas)
from tests.test_model_slice import quiet_model, run_words, synthetic_params

NETLIST = """* two cells
.subckt pair inp inn out vdd vss
* input pair
Nma  da  inp  tail  vss  nmos_lvt l=20n nfin=16   $ offset comment
Nmb  db  inn  tail  vss  nmos_lvt l=20n
+ nfin=4
Rl   vdd  da  {375*rscale}
Cw   da   vss {wire*0.15f}
.ends pair

.subckt other a b
Nx  a  b  0  0  nmos_lvt l=20n nfin=2
.ends other
"""


# ----------------------------------------------------------------------------
# Mismatched cells
# ----------------------------------------------------------------------------

def test_transistors_and_their_fins_in_netlist_order():
    lines = mm.subckt_lines(NETLIST, "pair")
    assert mm.transistors(lines) == [("Nma", 16), ("Nmb", 4)]


def test_every_transistor_gets_its_draw_and_the_cell_is_renamed():
    draws = {"Nma": 0.0125, "Nmb": -0.003}
    text = mm.mismatched_cell(NETLIST, "pair", "pair_s7", draws)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "pair_s7"]
    assert lines[-1] == ".ends pair_s7"
    nma = next(line for line in lines if line.startswith("Nma"))
    nmb = next(line for line in lines if line.startswith("Nmb"))
    assert "delvtrand=1.250000e-02" in nma and "$ offset comment" in nma
    assert nma.index("delvtrand") < nma.index("$")
    assert "nfin=4" in nmb and "delvtrand=-3.000000e-03" in nmb
    assert "Nx" not in text


@pytest.mark.parametrize("netlist, cell, message", [
    (NETLIST, "missing", "no subcircuit"),
    (NETLIST.replace("nfin=16", "l=20n"), "pair", "no fin count"),
    (NETLIST.replace("Rl   vdd", "Xl   vdd"), "pair", "subcircuit instance"),
    (NETLIST.replace("nfin=16", "nfin=16 delvtrand=0.01"), "pair", "already sets"),
    (NETLIST.replace(".ends pair", ""), "pair", "holds another"),
    (NETLIST + NETLIST, "pair", "defined twice"),
])
def test_cells_that_cannot_take_their_draws_fail(netlist, cell, message):
    with pytest.raises(BenchError, match=message):
        mm.transistors(mm.subckt_lines(netlist, cell))


def test_draws_scale_with_one_over_root_fins_and_repeat_by_seed():
    devices = [(f"N{k}", 4 if k % 2 else 16) for k in range(8000)]
    draws = mm.threshold_draws(devices, "slicer", 3)
    values = np.array([draws[name] for name, _ in devices])
    small, large = values[1::2], values[0::2]
    assert small.std() == pytest.approx(0.025 / 2, rel=0.05)
    assert large.std() == pytest.approx(0.025 / 4, rel=0.05)
    assert mm.threshold_draws(devices, "slicer", 3) == draws
    assert mm.threshold_draws(devices, "slicer", 4) != draws
    assert mm.threshold_draws(devices, "ctle", 3) != draws


def check_log(n1, p1):
    return (f"gate_n0 = 2.45e-01\ngate_n1 = {n1}\n"
            f"gate_p0 = 4.45e-01\ngate_p1 = {p1}\n")


def test_threshold_check_of_a_working_parameter():
    shifts = mm.threshold_shifts(check_log("2.25e-01", "4.65e-01"))
    assert shifts == pytest.approx((-0.020, 0.020))
    mm.check_thresholds(shifts)


@pytest.mark.parametrize("n1, p1", [
    ("2.45e-01", "4.45e-01"),      # ignored
    ("2.65e-01", "4.65e-01"),      # NMOS sign swapped
    ("2.35e-01", "4.55e-01"),      # half the shift
])
def test_threshold_check_fails_on_a_parameter_that_does_not_act(n1, p1):
    with pytest.raises(BenchError, match="moved the"):
        mm.check_thresholds(mm.threshold_shifts(check_log(n1, p1)))


def test_threshold_check_fails_on_a_missing_measure():
    with pytest.raises(BenchError, match="gate_p1"):
        mm.threshold_shifts("gate_n0 = 1\ngate_n1 = 1\ngate_p0 = 1\n")


# ----------------------------------------------------------------------------
# Slicer search
# ----------------------------------------------------------------------------

def comparator_search(offset_mv, hysteresis_mv=0.0, steps=mm.SEARCH_MV):
    """The search run against an ideal comparator whose threshold moves
    towards its last decision by the hysteresis."""
    inputs, decisions, last = [0.0], [], 0
    for step in list(steps) + [None]:
        threshold = offset_mv + (-hysteresis_mv if last else hysteresis_mv)
        last = int(inputs[-1] > threshold)
        decisions.append(last)
        if step is not None:
            inputs.append(inputs[-1] + (-step if last else step))
    return np.array(inputs), np.array(decisions)


def test_search_inputs_follow_the_decisions():
    assert mm.search_inputs([0, 1, 1, 0], [16, 8, 4, 2]) == [0, 16, 8, 4, 6]


def test_search_check_takes_settling_and_refuses_a_wrong_step():
    inputs, decisions = comparator_search(6.3)
    settled = inputs + np.where(inputs > 0, -0.05, 0.05)
    mm.check_search(settled, decisions)
    wrong = inputs.copy()
    wrong[3] += 2 * mm.SEARCH_MV[2]
    with pytest.raises(BenchError, match="leave the search"):
        mm.check_search(wrong, decisions)
    with pytest.raises(BenchError, match="inputs for a search"):
        mm.check_search(inputs[:-1], decisions)


@pytest.mark.parametrize("offset", [6.3, -6.3, 0.1, -17.9, 29.0])
def test_search_finds_a_known_offset(offset):
    inputs, decisions = comparator_search(offset)
    assert mm.search_inputs(decisions[:-1]) == pytest.approx(inputs)
    assert mm.offset_from_decisions(inputs, decisions) == pytest.approx(offset, abs=0.25)


def test_hysteresis_is_split_between_the_two_directions():
    inputs, decisions = comparator_search(3.1, hysteresis_mv=0.3)
    assert mm.offset_from_decisions(inputs, decisions) == pytest.approx(3.1, abs=0.5)


@pytest.mark.parametrize("offset", [40.0, -40.0])
def test_offset_outside_the_search_fails(offset):
    inputs, decisions = comparator_search(offset)
    with pytest.raises(BenchError, match="outside the search"):
        mm.offset_from_decisions(inputs, decisions)


@pytest.mark.parametrize("inputs, decisions, message", [
    ([0.0, 16.0, 8.0], [0, 1, 1, 0], "one decision"),
    ([0.0, 16.0, 8.0], [0, 2, 1], "other than 0 and 1"),
    ([0.0, np.nan, 8.0], [0, 1, 1], "not finite"),
    ([0.0, 16.0, 8.0, 4.0], [1, 1, 0, 0], "bracket"),
])
def test_garbled_or_contradictory_decisions_fail(inputs, decisions, message):
    with pytest.raises(BenchError, match=message):
        mm.offset_from_decisions(inputs, decisions)


def test_decisions_read_after_each_edge():
    time = np.linspace(0, 1e-9, 1001)
    q = np.where((time > 0.3e-9) & (time < 0.6e-9), 0.7, 0.0)
    edges = np.array([0.2e-9, 0.4e-9, 0.6e-9]) - mm.READ_AFTER + 0.1e-9
    assert list(mm.slicer_decisions(time, q, edges, 0.7)) == [0, 1, 0]


def test_an_undecided_or_missing_read_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(BenchError, match="not decided"):
        mm.slicer_decisions(time, np.full(time.shape, 0.35), [0.2e-9], 0.7)
    with pytest.raises(BenchError, match="ends before"):
        mm.slicer_decisions(time, np.zeros(time.shape), [0.95e-9], 0.7)


def test_search_control_pauses_once_a_step():
    lines, cycles = mm.search_control(["a", "b"], 0.7)
    assert cycles == mm.WARM_UP + len(mm.SEARCH_MV) + 1
    assert sum(line.startswith("stop when") for line in lines) == len(mm.SEARCH_MV)
    assert sum(line == "resume" for line in lines) == len(mm.SEARCH_MV)
    assert sum(line.startswith("alter vp_b") for line in lines) == len(mm.SEARCH_MV)


# ----------------------------------------------------------------------------
# CTLE and strobe
# ----------------------------------------------------------------------------

def test_zero_crossing_of_a_known_line():
    inputs = np.arange(-20.0, 21.0, 2.0)
    assert mm.zero_crossing(inputs, 1.1 * (inputs - 3.3)) == pytest.approx(3.3)
    assert mm.zero_crossing(inputs, 0.9 * (inputs + 7.0)) == pytest.approx(-7.0)


@pytest.mark.parametrize("outputs", [
    lambda x: -(x - 3.0),                  # inverted output
    lambda x: x + 30.0,                    # no crossing in the sweep
    lambda x: np.where(x > 0, np.nan, x),  # garbled
])
def test_zero_crossing_fails_without_one_rising_crossing(outputs):
    inputs = np.arange(-20.0, 21.0, 2.0)
    with pytest.raises(BenchError):
        mm.zero_crossing(inputs, outputs(inputs))


def square(high_ps, periods=4, period_ps=250.0):
    time = np.arange(0.0, periods * period_ps, 0.5) * 1e-12
    phase = (time * 1e12) % period_ps
    return time, np.where((phase > 10.0) & (phase <= 10.0 + high_ps), 0.7, 0.0)


def test_high_time_of_a_known_square():
    time, wave = square(131.0)
    rises = mm.crossings(time, wave, 0.35, True)
    falls = mm.crossings(time, wave, 0.35, False)
    assert 1e12 * mm.high_time(rises, falls, 4) == pytest.approx(131.0, abs=0.5)


def test_high_time_fails_on_lost_or_extra_edges():
    time, wave = square(131.0)
    rises = mm.crossings(time, wave, 0.35, True)
    falls = mm.crossings(time, wave, 0.35, False)
    with pytest.raises(BenchError, match="rising edges"):
        mm.high_time(rises[:-1], falls, 4)
    with pytest.raises(BenchError, match="falling edges"):
        mm.high_time(rises, falls[1:], 4)
    with pytest.raises(BenchError, match="falling edges"):
        mm.high_time(rises, np.sort(np.append(falls, falls[0] + 1e-12)), 4)


# ----------------------------------------------------------------------------
# Spreads and the generated file
# ----------------------------------------------------------------------------

def test_spread_of_known_samples_and_the_furthest_in_both_orders():
    values = {"s1": 1.0, "s2": 3.0, "s3": -6.0, "s4": 2.0, mm.NOMINAL: 0.0}
    figures = mm.spread(values, [1, 2, 3, 4])
    assert figures["sigma"] == pytest.approx(np.std([1, 3, -6, 2], ddof=1))
    assert figures["worst_seed"] == 3
    values.update(s3=6.0, s2=-3.0)
    assert mm.spread(values, [4, 3, 2, 1])["worst_seed"] == 3


def test_spread_fails_on_a_missing_seed():
    with pytest.raises(BenchError, match="seeds \\[3\\]"):
        mm.spread({"s1": 1.0, "s2": 2.0}, [1, 2, 3])


FIGURES = {"offset_sigma_mv": 4.5, "offset_sigma_wire2_mv": 4.6,
           "ctle_offset_sigma_mv": 1.9, "strobe_duty_error_sigma_ps": 1.2,
           "samples": 64}


def test_entries_merge_into_one_generated_file(tmp_path):
    paths = []
    for corner, scale in (("tt", 1.0), ("ss_cold", 1.5)):
        figures = {k: v * scale if k != "samples" else v for k, v in FIGURES.items()}
        path = tmp_path / f"{corner}.json"
        path.write_text(json.dumps(mm.entry(figures, corner, 7.5)))
        paths.append(path)
    out = tmp_path / "mismatch.json"
    mm.merge(paths, out)
    lines = out.read_text().splitlines()
    assert "generated_by" in lines[1] and "make mismatch" in lines[1]
    group = characterise.mismatch_group("ss_cold", 1, out)
    assert group["slicer_offset_sigma_mv"] == pytest.approx(6.75)
    assert group["ctle_offset_sigma_mv"] == pytest.approx(2.85)
    assert group["duty_error_sigma_ps"] == pytest.approx(1.8)
    assert characterise.mismatch_group("ss_cold", 2, out)["slicer_offset_sigma_mv"] \
        == pytest.approx(6.9)
    with pytest.raises(BenchError, match="twice"):
        mm.merge(paths + paths[:1], out)


def test_an_entry_needs_every_figure():
    figures = dict(FIGURES)
    del figures["ctle_offset_sigma_mv"]
    with pytest.raises(BenchError, match="ctle_offset_sigma_mv"):
        mm.entry(figures, "tt", 1.0)


@pytest.mark.parametrize("change, wire, message", [
    (lambda d: d["corners"].pop("tt"), 1, "no entry for corner tt"),
    (lambda d: d["corners"]["tt"].update(duty_error_sigma_ps="x"), 1, "not a non-negative"),
    (lambda d: d["corners"]["tt"].update(ctle_offset_sigma_mv=-1.0), 1, "not a non-negative"),
    (lambda d: None, 3, "wire = 3"),
])
def test_mismatch_group_fails_on_a_missing_or_garbled_entry(tmp_path, change, wire,
                                                            message):
    document = {"generated_by": "make mismatch", "corners": {
        "tt": mm.entry(FIGURES, "tt", 1.0)}}
    change(document)
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(document))
    with pytest.raises(CharacterisationError, match=message):
        characterise.mismatch_group("tt", wire, path)


def test_mismatch_group_fails_without_its_file(tmp_path):
    with pytest.raises(CharacterisationError, match="not readable"):
        characterise.mismatch_group("tt", 1, tmp_path / "none.json")


# ----------------------------------------------------------------------------
# The model's drawn offsets
# ----------------------------------------------------------------------------

SIGMAS = {"slicer_offset_sigma_mv": 5.0, "ctle_offset_sigma_mv": 2.0,
          "duty_error_sigma_ps": 1.5}


def with_mismatch(params, sigmas=SIGMAS):
    params = copy.deepcopy(params)
    params["mismatch"] = dict(sigmas)
    return params


def test_drawn_offsets_scale_with_their_sigma_and_spare_the_lane_bit():
    one = draw_mismatch(5, SIGMAS)
    two = draw_mismatch(5, {k: 2 * v for k, v in SIGMAS.items()})
    for key in one:
        assert one[key][LANE_BIT] == 0.0
        assert two[key] == pytest.approx(2 * one[key])
    assert not np.allclose(one["slicer_even_mv"], one["slicer_odd_mv"])
    assert not np.allclose(draw_mismatch(6, SIGMAS)["ctle_mv"], one["ctle_mv"])


def test_a_retraining_can_keep_the_draws_of_its_slice():
    params = with_mismatch(synthetic_params())
    same = SliceModel(params, seed=7, mismatch_seed=1).mismatch
    first = SliceModel(params, seed=1).mismatch
    other = SliceModel(params, seed=7).mismatch
    for key in first:
        assert np.array_equal(same[key], first[key])
    assert not np.array_equal(other["slicer_even_mv"], first["slicer_even_mv"])


def test_a_table_without_mismatch_is_nominal_and_a_file_must_hold_it(tmp_path):
    assert mismatch_sigmas(synthetic_params()) == {k: 0.0 for k in SIGMAS}
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(synthetic_params()))
    with pytest.raises(ParameterError, match="no mismatch group"):
        load_params(path)
    path.write_text(json.dumps(with_mismatch(synthetic_params())))
    assert load_params(path)["mismatch"] == SIGMAS


def test_garbled_sigmas_fail():
    params = with_mismatch(synthetic_params(), dict(SIGMAS, ctle_offset_sigma_mv=-1))
    with pytest.raises(ParameterError, match="ctle_offset_sigma_mv"):
        SliceModel(params)


PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]


def test_a_slicer_offset_moves_only_its_own_slicer():
    model = quiet_model(with_mismatch(synthetic_params()))
    for key in model.mismatch:
        model.mismatch[key][:] = 0.0
    model.mismatch["slicer_even_mv"][0] = 2000.0     # beyond the 1 V swing
    received = run_words(model, PATTERN, 30)
    pin, other = np.array(received[0][8:]), np.array(received[1][8:])
    assert np.any(other == 1) and np.any(other == 0)
    halves = [pin[0::2], pin[1::2]]
    held = [np.all(half == 0) for half in halves]
    assert held.count(True) == 1
    assert np.any(halves[held.index(False)] == 1)


def test_a_ctle_offset_is_taken_from_the_signal():
    model = quiet_model(with_mismatch(synthetic_params()))
    for key in model.mismatch:
        model.mismatch[key][:] = 0.0
    model.mismatch["ctle_mv"][2] = -2000.0
    received = run_words(model, PATTERN, 30)
    assert np.all(np.array(received[2][8:]) == 1)
    assert np.any(np.array(received[1][8:]) == 0)


def test_duty_error_moves_the_odd_clock_against_the_even():
    model = quiet_model(with_mismatch(synthetic_params()))
    plain = quiet_model(synthetic_params())
    edges = np.array([[1000.0, 1, 0], [1125.0, 0, 1]])
    moved, _ = model.clock_times(edges)
    base, _ = plain.clock_times(edges)
    error = model.mismatch["duty_error_ps"]
    assert moved[0] - base[0] == pytest.approx(-0.5 * error)
    assert moved[1] - base[1] == pytest.approx(0.5 * error)
    assert error[LANE_BIT] == 0.0 and np.any(error != 0.0)


def test_split_eye_loses_the_difference_of_the_slicer_offsets():
    params = synthetic_params()
    nominal = margin.lane_eye(params, 32, 32, 32, 30, pin=0, jitter_ps=0.0)
    mismatch = {"slicer_even_mv": 10.0, "slicer_odd_mv": -5.0}
    time, level, clocks, decided, threshold, _ = margin.pin_waveform(
        params, 32, 32, 32, 30, mismatch=mismatch)
    assert sorted(set(np.round(1e3 * threshold, 6))) == [-5.0, 10.0]
    truth = margin.truth_bits(time, level, clocks, decided)
    figures, _ = margin.split_eye(time, level, clocks, truth, threshold)
    assert figures["eye_height_mv"] == pytest.approx(nominal["eye_height_mv"] - 15.0,
                                                     abs=0.01)
    swapped = dict(slicer_even_mv=-5.0, slicer_odd_mv=10.0)
    time, level, clocks, decided, threshold, _ = margin.pin_waveform(
        params, 32, 32, 32, 30, mismatch=swapped)
    figures, _ = margin.split_eye(time, level, clocks, truth, threshold)
    assert figures["eye_height_mv"] == pytest.approx(nominal["eye_height_mv"] - 15.0,
                                                     abs=0.01)


def test_lane_eye_of_the_lane_bit_stays_nominal():
    params = synthetic_params()
    plain = margin.lane_eye(params, 32, 32, 32, 30, jitter_ps=0.0)
    drawn = margin.lane_eye(with_mismatch(params), 32, 32, 32, 30, jitter_ps=0.0)
    for key in ("eye_height_mv", "eye_width_ui", "timing_margin_ui"):
        assert drawn[key] == plain[key]
    other = margin.lane_eye(with_mismatch(params), 32, 32, 32, 30, pin=0, jitter_ps=0.0)
    assert other["mismatch_slicer_even_mv"] != 0.0
