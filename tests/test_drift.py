# ----------------------------------------------------------------------------
# test_drift.py    conditions, drift coefficients, retraining point, tracked margin
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.drift import (DriftError, allowed_change, checked_margin, clock_path_ps,
                           condition_header, condition_name, crossing_shift,
                           misaligned_pins, most_passes, retrain_changes,
                           sensitivities)
from model.characterise import CharacterisationError
from tests.test_model_slice import synthetic_params

HEADER = """* ss_cold
.include /nokit/models/7nm_SS.pm
.option seed=1
.temp -40
.param vdd=0.665
.param rscale=1.15
.param cscale=1.1
.param wire=1
"""


def linear_delays(per_mv, per_c, base=250.0):
    """Delays at the four extremes from known coefficients (ps per mV and
    ps per C)."""
    return {(v, t): base + per_mv * 1000.0 * (v - 0.7) + per_c * (t - 25.0)
            for v in (0.665, 0.735) for t in (-40.0, 125.0)}


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

def test_condition_names():
    assert condition_name("ss", 0.665, -40.0) == "ss_665mV_cold"
    assert condition_name("ff", 0.735, 125.0) == "ff_735mV_hot"


@pytest.mark.parametrize("process, vdd, temp", [("nokit", 0.7, 25.0), ("tt", 7.0, 25.0),
                                                ("tt", 0.7, float("nan"))])
def test_condition_names_reject_garbled_conditions(process, vdd, temp):
    with pytest.raises(DriftError):
        condition_name(process, vdd, temp)


def test_condition_header_sets_the_last_supply_and_temperature():
    text = condition_header(HEADER, 0.735, 125.0)
    assert text.startswith(HEADER)
    assert text.rstrip().splitlines()[-2:] == [".temp 125", ".param vdd=0.735"]


def test_condition_header_needs_a_corner_header():
    with pytest.raises(CharacterisationError):
        condition_header("* no settings\n", 0.735, 125.0)


# ----------------------------------------------------------------------------
# Clock path and coefficients
# ----------------------------------------------------------------------------

def test_clock_path_adds_the_line_above_code_0():
    params = synthetic_params()
    params["strobe"]["edge_delay_ps"] = [[900.0, 901.0], [1000.0, 1002.0]]
    params["deskew"]["even_ps"] = list(100.0 + 2.0 * np.arange(256))
    params["deskew"]["odd_ps"] = list(104.0 + 2.0 * np.arange(256))
    found = clock_path_ps(params, 10)
    assert found == {"strobe_ps": 1001.0, "line_ps": 20.0, "total_ps": 1021.0}


def test_clock_path_rejects_a_code_off_the_table():
    with pytest.raises(DriftError):
        clock_path_ps(synthetic_params(codes=256), 256)


def test_sensitivities_recover_known_coefficients():
    supply, temperature = sensitivities(linear_delays(-0.5, 0.2))
    assert supply[-40.0] == pytest.approx(-5.0) and supply[125.0] == pytest.approx(-5.0)
    assert temperature[0.665] == pytest.approx(2.0)
    assert temperature[0.735] == pytest.approx(2.0)


def test_sensitivities_keep_sign_and_scale():
    supply, temperature = sensitivities(linear_delays(1.0, -0.1))
    assert supply[-40.0] == pytest.approx(10.0)
    assert temperature[0.735] == pytest.approx(-1.0)


def test_sensitivities_need_the_four_extremes():
    delays = linear_delays(-0.5, 0.2)
    del delays[(0.735, 125.0)]
    with pytest.raises(DriftError):
        sensitivities(delays)


# ----------------------------------------------------------------------------
# Retraining point
# ----------------------------------------------------------------------------

def tent(centre, peak=0.4, slope=0.01):
    """A margin that falls by slope UI a ps either side of centre."""
    return lambda shift: peak - slope * abs(shift - centre)


def test_crossing_shift_finds_both_walls():
    margin = tent(5.0)
    assert crossing_shift(margin, 0.2, 80.0, 0.1) == pytest.approx(25.0, abs=0.1)
    assert crossing_shift(margin, 0.2, -80.0, 0.1) == pytest.approx(-15.0, abs=0.1)


def test_crossing_shift_is_none_beyond_its_reach():
    assert crossing_shift(tent(0.0, slope=0.001), 0.2, 80.0, 0.1) is None


def test_crossing_shift_needs_a_margin_to_start_from():
    with pytest.raises(DriftError):
        crossing_shift(tent(0.0, peak=0.1), 0.2, 80.0, 0.1)
    with pytest.raises(DriftError):
        crossing_shift(tent(0.0), 0.2, 0.0, 0.1)


def test_retrain_changes_map_each_wall_to_a_direction():
    # the clock gets earlier with supply (-5 ps/10 mV) and later with
    # temperature (+2 ps/10 C); the margin holds from -15 to +25 ps
    assert retrain_changes((-15.0, 25.0), -5.0) == {"rise": 30.0, "fall": -50.0}
    assert retrain_changes((-15.0, 25.0), 2.0) == {"rise": 125.0, "fall": -75.0}


def test_retrain_changes_follow_the_sign_of_the_coefficient():
    assert retrain_changes((-15.0, 25.0), 5.0) == {"rise": 50.0, "fall": -30.0}


def test_retrain_changes_with_one_wall_out_of_reach():
    assert retrain_changes((None, 25.0), -5.0) == {"rise": None, "fall": -50.0}
    assert retrain_changes((None, None), 2.0) == {"rise": None, "fall": None}


@pytest.mark.parametrize("shifts", [(15.0, 25.0), (-15.0, -5.0)])
def test_retrain_changes_reject_shifts_on_one_side(shifts):
    with pytest.raises(DriftError):
        retrain_changes(shifts, -5.0)


def test_allowed_change_keeps_to_the_operating_range():
    changes = {"rise": 30.0, "fall": -20.0}
    assert allowed_change(changes, 665.0, 665.0, 735.0) == 30.0
    assert allowed_change(changes, 735.0, 665.0, 735.0) == -20.0
    assert allowed_change(changes, 700.0, 665.0, 735.0) == -20.0
    assert allowed_change({"rise": 20.0, "fall": -30.0}, 700.0, 665.0, 735.0) == 20.0
    assert allowed_change({"rise": None, "fall": -30.0}, 665.0, 665.0, 735.0) is None


# ----------------------------------------------------------------------------
# Margin after tracking
# ----------------------------------------------------------------------------

MARGINS = [0.31, 0.35, 0.28, 0.33, 0.36, 0.30, 0.34, 0.32]


def test_misaligned_pins_are_read_from_the_aligned_word_check():
    assert misaligned_pins({"error_code": 0xd6, "error_pins": 0b00000100}) == [2]
    assert misaligned_pins({"error_code": 0xd6, "error_pins": 0b10000001}) == [0, 7]


@pytest.mark.parametrize("code", [0x00, 0xd4, 0xd7, 0xd8])
def test_other_endings_leave_every_pin_on_its_bit(code):
    assert misaligned_pins({"error_code": code, "error_pins": 0b00100010}) == []


@pytest.mark.parametrize("track", [
    {"error_pins": 0},
    {"error_code": 0xd6},
    {"error_code": None, "error_pins": 0},
    {"error_code": 0xd6, "error_pins": "0x04"},
    {"error_code": 0xd6, "error_pins": 0x100},
    {"error_code": -1, "error_pins": 0},
    {"error_code": True, "error_pins": 1},
    {"error_code": 0xd6, "error_pins": 0},
])
def test_misaligned_pins_reject_a_garbled_record(track):
    with pytest.raises(DriftError):
        misaligned_pins(track)


def test_checked_margin_is_the_smallest_when_every_pin_is_on_its_bit():
    assert checked_margin(MARGINS, []) == 0.28
    assert checked_margin(list(reversed(MARGINS)), []) == 0.28


def test_checked_margin_zeroes_a_pin_off_its_bit():
    # pin 4 holds the widest eye, but of the wrong bit
    assert checked_margin(MARGINS, [4]) == 0.0
    assert checked_margin(MARGINS, [0, 7]) == 0.0


@pytest.mark.parametrize("margins, misaligned", [
    (MARGINS[:7], []),
    (MARGINS[:7] + [float("nan")], []),
    (MARGINS, [8]),
    (MARGINS, [-1]),
])
def test_checked_margin_rejects_garbled_input(margins, misaligned):
    with pytest.raises(DriftError):
        checked_margin(margins, misaligned)


def test_most_passes_in_either_order():
    assert most_passes([{"track_passes": 1}, {"track_passes": 3}, {"track_passes": 2}]) == 3
    assert most_passes([{"track_passes": 3}, {"track_passes": 1}]) == 3


def test_most_passes_is_none_for_records_without_a_count():
    assert most_passes([{"track_passes": 2}, {"name": "earlier"}]) is None


@pytest.mark.parametrize("count", [0, 16, "2", 2.0, True])
def test_most_passes_rejects_a_garbled_count(count):
    with pytest.raises(DriftError):
        most_passes([{"track_passes": 2}, {"track_passes": count}])
