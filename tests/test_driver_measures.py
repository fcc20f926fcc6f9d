# ----------------------------------------------------------------------------
# test_driver_measures.py    driver bench measurements on known signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import ngspice
from benches.blocks import driver_bench as bench


def ladder(fixed=416.0, lsb=416.0 * 32):
    """Ideal slice: fixed leg plus code times the least significant leg."""
    codes = np.arange(bench.CODES)
    return 1.0 / (1.0 / fixed + codes / lsb)


# code bits

def test_code_bits_least_significant_first():
    assert bench.code_bits(5) == [1, 0, 1, 0, 0, 0]
    assert bench.code_bits(32) == [0, 0, 0, 0, 0, 1]


def test_code_bits_out_of_range():
    with pytest.raises(bench.MeasureError, match="outside"):
        bench.code_bits(64)


# resistance

def test_resistance_from_drop_and_current():
    current = np.full(bench.CODES, 1e-3)
    current[10] = 2e-3
    ohms = bench.resistance_table(np.full(bench.CODES, 0.182), current)
    assert ohms[0] == pytest.approx(182.0)
    assert ohms[10] == pytest.approx(91.0)


def test_resistance_rejects_reversed_current():
    current = np.full(bench.CODES, 1e-3)
    current[3] = -1e-3
    with pytest.raises(bench.MeasureError, match="wrong sign"):
        bench.resistance_table(np.full(bench.CODES, 0.182), current)


def test_resistance_rejects_short_table():
    with pytest.raises(bench.MeasureError, match="64"):
        bench.resistance_table(np.full(10, 0.182), np.full(10, 1e-3))


# calibrated code

def test_calibrated_code_of_ideal_ladder():
    code, error = bench.calibrated_code(ladder())
    assert code == 32
    assert error == pytest.approx(0.0, abs=1e-9)


def test_calibrated_code_moves_with_resistor_spread():
    code, error = bench.calibrated_code(ladder() * 1.15)
    assert code == 42
    assert abs(error) < 1.0


def test_calibrated_code_rejects_rising_table():
    with pytest.raises(bench.MeasureError, match="outside the code range"):
        bench.calibrated_code(ladder()[::-1])


def test_calibrated_code_rejects_unreachable_target():
    with pytest.raises(bench.MeasureError, match="outside the code range"):
        bench.calibrated_code(ladder() * 2.0)


# steps and monotonicity

def test_largest_step_sees_the_big_step_near_centre():
    ohms = ladder()
    ohms[30:] *= 0.98
    step = bench.largest_step(ohms, 32)
    ideal = bench.largest_step(ladder(), 32)
    assert step > ideal + 1.5


def test_largest_step_ignores_a_step_far_from_centre():
    ohms = ladder()
    ohms[5:] *= 0.95
    assert bench.largest_step(ohms, 32) == pytest.approx(
        bench.largest_step(ladder(), 32))


def test_largest_step_picks_the_worse_in_either_order():
    for first, second in ((0.99, 0.97), (0.97, 0.99)):
        ohms = ladder()
        ohms[30:] *= first
        ohms[34:] *= second
        assert bench.largest_step(ohms, 32) > 3.0


def test_monotonic():
    assert bench.is_monotonic(ladder())
    ohms = ladder()
    ohms[40] = ohms[38]
    assert not bench.is_monotonic(ohms)


# resistor share

def test_share_of_pull_up_and_pull_down():
    share_up = bench.resistor_share([0.7], [0.68], [0.518])
    share_down = bench.resistor_share([0.0], [0.02], [0.182])
    assert share_up == pytest.approx(100 * 0.162 / 0.182)
    assert share_down == pytest.approx(100 * 0.162 / 0.182)


def test_share_picks_the_smallest_leg_in_either_order():
    middles = [0.68, 0.66]
    for order in (middles, middles[::-1]):
        share = bench.resistor_share([0.7, 0.7], order, [0.518, 0.518])
        assert share == pytest.approx(100 * 0.142 / 0.182)


def test_share_rejects_a_leg_without_drop():
    with pytest.raises(bench.MeasureError, match="no drop"):
        bench.resistor_share([0.5], [0.5], [0.5])


# edge time

def test_edge_time_of_linear_ramps():
    time = np.linspace(0, 100e-12, 1001)
    rise = np.interp(time, [40e-12, 60e-12], [0.2, 0.5])
    seconds, sign = bench.edge_time(time, rise, 10e-12, 90e-12)
    assert seconds == pytest.approx(12e-12, rel=1e-3)
    assert sign == 1
    seconds, sign = bench.edge_time(time, 0.7 - rise, 10e-12, 90e-12)
    assert seconds == pytest.approx(12e-12, rel=1e-3)
    assert sign == -1


def test_edge_time_of_exponential():
    time = np.linspace(0, 200e-12, 20001)
    tau = 10e-12
    wave = 0.182 + 0.336 * (1 - np.exp(-np.clip(time - 20e-12, 0, None) / tau))
    seconds, _ = bench.edge_time(time, wave, 10e-12, 190e-12)
    assert seconds == pytest.approx(tau * np.log(4), rel=0.01)


def test_edge_time_without_edge():
    time = np.linspace(0, 100e-12, 101)
    with pytest.raises(bench.MeasureError, match="no edge"):
        bench.edge_time(time, np.full(101, 0.35), 10e-12, 90e-12)


def test_edge_time_window_outside_wave():
    time = np.linspace(0, 100e-12, 101)
    with pytest.raises(bench.MeasureError, match="outside"):
        bench.edge_time(time, time, 50e-12, 150e-12)


# bench

def test_bench_fails_without_its_netlist(monkeypatch, tmp_path, capsys):
    def missing(*args, **kwargs):
        raise ngspice.SimulationError("cell netlist missing: driver.sp")
    monkeypatch.setattr(ngspice, "environment_inputs", missing)
    assert bench.main(["--workdir", str(tmp_path)]) == 1
    assert "cell netlist missing" in capsys.readouterr().err


# switching times

def test_switching_times_of_known_edges():
    time = np.linspace(0, 1e-9, 10001)

    def step(at, rising):
        ramp = np.clip((time - at) / 10e-12 + 0.5, 0, 1)
        return 0.7 * (ramp if rising else 1 - ramp)

    rise_in, fall_in = 200e-12, 600e-12
    wave = {
        "time": time,
        "vdd": np.full(time.size, 0.7),
        "pu_n": step(rise_in, False) + step(fall_in, True),
        "pd": step(rise_in, False) + step(fall_in, True),
        "gp": step(rise_in + 15e-12, False) + step(fall_in + 12e-12, True),
        "gn": step(rise_in + 10e-12, False) + step(fall_in + 16e-12, True),
        "pad": step(rise_in + 20e-12, True) + step(fall_in + 24e-12, False) - 0.7,
    }
    out = bench.switching_times(wave, 100e-12, 400e-12, 500e-12, 800e-12)
    assert out["delay_rise_ps"] == pytest.approx(20e-12, abs=0.1e-12)
    assert out["delay_fall_ps"] == pytest.approx(24e-12, abs=0.1e-12)
    assert out["dead_time_rise_ps"] == pytest.approx(5e-12, abs=0.1e-12)
    assert out["dead_time_fall_ps"] == pytest.approx(4e-12, abs=0.1e-12)
    wave["gn"], wave["gp"] = wave["gp"], wave["gn"]
    out = bench.switching_times(wave, 100e-12, 400e-12, 500e-12, 800e-12)
    assert out["dead_time_rise_ps"] == pytest.approx(-5e-12, abs=0.1e-12)
    assert out["dead_time_fall_ps"] == pytest.approx(-4e-12, abs=0.1e-12)


def test_switching_times_need_one_edge_each():
    time = np.linspace(0, 1e-9, 1001)
    flat = np.zeros(time.size)
    wave = {net: flat for net in ("pu_n", "pd", "gp", "gn", "pad")}
    wave.update(time=time, vdd=np.full(time.size, 0.7))
    with pytest.raises(bench.MeasureError, match="found 0"):
        bench.switching_times(wave, 100e-12, 400e-12, 500e-12, 800e-12)
