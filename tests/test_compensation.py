# ----------------------------------------------------------------------------
# test_compensation.py    compensation candidates on the model
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from model import characterise, compensation as comp

UI = comp.UI


def test_width_about_a_centre_in_either_order():
    lowest = np.array([-1, 1, 1, 1, 1, -1, 1], dtype=float)
    highest = np.array([-1, -1, -1, 1, -1, -1, -1], dtype=float)
    # phase 3 is closed by a zero, so the span about 1 is 1..2
    assert comp.width_about(lowest, highest, 1) == pytest.approx(1 / UI)
    assert comp.width_about(lowest, highest, 2) == pytest.approx(1 / UI)
    assert comp.width_about(lowest, highest, 3) == 0.0
    assert comp.width_about(lowest[::-1], highest[::-1], 5) == pytest.approx(1 / UI)


def test_superposed_pulses_rebuild_the_levels():
    pulse = np.ones(UI)
    bits = np.array([1, 0, 0, 1])
    level = comp.superposed(pulse, pulse, [bits], 0.1, -0.1)
    assert level[UI // 2] == pytest.approx(0.1)
    assert level[UI + UI // 2] == pytest.approx(-0.1)
    # a neighbour adds its own stream through the neighbour pulse
    both = comp.superposed(pulse, 0.5 * pulse, [bits, 1 - bits], 0.1, -0.1)
    assert both[UI // 2] == pytest.approx(0.1 - 0.05)


def test_rectangular_pulse_gives_a_whole_eye_and_crosstalk_closes_it():
    params = json.loads((characterise.PARAM_FOLDER / "tt.json").read_text())
    through = np.zeros(4 * UI)
    through[UI:2 * UI] = 1.0
    quiet = comp.eye_figures(params, through, np.zeros_like(through))
    assert quiet["quiet_width_ui"] == pytest.approx(1 - 1 / UI)
    assert quiet["switching_width_ui"] == quiet["quiet_width_ui"]
    # a neighbour pulse as large as the victim's, on an unrelated stream
    loud = comp.eye_figures(params, through, through.copy())
    assert loud["switching_width_ui"] == 0.0
    assert loud["quiet_width_ui"] == quiet["quiet_width_ui"]


def test_rx_coupling_narrows_the_crosstalk_on_the_model():
    params = json.loads((characterise.PARAM_FOLDER / "ss_cold.json").read_text())
    bare = comp.candidate_responses(params, 0.0)
    joined = comp.candidate_responses(params, 800e-15)
    assert np.abs(joined[1]).max() < 0.5 * np.abs(bare[1]).max()
    assert comp.eye_figures(params, *joined)["switching_width_ui"] \
        > comp.eye_figures(params, *bare)["switching_width_ui"] + 0.2


def test_far_end_pulse_of_the_bare_bus():
    assert comp.far_end_pulse_mv(0.0) == pytest.approx(31.4, abs=0.1)


def test_reference_deck_couples_each_neighbour_output_into_the_victim():
    deck = comp.reference_deck("* header", "* cells", 10e-15, 1000.0, "a")
    lines = deck.splitlines()
    assert "Cc_av outn_a ref_v {10f*cscale}" in lines
    assert "Cc_bv outn_b ref_v {10f*cscale}" in lines
    assert "Vpad_a pad_a 0 dc {vdd/2} ac 1" in lines
    assert "Vpad_v pad_v 0 dc {vdd/2}" in lines
    assert "Xctle_v pad_v ref_v outp_v outn_v vdd vdd 0 ctle" in lines
    assert "Rref_v vref ref_v 1000" in lines
    bare = comp.reference_deck("* header", "* cells", 10e-15, 1000.0, "v",
                               compensated=False)
    assert "Cc_av" not in bare and "Rref_v vref ref_v 1m" in bare


def test_garbled_ac_data_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 0.1 0.2 1e6 0.3 0.4\n2e6 0.1 0.2 2e6 0.3 0.4\n")
    with pytest.raises(comp.CompensationError, match="complex vectors"):
        comp.read_ac(path)
