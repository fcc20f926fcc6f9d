# ----------------------------------------------------------------------------
# test_vref_dac_measure.py    linearity and settling extraction of vref_dac
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.blocks.vref_dac_bench import code_bits, inl_dnl, settling_time, supply_of
from benches.ngspice import SimulationError


def ideal_ladder(vdd=0.7):
    return vdd * (0.30 + 0.40 * np.arange(64) / 63)


def test_ideal_ladder_has_no_error():
    result = inl_dnl(ideal_ladder())
    assert result["lsb"] == pytest.approx(0.7 * 0.4 / 63)
    assert np.max(np.abs(result["inl"])) < 1e-9
    assert np.max(np.abs(result["dnl"])) < 1e-9
    assert result["monotonic"]


# one tap raised by a quarter step: INL +0.25 there, DNL +0.25 then -0.25
def test_single_tap_error_in_lsb():
    volts = ideal_ladder()
    lsb = volts[1] - volts[0]
    volts[20] += 0.25 * lsb
    result = inl_dnl(volts)
    assert result["inl"][20] == pytest.approx(0.25, abs=1e-3)
    assert result["dnl"][19] == pytest.approx(0.25, abs=1e-3)
    assert result["dnl"][20] == pytest.approx(-0.25, abs=1e-3)


def test_missing_step_is_not_monotonic():
    volts = ideal_ladder()
    volts[33] = volts[32]
    result = inl_dnl(volts)
    assert not result["monotonic"]
    assert result["dnl"][32] == pytest.approx(-1.0, abs=0.05)


@pytest.mark.parametrize("volts", [
    [0.3, 0.3, 0.3],
    [0.2, float("nan"), 0.5],
    [0.2],
    [[0.2, 0.3], [0.4, 0.5]],
])
def test_inl_dnl_rejects_garbled_input(volts):
    with pytest.raises(ValueError):
        inl_dnl(volts)


# first-order settling with a 20 ns time constant from a 1 ns step
def exponential(final=0.40, start=0.20, tau=20e-9, step=1e-9):
    time = np.linspace(0, 400e-9, 40001)
    value = np.where(time < step, start,
                     final + (start - final) * np.exp(-(time - step) / tau))
    return time, value


def test_settling_of_known_exponential():
    time, value = exponential()
    band = 0.5 * 0.7 * 0.4 / 63
    expected = 20e-9 * np.log(0.20 / band)
    assert settling_time(time, value, 1e-9, 0.40, band) == pytest.approx(expected, rel=1e-3)


def test_settling_falling_step():
    time, value = exponential(final=0.20, start=0.40, tau=10e-9)
    band = 0.002
    expected = 10e-9 * np.log(0.20 / band)
    assert settling_time(time, value, 1e-9, 0.20, band) == pytest.approx(expected, rel=1e-3)


# a late glitch out of the band counts, an early pass does not
def test_settling_counts_the_last_exit():
    time, value = exponential()
    value = value.copy()
    value[(time > 200e-9) & (time < 201e-9)] += 0.01
    assert settling_time(time, value, 1e-9, 0.40, 0.002) == pytest.approx(200e-9, abs=2e-10)


def test_settling_unsettled_record_fails():
    time, value = exponential(tau=200e-9)
    with pytest.raises(ValueError, match="still"):
        settling_time(time, value, 1e-9, 0.40, 0.002)


@pytest.mark.parametrize("args", [
    (np.array([0.0, 1.0]), np.array([0.1]), 0.0, 0.1, 0.01),
    (np.array([0.0, 1e-9]), np.array([0.1, np.nan]), 0.0, 0.1, 0.01),
    (np.array([0.0, 1e-9]), np.array([0.1, 0.1]), 2e-9, 0.1, 0.01),
    (np.array([0.0, 1e-9]), np.array([0.1, 0.1]), 0.0, 0.1, 0.0),
])
def test_settling_rejects_garbled_input(args):
    with pytest.raises(ValueError):
        settling_time(*args)


def test_code_bits_lsb_first():
    assert code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert code_bits(32) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        code_bits(64)


def test_supply_from_header_takes_the_last_definition():
    header = "* ss_cold\n.param vdd=0.665\n.param rscale=1.15\n"
    assert supply_of(header) == pytest.approx(0.665)
    assert supply_of(header + ".param vdd=0.7\n") == pytest.approx(0.7)


@pytest.mark.parametrize("header", ["* tt\n.param rscale=1\n", ".param vdd={0.7*1}\n"])
def test_supply_missing_or_not_numeric_fails(header):
    with pytest.raises(SimulationError):
        supply_of(header)
