# ----------------------------------------------------------------------------
# test_channel.py    channel model, fitted netlists and pulse comparison
# ----------------------------------------------------------------------------
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from benches import ngspice
from model import channel

ROOT = Path(__file__).resolve().parents[1]
NETLIST_FOLDER = ROOT / "benches" / "channel"


@pytest.fixture(scope="module")
def buses():
    return channel.design()


def netlist_length(name):
    text = (NETLIST_FOLDER / f"{name}.sp").read_text()
    found = re.search(r"^\* Bus ([0-9.]+) mm", text, re.MULTILINE)
    assert found, f"{name}.sp has no bus length in its header"
    return float(found.group(1)) * 1e-3


# ----------------------------------------------------------------------------
# Fitted netlists against the exact model
# ----------------------------------------------------------------------------

def pulse_deck(name, lines, pulse, driven):
    ports = [f"tx{k}" for k in range(lines)] + [f"rx{k}" for k in range(lines)]
    deck = [f"* {name} pulse response", f".include {name}.sp",
            "Vmid mid 0 0.35"]
    for k in range(lines):
        source = pulse.spice() if k == driven else "0"
        deck += [f"Vsource{k} source{k} 0 {source}",
                 f"Rdriver{k} source{k} pad{k} 52",
                 f"Cpad{k} pad{k} 0 200f",
                 f"Rstub{k} pad{k} tx{k} 20",
                 f"Crx{k} rx{k} 0 200f",
                 f"Rterm{k} rx{k} mid 28"]
    probes = " ".join(f"v(rx{k}) v(pad{k})" for k in range(lines))
    deck += [f"Xchannel {' '.join(ports)} 0 {name}",
             ".tran 1p 20n 0 1p",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata pulse.txt {probes}", "echo deck_finished_ok", ".endc",
             ".end", ""]
    return "\n".join(deck)


@pytest.mark.parametrize("name, lines, driven", [("channel_dq", 3, 1),
                                                 ("channel_dqs", 2, 0)])
def test_fitted_pulse_matches_exact(buses, tmp_path, name, lines, driven):
    bus = buses[0] if lines == 3 else buses[1]
    pulse = channel.Pulse()
    (tmp_path / f"{name}.sp").write_text(
        (NETLIST_FOLDER / f"{name}.sp").read_text())
    started = time.perf_counter()
    ngspice.run(pulse_deck(name, lines, pulse, driven), tmp_path, "pulse")
    elapsed = time.perf_counter() - started
    names = ["time"] + [f"{pad}{k}" for k in range(lines) for pad in ("rx", "pad")]
    waves = ngspice.read_wrdata(tmp_path / "pulse.txt", names)

    reference_time, tx_pad, rx_pad = channel.exact_pulse_response(
        bus, pulse, driven=driven)
    shown = reference_time <= 20e-9
    peak = rx_pad[:, driven].max()
    # the deck's DC point (drivers low, terminations at 0.35 V) is removed
    before = waves["time"] < pulse.start
    worst = {}
    for k in range(lines):
        for label, reference in ((f"rx{k}", rx_pad[:, k]), (f"pad{k}", tx_pad[:, k])):
            simulated = waves[label] - waves[label][before].mean()
            worst[label] = channel.pulse_mismatch(
                reference_time[shown], reference[shown], waves["time"],
                simulated, peak=peak)
    print(f"{name}: 20 ns transient {elapsed:.1f} s, pulse peak "
          f"{peak * 1e3:.1f} mV, worst mismatch "
          + ", ".join(f"{key} {value:.4f}" for key, value in worst.items()))
    assert max(worst.values()) < 0.02


def test_netlists_are_generated_and_current(buses):
    for name in ("channel_dq", "channel_dqs"):
        head = (NETLIST_FOLDER / f"{name}.sp").read_text().splitlines()[:5]
        assert head[1].startswith(f"* {name}.sp ")
        assert channel.GENERATOR in head[3] and "Do not edit" in head[3]
        assert netlist_length(name) == pytest.approx(buses[0].length, abs=2e-6)


# ----------------------------------------------------------------------------
# Loss at 4 GHz
# ----------------------------------------------------------------------------

def test_pad_to_pad_loss_is_five_db_at_4ghz(buses):
    from dataclasses import replace

    committed = replace(buses[0], length=netlist_length("channel_dq"))
    assert channel.pad_loss_db(committed) == pytest.approx(5.0, abs=0.1)
    assert channel.pad_loss_db(buses[0], 2e9) < 5.0 < \
        channel.pad_loss_db(buses[0], 6e9)


# ----------------------------------------------------------------------------
# Compensation between RX pads
# ----------------------------------------------------------------------------

def shorted_strips(lines, f, siemens=1e6):
    """Channel admittance of strips that join each tx node to its rx node
    without loss or coupling."""
    total = np.zeros((len(f), 2 * lines, 2 * lines), dtype=complex)
    for k in range(lines):
        for a, b, sign in ((k, k, 1), (k + lines, k + lines, 1),
                           (k, k + lines, -1), (k + lines, k, -1)):
            total[:, a, b] = sign * siemens
    return total


def test_rx_coupling_known_answer():
    # No pad capacitance: the driven strip reaches its RX pad through
    # 72 ohm, the quiet one sees 72 ohm || 28 ohm = 20.16 ohm, and the
    # coupling capacitor's reactance equals that at the chosen frequency.
    quiet = 72.0 * 28.0 / 100.0
    farad = 1e-12
    f = [1 / (2 * math.pi * quiet * farad)]
    bus = channel.Bus(lines=2)
    terms = channel.Terminations(pad=0.0, rx_coupling=farad)
    _, rx = channel.pad_responses(bus, f, terms, driven=0,
                                  channel=shorted_strips(2, f))
    series = 1 / (quiet - 1j * quiet)
    driven = (1 / 72.0) / (1 / 72.0 + 1 / 28.0 + series)
    assert rx[0, 0] == pytest.approx(driven, rel=1e-5)
    assert rx[0, 1] == pytest.approx(driven * quiet / (quiet - 1j * quiet),
                                     rel=1e-5)
    # the quiet pad leads the driven one, as through a capacitor
    assert np.angle(rx[0, 1] / rx[0, 0], deg=True) == pytest.approx(45.0, abs=1e-3)

    _, apart = channel.pad_responses(bus, f, channel.Terminations(pad=0.0),
                                     driven=0, channel=shorted_strips(2, f))
    assert abs(apart[0, 1]) < 1e-5
    assert apart[0, 0] == pytest.approx(28.0 / 100.0, rel=1e-5)


def test_rx_coupling_cuts_the_far_end_crosstalk(buses):
    dq = buses[0]
    f = [2e9, 4e9]
    _, bare = channel.pad_responses(dq, f, driven=0)
    _, joined = channel.pad_responses(
        dq, f, channel.Terminations(rx_coupling=800e-15), driven=0)
    for k in range(len(f)):
        assert abs(joined[k, 1]) < 0.6 * abs(bare[k, 1])
    # the length is still set without it
    assert channel.pad_loss_db(dq) == pytest.approx(5.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Per-unit-length matrices
# ----------------------------------------------------------------------------

def test_dc_resistance_of_the_copper():
    # 1 / (5.8e7 S/m * 127 um * 35.56 um)
    series, _ = channel.rlgc(channel.Microstrip(), 3, [1e3])
    assert series[0, 1, 1].real == pytest.approx(3.818, rel=0.01)
    assert abs(series[0, 0, 1].real) < 1e-6


def test_pair_matrices_return_the_even_and_odd_modes():
    section = channel.Microstrip()
    capacitance, capacitance_air = channel.capacitance_matrices(section, 2)
    inductance = np.linalg.inv(capacitance_air) / channel.C0**2
    z_even, z_odd, eps_even, eps_odd = channel.coupled_pair(section,
                                                            section.spacing)
    for sign, impedance, eps in ((+1, z_even, eps_even), (-1, z_odd, eps_odd)):
        l_mode = inductance[0, 0] + sign * inductance[0, 1]
        c_mode = capacitance[0, 0] + sign * capacitance[0, 1]
        assert math.sqrt(l_mode / c_mode) == pytest.approx(impedance, rel=1e-9)
        assert channel.C0**2 * l_mode * c_mode == pytest.approx(eps, rel=1e-9)
    assert z_odd < z_even


def test_quarter_wave_line_admittance():
    impedance, velocity, f = 50.0, channel.C0 / 2, 1e9
    omega = 2 * math.pi * f
    series = np.array([[[1j * omega * impedance / velocity]]])
    shunt = np.array([[[1j * omega / (impedance * velocity)]]])
    matrix = channel.line_admittance(series, shunt, velocity / f / 4)[0]
    assert abs(matrix[0, 0]) < 1e-9
    assert abs(matrix[0, 1]) == pytest.approx(1 / impedance, rel=1e-9)


def test_dielectric_meets_its_reference_point():
    section = channel.Microstrip()
    eps = channel.permittivity(section, [1e8, 1e9, 2e10])
    assert eps[1] == pytest.approx(4.3 - 0.086j, rel=1e-12)
    assert eps[0].real > eps[1].real > eps[2].real
    assert np.all(np.abs(-eps.imag / eps.real - 0.02) < 0.002)


# ----------------------------------------------------------------------------
# Pulse comparison
# ----------------------------------------------------------------------------

def triangle(time, centre, height=1.0, half_width=50e-12):
    return height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def test_pulse_mismatch_known_answer_in_both_orders():
    time = np.arange(0, 2e-9, 1e-12)
    reference = triangle(time, 0.5e-9, -0.2)
    bumps = triangle(time, 1.0e-9, 0.010), triangle(time, 1.5e-9, 0.004)
    for first, second in (bumps, bumps[::-1]):
        model = reference + first - second
        assert channel.pulse_mismatch(time, reference, time, model) == \
            pytest.approx(0.05, rel=1e-6)
    assert channel.pulse_mismatch(time, reference, time, reference + bumps[0],
                                  peak=0.1) == pytest.approx(0.1, rel=1e-6)


def test_pulse_mismatch_refuses_bad_input():
    time = np.linspace(0, 1e-9, 11)
    wave = np.sin(time * 1e9)
    broken = wave.copy()
    broken[3] = np.nan
    with pytest.raises(channel.ChannelError, match="NaN"):
        channel.pulse_mismatch(time, wave, time, broken)
    with pytest.raises(channel.ChannelError, match="length"):
        channel.pulse_mismatch(time, wave, time[:-1], wave)
    with pytest.raises(channel.ChannelError, match="cover"):
        channel.pulse_mismatch(time, wave, time[:5], wave[:5])
    with pytest.raises(channel.ChannelError, match="peak"):
        channel.pulse_mismatch(time, 0 * wave, time, wave)
    with pytest.raises(channel.ChannelError, match="rise"):
        channel.pulse_mismatch(time[::-1], wave, time, wave)


# ----------------------------------------------------------------------------
# Generator inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("width", -127e-6),
                                          ("height", float("nan")),
                                          ("spacing", "15 mil"),
                                          ("permittivity", 0.9),
                                          ("roughness", -1e-6)])
def test_garbled_cross_section_fails(field, value):
    with pytest.raises(channel.ChannelError, match=field):
        channel.Microstrip(**{field: value})


def test_garbled_bus_fails():
    with pytest.raises(channel.ChannelError, match="strips"):
        channel.Bus(lines=4)
    with pytest.raises(channel.ChannelError, match="stub"):
        channel.Bus(length=4e-3)


def test_generator_refuses_a_missing_folder(tmp_path, capsys):
    assert channel.main(["--write", str(tmp_path / "missing")]) == 2
    assert "netlist folder missing" in capsys.readouterr().err
    assert channel.main(["--plot", str(tmp_path / "missing" / "loss.png")]) == 2


def test_generator_command_needs_an_argument():
    result = subprocess.run([sys.executable, "-m", "model.channel", "--write"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "--write" in result.stderr
    result = subprocess.run([sys.executable, "-m", "model.channel"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def one_port_fit(constant, residue, pole):
    import skrf

    f = np.linspace(0, 10e9, 11)
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                           s=np.zeros((len(f), 1, 1)), z0=50)
    fitting = skrf.vectorFitting.VectorFitting(network)
    fitting.poles = np.array([pole])
    fitting.residues = np.array([[residue]], dtype=complex)
    fitting.constant_coeff = np.array([constant])
    fitting.proportional_coeff = np.array([0.0])
    return fitting


def test_make_passive_scales_a_slight_excess_only():
    # S = 0.5 + 0.5 p / (p - s) peaks at 1 + 2e-5 at DC
    pole = -2 * math.pi * 1e9
    fitting = one_port_fit(0.5, -0.50002 * pole, pole)
    excess = channel.make_passive(fitting)
    assert excess == pytest.approx(2e-5, rel=0.05)
    assert len(fitting.passivity_test()) == 0
    assert channel.make_passive(fitting) == 0.0
    active = one_port_fit(0.5, -0.6 * pole, pole)
    with pytest.raises(channel.ChannelError, match="active"):
        channel.make_passive(active)
