# ----------------------------------------------------------------------------
# test_ctle_response.py    peaking and DC gain from a frequency response
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.blocks.ctle_bench import dc_polarity, response_figures


# one zero at 1 GHz, two poles at 4 GHz and 20 GHz, DC gain 1
def known_response():
    freq = np.logspace(7, 10.5, 400)
    s = 1j * freq
    h = (1 + s / 1e9) / ((1 + s / 4e9) * (1 + s / 20e9))
    return freq, 20 * np.log10(np.abs(h)), h


def test_response_figures_known_answer():
    freq, gain, h = known_response()
    figures = response_figures(freq, gain, 1e7, 4e9)
    expected = 20 * np.log10(abs((1 + 4j) / ((1 + 1j) * (1 + 0.2j))))
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_4ghz_db"] == pytest.approx(expected, abs=0.02)
    assert figures["peaking_db"] == pytest.approx(expected, abs=0.03)
    assert figures["max_gain_ghz"] > 4


def test_response_figures_follow_an_offset():
    freq, gain, _ = known_response()
    base = response_figures(freq, gain, 1e7, 4e9)
    raised = response_figures(freq, gain + 6.0, 1e7, 4e9)
    assert raised["dc_gain_db"] == pytest.approx(base["dc_gain_db"] + 6.0)
    assert raised["peaking_db"] == pytest.approx(base["peaking_db"])


def test_response_figures_sign_of_peaking():
    freq, gain, _ = known_response()
    assert response_figures(freq, -gain, 1e7, 4e9)["peaking_db"] < -5


@pytest.mark.parametrize("freq, gain", [
    ([1e7, 1e8], [0.0, 0.0]),
    ([1e7, 1e9, 1e8], [0.0, 0.0, 0.0]),
    ([1e7, 1e9, 1e10], [0.0, float("nan"), 0.0]),
    ([1e8, 1e9, 1e10], [0.0, 0.0, 0.0]),
    ([1e7, 1e8, 1e9], [0.0, 0.0, 0.0]),
])
def test_response_figures_rejects_garbled_input(freq, gain):
    with pytest.raises(ValueError):
        response_figures(freq, gain, 1e7, 4e9)


def test_dc_polarity_follows_and_inverts():
    freq, _, h = known_response()
    assert dc_polarity(freq, h.real, 1e7) == 1
    assert dc_polarity(freq, -h.real, 1e7) == -1


@pytest.mark.parametrize("freq, real_part, low_hz", [
    ([1e7, 1e8], [0.0, 0.0], 1e7),
    ([1e7, 1e8], [1.0], 1e7),
    ([1e7, 1e8], [1.0, float("inf")], 1e7),
    ([1e8, 1e9], [1.0, 1.0], 1e7),
])
def test_dc_polarity_rejects_garbled_input(freq, real_part, low_hz):
    with pytest.raises(ValueError):
        dc_polarity(freq, real_part, low_hz)
