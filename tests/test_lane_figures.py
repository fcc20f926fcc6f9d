# ----------------------------------------------------------------------------
# test_lane_figures.py    training picks, driver, agreement and eye centre
# ----------------------------------------------------------------------------

import copy

import numpy as np
import pytest

from benches import lane
from model import margin, prbs
from model.slice import LANE_BIT, draw_skews

from tests.test_model_slice import synthetic_params

UI = lane.UI
VDD = 0.7
STEP = 1e-12


def record(latency_ns=3.3, clocks=5, margin_ps=1000.0, errors=0, bits=16384,
           codes=(70, 71, 72, 73, 74, 75, 76, 77)):
    return {"done": True, "failed": False, "hung": False, "ignored": False,
            "error_code": 0, "drv_pu": 32, "drv_pd": 31, "vref_code": 30,
            "deskew_codes": list(codes), "latency_word_clocks": clocks,
            "latency_ns": latency_ns, "fifo_margin_ps": margin_ps,
            "prbs_errors": errors, "prbs_bits": bits, "word_mismatches": 0}


# ----------------------------------------------------------------------------
# Worst over trainings
# ----------------------------------------------------------------------------

def test_latency_is_the_largest_and_margin_the_smallest():
    first = record(3.30, margin_ps=900.0)
    others = [record(3.45, margin_ps=1200.0), record(3.20, margin_ps=610.0),
              record(3.38, margin_ps=700.0)]
    figures = lane.training_figures(first, others)
    assert figures["latency_ns"] == pytest.approx(3.45)
    assert figures["fifo_margin_ps"] == pytest.approx(610.0)
    reverse = lane.training_figures(first, others[::-1])
    assert reverse["latency_ns"] == pytest.approx(3.45)
    assert reverse["fifo_margin_ps"] == pytest.approx(610.0)


def test_worst_in_the_first_training_counts():
    first = record(3.90, margin_ps=300.0)
    figures = lane.training_figures(first, [record(3.3), record(3.4)])
    assert figures["latency_ns"] == pytest.approx(3.90)
    assert figures["fifo_margin_ps"] == pytest.approx(300.0)


def test_slips_count_retrainings_off_the_first_latency():
    first = record(clocks=5)
    others = [record(clocks=c) for c in (5, 6, 5, 4, 5)]
    figures = lane.training_figures(first, others)
    assert figures["latency_slips"] == 2
    assert figures["latency_word_clocks"] == 5
    # a first training one word late is held against every retraining
    figures = lane.training_figures(record(clocks=6), others)
    assert figures["latency_slips"] == 4
    assert figures["latency_word_clocks"] == 6


def test_prbs_totals_over_the_trainings():
    figures = lane.training_figures(record(errors=1, bits=100),
                                    [record(errors=0, bits=200),
                                     record(errors=3, bits=50)])
    assert figures["prbs_errors"] == 4
    assert figures["prbs_bits"] == 350


@pytest.mark.parametrize("change", [
    {"latency_ns": "3.3"}, {"latency_ns": float("nan")}, {"fifo_margin_ps": None},
    {"latency_word_clocks": True}, {"done": False}, {"hung": True},
    {"deskew_codes": [1, 2, 3]}, {"measure_error": "no lag"}])
def test_garbled_retraining_fails(change):
    bad = record()
    bad.update(change)
    with pytest.raises(lane.BenchError, match="retraining 2"):
        lane.training_figures(record(), [record(), bad])


@pytest.mark.parametrize("field", lane.TRAINING_FIELDS)
def test_missing_field_fails(field):
    bad = record()
    del bad[field]
    with pytest.raises(lane.BenchError, match="first training"):
        lane.training_figures(bad, [record()])


def test_no_retraining_fails():
    with pytest.raises(lane.BenchError, match="no retraining"):
        lane.training_figures(record(), [])


def test_trained_codes_take_the_lane_bit():
    codes = lane.trained_codes(record(codes=(10, 11, 12, 13, 14, 15, 16, 17)))
    assert codes["deskew"] == 10 + LANE_BIT
    assert (codes["pu"], codes["pd"], codes["vref"]) == (32, 31, 30)
    with pytest.raises(lane.BenchError, match="error code 0x47"):
        lane.trained_codes(dict(record(), done=False, error_code=0x47))


def test_retrainings_keep_the_slice_and_vary_the_rest():
    specs = lane.retraining_specs("params.json")
    assert len(specs) == 8
    skews = [float(s) for s in draw_skews(lane.FIRST_SEED)]
    assert all(spec["skews_ps"] == skews for spec in specs)
    assert skews[LANE_BIT] == 0.0
    shifts = [spec["strobe_shift_ps"] for spec in specs]
    assert min(shifts) == -35.0 and max(shifts) == 35.0
    assert len({spec["seed"] for spec in specs} | {lane.FIRST_SEED}) == 9
    assert {spec["preamble_ui"] for spec in specs} == {0, 1, 2, 3}
    starts = [tuple(spec["start_codes"]) for spec in specs]
    assert len(set(starts)) == 8
    assert all(0 <= c <= 255 for codes in starts for c in codes)


# ----------------------------------------------------------------------------
# Driver at the trained codes
# ----------------------------------------------------------------------------

def test_driver_deck_sets_the_code_bits_low_first():
    deck = lane.driver_deck("* header", "* cells", 1, 32)
    assert "Xup 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 vdd pad_up vdd 0 driver" in deck
    assert "Xdown vdd vdd 0 0 0 0 0 0 0 0 0 0 0 vdd vdd pad_down vdd 0 driver" in deck
    with pytest.raises(lane.BenchError, match="outside"):
        lane.driver_deck("* header", "* cells", 64, 0)


def test_driver_ohms_from_the_log():
    text = "Circuit: driver\npullup = 5.197000e+01\npulldown = 5.277e+01\n"
    assert lane.driver_ohms(text) == (pytest.approx(51.97), pytest.approx(52.77))


@pytest.mark.parametrize("text", [
    "pullup = 5.2e+01\n", "pullup = 5.2e+01\npulldown = nan\n",
    "pullup = 5.2e+01\npulldown = -5.1e+01\n", "pullup = 52 ohm\npulldown = 51\n"])
def test_driver_ohms_reject_a_bad_log(text):
    with pytest.raises(lane.BenchError):
        lane.driver_ohms(text)


# ----------------------------------------------------------------------------
# Model margin over the pins
# ----------------------------------------------------------------------------

def test_worst_pin_in_both_orders():
    values = [0.30, 0.28, 0.35, 0.21, 0.40, 0.33, 0.29, 0.31]
    assert lane.worst_pin(values) == (3, pytest.approx(0.21))
    assert lane.worst_pin(values[::-1]) == (4, pytest.approx(0.21))


@pytest.mark.parametrize("values", [[0.3] * 7, [0.3] * 7 + [float("nan")]])
def test_worst_pin_needs_eight_numbers(values):
    with pytest.raises(lane.BenchError):
        lane.worst_pin(values)


# ----------------------------------------------------------------------------
# Agreement with the model
# ----------------------------------------------------------------------------

def test_agreement_is_taken_against_the_transistor_eye():
    transistor = {"eye_height_mv": 100.0, "eye_width_ui": 0.80}
    model = {"eye_height_mv": 125.0, "eye_width_ui": 0.70}
    out = lane.agreement(transistor, model)
    assert out["eye_height_error_pct"] == pytest.approx(25.0)
    assert out["eye_height_error_pct_signed"] == pytest.approx(25.0)
    assert out["eye_width_error_pct"] == pytest.approx(12.5)
    assert out["eye_width_error_pct_signed"] == pytest.approx(-12.5)
    swapped = lane.agreement(model, transistor)
    assert swapped["eye_height_error_pct"] == pytest.approx(20.0)
    assert swapped["eye_width_error_pct"] == pytest.approx(100 * 0.1 / 0.7)


@pytest.mark.parametrize("transistor", [
    {"eye_height_mv": 0.0, "eye_width_ui": 0.8},
    {"eye_height_mv": float("nan"), "eye_width_ui": 0.8},
    {"eye_width_ui": 0.8}])
def test_agreement_needs_an_open_transistor_eye(transistor):
    with pytest.raises(lane.BenchError):
        lane.agreement(transistor, {"eye_height_mv": 100.0, "eye_width_ui": 0.8})


# ----------------------------------------------------------------------------
# Eye centre against the sampling instant
# ----------------------------------------------------------------------------

EDGE = 20e-12


def ramp_signal(time, bits, first, swing=0.1):
    """NRZ of +-swing with bit k centred on first + k UI and linear edges of
    2 EDGE through zero at the bit boundaries."""
    levels = np.where(np.asarray(bits) == 1, swing, -swing)
    slot = np.clip(np.floor((time - first) / UI + 0.5).astype(int), 0, len(bits) - 1)
    phase = time - first - slot * UI
    level = levels[slot].astype(float)
    for side in (-1, 1):
        neighbour = np.clip(slot + side, 0, len(bits) - 1)
        near = side * phase > UI / 2 - EDGE
        mix = (side * phase[near] - (UI / 2 - EDGE)) / (2 * EDGE)
        level[near] = levels[slot][near] * (1 - mix) + levels[neighbour][near] * mix
    return level


@pytest.mark.parametrize("shift_ps", [-10.0, 7.0])
def test_sampled_eye_centre_sign(shift_ps):
    bits = prbs.prbs7(80)
    first = 1e-9
    time = np.arange(0, first + 82 * UI, STEP)
    level = ramp_signal(time, bits, first)
    instants = first + UI * np.arange(2, 78) + 1e-12 * shift_ps
    figures = lane.sampled_eye(time, level, instants, bits[2:78])
    # sampling early leaves the centre after the instant
    assert figures["eye_centre_ps"] == pytest.approx(-shift_ps, abs=1.0)
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=1.0)


def square(time, period, first_rise, last_rise):
    phase = np.mod(time - first_rise, period)
    running = (time >= first_rise) & (time < last_rise + period / 2)
    return np.where(running & (phase < period / 2), VDD, 0.0)


def held(time, edges, values, delay):
    out = np.zeros_like(time)
    for edge, value in zip(edges, values):
        out[time >= edge + delay] = value * VDD
    return out


def lane_wave(bits, clock_lead):
    """Slicer clocks that cross clock_lead before each bit's centre, with
    their decisions, and the slicer input."""
    first_centre = 1e-9
    time = np.arange(0, first_centre + (len(bits) + 6) * UI, STEP)
    even_edges = first_centre - clock_lead + 2 * UI * np.arange(len(bits) // 2)
    signal = ramp_signal(time, bits, first_centre)
    return {"time": time,
            "v_ck_even": square(time, 2 * UI, even_edges[0], even_edges[-1]),
            "v_ck_odd": square(time, 2 * UI, even_edges[0] + UI, even_edges[-1] + UI),
            "v_q_even": held(time, even_edges, bits[0::2], 40e-12),
            "v_q_odd": held(time, even_edges + UI, bits[1::2], 40e-12),
            "v_eye_p": 0.35 + signal / 2, "v_eye_n": 0.35 - signal / 2}


def test_fold_adds_the_aperture_to_the_clock_crossing():
    bits = prbs.prbs7(150)
    wave = lane_wave(bits, clock_lead=16e-12)
    instants, truth, diff, errors = lane.analyse(wave, VDD, 0.5e-9, 16e-12)
    assert errors == 0
    centred = lane.sampled_eye(wave["time"], diff, instants, truth)
    assert centred["eye_centre_ps"] == pytest.approx(0.0, abs=1.0)
    instants, truth, diff, _ = lane.analyse(wave, VDD, 0.5e-9, 0.0)
    early = lane.sampled_eye(wave["time"], diff, instants, truth)
    assert early["eye_centre_ps"] == pytest.approx(16.0, abs=1.0)


def test_model_eye_uses_the_same_sampling_instant():
    params = copy.deepcopy(synthetic_params())
    params["slicer"]["aperture_ps"] = 20.0
    codes = {"pu": 32, "pd": 32, "vref": 32, "deskew": 0}
    ours = lane.model_eye(params, codes)
    theirs = margin.lane_eye(params, 32, 32, 32, 0, jitter_ps=0.0)
    # the square bit is centred 0.5 ps before the clock crossing
    assert ours["eye_centre_ps"] == pytest.approx(-20.5, abs=1.0)
    assert ours["eye_centre_ps"] == pytest.approx(
        theirs["eye_centre_from_sampling_ps"], abs=1.0)
    assert ours["eye_height_mv"] == pytest.approx(theirs["eye_height_mv"], abs=0.5)
    assert ours["eye_width_ui"] == pytest.approx(theirs["eye_width_ui"], abs=0.02)


# ----------------------------------------------------------------------------
# Lane deck
# ----------------------------------------------------------------------------

def test_deck_drives_all_eight_deskew_code_nets():
    codes = {"pu": 0, "pd": 0, "vref": 0, "deskew": 0b10000001}
    timing = dict(lane.LANE_TIMING, words=4)
    deck, _, _ = lane.deck_text("* header", "* cells", "* channel", codes, VDD,
                                timing, "tt", 0.35)
    assert f"Vdk0 k0 0 {lane.RAMP}" in deck
    assert f"Vdk7 k7 0 {lane.RAMP}" in deck
    assert "Vdk6 k6 0 0" in deck
    top = (lane.ROOT / "benches" / "lane_top.sp").read_text()
    assert "k0 k1 k2 k3 k4 k5 k6 k7 ck_even ck_odd vdd_rx 0 deskew" in top


def test_deck_step_ceiling_by_corner():
    codes = {"pu": 0, "pd": 0, "vref": 0, "deskew": 0}
    timing = dict(lane.LANE_TIMING, words=4)
    ceilings = {}
    for corner in ("tt", "ss_cold", "ff_cold"):
        deck, _, _ = lane.deck_text("* header", "* cells", "* channel", codes,
                                    VDD, timing, corner, 0.35)
        tran = [line for line in deck.splitlines() if line.startswith(".tran")]
        assert len(tran) == 1
        ceilings[corner] = float(tran[0].split()[4])
    assert ceilings == {"tt": 2.25e-12, "ss_cold": 2e-12, "ff_cold": 1.5e-12}


def test_deck_generators_set_no_breakpoints():
    codes = {"pu": 0, "pd": 0, "vref": 0, "deskew": 0}
    timing = dict(lane.LANE_TIMING, words=4)
    deck, _, _ = lane.deck_text("* header", "* cells", "* channel", codes, VDD,
                                timing, "tt", 0.35)
    lines = deck.splitlines()
    for name in ("ck0_src", "ck270_src", "d0_src", "d3_src"):
        assert sum(line.startswith(f"B{name} {name} 0 v=pwl(time, ")
                   for line in lines) == 1
        assert not any(line.startswith(f"V{name} ") for line in lines)
