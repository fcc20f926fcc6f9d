# ----------------------------------------------------------------------------
# test_eye.py    eye figures on waveforms with known openings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import eye

UI = 125e-12


def nrz(bits, ones=0.1, zeros=-0.1, ramp=100e-12, step=0.5e-12):
    """Linear-ramp NRZ with each transition centred on a bit boundary."""
    bits = np.asarray(bits)
    time = np.arange(0, (len(bits) + 2) * UI, step)
    levels = np.where(bits == 1, ones, zeros)
    level_at = np.concatenate([[levels[0]], levels, [levels[-1]]])
    volts = np.empty_like(time)
    for i, t in enumerate(time):
        k = int(t // UI)
        k = min(k, len(level_at) - 1)
        volts[i] = level_at[k]
        into = t - k * UI
        if into < ramp / 2 and k > 0:
            start = level_at[k - 1]
            end = level_at[k]
            fraction = 0.5 + into / ramp
            volts[i] = start + (end - start) * fraction
        elif UI - into < ramp / 2 and k + 1 < len(level_at):
            start = level_at[k]
            end = level_at[k + 1]
            fraction = 0.5 - (UI - into) / ramp
            volts[i] = start + (end - start) * fraction
    centres = (np.arange(len(bits)) + 1.5) * UI
    return time, volts, centres


BITS = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0])


def test_known_opening():
    time, volts, centres = nrz(BITS)
    figures = eye.measure(time, volts, centres, BITS, UI)
    assert figures["eye_height_mv"] == pytest.approx(200, abs=1)
    # at UI/4 off centre a 100 ps ramp leaves 2 * 0.1 * 31.25 / 50
    assert figures["eye_mv_over_half_ui"] == pytest.approx(125, abs=3)


def test_width_at_decision_level():
    time, volts, centres = nrz(BITS)
    figures = eye.measure(time, volts, centres, BITS, UI, threshold=0.05)
    assert figures["eye_width_ui"] == pytest.approx(0.6, abs=0.02)
    figures = eye.measure(time, volts, centres, BITS, UI, threshold=-0.05)
    assert figures["eye_width_ui"] == pytest.approx(0.6, abs=0.02)


def test_late_sampling_and_centre_sign():
    time, volts, centres = nrz(BITS)
    late = eye.measure(time, volts, centres + 20e-12, BITS, UI)
    # the half-UI window now reaches 51.25 ps from the eye centre
    assert late["eye_mv_over_half_ui"] == pytest.approx(45, abs=3)
    assert eye.centre_phase(time, volts, centres + 20e-12, BITS, UI) == \
        pytest.approx(-20e-12, abs=1.5e-12)
    assert eye.centre_phase(time, volts, centres - 20e-12, BITS, UI) == \
        pytest.approx(20e-12, abs=1.5e-12)


def test_unequal_levels():
    time, volts, centres = nrz(BITS, ones=0.1, zeros=-0.06)
    assert eye.measure(time, volts, centres, BITS, UI)["eye_height_mv"] == \
        pytest.approx(160, abs=1)


@pytest.mark.parametrize("weak", [1, 14])
def test_weakest_one_found_in_either_place(weak):
    time, volts, centres = nrz(BITS)
    near = np.abs(time - centres[weak]) < UI / 2
    volts = volts.copy()
    volts[near] = np.minimum(volts[near], 0.03)
    figures = eye.measure(time, volts, centres, BITS, UI)
    assert figures["eye_height_mv"] == pytest.approx(130, abs=1)


def test_closed_eye():
    time, volts, centres = nrz(BITS)
    wrong = 1 - BITS
    figures = eye.measure(time, volts, centres, wrong, UI)
    assert figures["eye_height_mv"] < 0
    assert figures["eye_width_ui"] == 0
    with pytest.raises(eye.EyeError, match="closed"):
        eye.centre_phase(time, volts, centres, wrong, UI)


def test_garbled_inputs_fail():
    time, volts, centres = nrz(BITS)
    bad = volts.copy()
    bad[10] = np.nan
    with pytest.raises(eye.EyeError, match="NaN"):
        eye.measure(time, bad, centres, BITS, UI)
    with pytest.raises(eye.EyeError, match="equal"):
        eye.measure(time[:-1], volts, centres, BITS, UI)
    with pytest.raises(eye.EyeError, match="one true bit"):
        eye.measure(time, volts, centres, BITS[:-1], UI)
    with pytest.raises(eye.EyeError, match="outside"):
        eye.measure(time, volts, centres + 0.5 * UI, BITS, UI)
    with pytest.raises(eye.EyeError, match="both ones and zeros"):
        eye.measure(time, volts, centres, np.ones_like(BITS), UI)


def test_crossings_direction():
    time = np.linspace(0, 1, 1001)
    volts = np.sin(2 * np.pi * 2 * time)
    up = eye.crossings(time, volts, 0.0, rising=True)
    down = eye.crossings(time, volts, 0.0, rising=False)
    assert up == pytest.approx([0.5], abs=1e-3)
    assert down == pytest.approx([0.25, 0.75], abs=1e-3)
