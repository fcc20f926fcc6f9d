# ----------------------------------------------------------------------------
# channel.py    coupled FR4 microstrip channel and its ngspice netlists
# ----------------------------------------------------------------------------
"""Coupled FR4 microstrip channel of the slice and its fitted netlists."""

import argparse
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

C0 = 299_792_458.0
MU0 = 4e-7 * math.pi
ETA0 = MU0 * C0
MIL = 25.4e-6


class ChannelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Cross-section
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Microstrip:
    # geometry
    width: float = 5 * MIL
    spacing: float = 15 * MIL
    thickness: float = 1.4 * MIL
    height: float = 5 * MIL

    # dielectric, wideband Debye between debye_low and debye_high
    permittivity: float = 4.3
    loss_tangent: float = 0.02
    reference_frequency: float = 1e9
    debye_low: float = 1e3
    debye_high: float = 1e12

    # copper, roughness in metres rms
    roughness: float = 0.3e-6
    conductivity: float = 5.8e7

    def __post_init__(self):
        for name in ("width", "spacing", "thickness", "height",
                     "loss_tangent", "reference_frequency", "conductivity",
                     "debye_low", "debye_high"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ChannelError(f"cross-section {name} must be a positive "
                                   f"number, got {value!r}")
        if not (isinstance(self.permittivity, (int, float))
                and math.isfinite(self.permittivity) and self.permittivity > 1):
            raise ChannelError("permittivity must be a number above 1, got "
                               f"{self.permittivity!r}")
        if not (isinstance(self.roughness, (int, float))
                and math.isfinite(self.roughness) and self.roughness >= 0):
            raise ChannelError(f"roughness must be zero or positive, got "
                               f"{self.roughness!r}")
        if not self.debye_low < self.reference_frequency < self.debye_high:
            raise ChannelError("reference frequency must lie inside the "
                               "dielectric model's band")


def strip_air_impedance(u):
    """Impedance in air of a zero-thickness strip of width ratio u = w/h."""
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / u) ** 0.7528))
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u**2))


def strip_filling(u, er):
    """Filling factor of a zero-thickness strip (Hammerstad and Jensen)."""
    a = (1 + math.log((u**4 + (u / 52) ** 2) / (u**4 + 0.432)) / 49
         + math.log(1 + (u / 18.1) ** 3) / 18.7)
    b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
    return (1 + 10 / u) ** (-a * b)


def strip_widening(u, t_h, er):
    """Width ratio added by a strip of thickness ratio t_h = t/h."""
    widening_air = t_h / math.pi * math.log(
        1 + 4 * math.e * math.tanh(math.sqrt(6.517 * u)) ** 2 / t_h)
    return 0.5 * widening_air * (1 + 1 / math.cosh(math.sqrt(er - 1)))


def strip_thick_filling(u, t_h):
    """Filling factor lost to the field between the strip's side walls."""
    return 2 * math.log(2) / math.pi * t_h / math.sqrt(u)


def single_strip(u, t_h, er):
    """(impedance, effective permittivity) of one strip of effective width u."""
    eps = (er + 1) / 2 + (er - 1) / 2 * (strip_filling(u, er)
                                         - strip_thick_filling(u, t_h))
    return strip_air_impedance(u) / math.sqrt(eps), eps


def isolated_line(section):
    """(impedance, effective permittivity) of one strip alone, thick."""
    u = section.width / section.height
    t_h = section.thickness / section.height
    er = section.permittivity
    return single_strip(u + strip_widening(u, t_h, er), t_h, er)


def coupled_pair(section, spacing):
    """Even and odd mode impedance and effective permittivity of two strips.

    Static formulas of Kirschning and Jansen for parallel coupled microstrip.
    Thickness enters as Jansen's even and odd mode effective widths, which
    replace the drawn width everywhere, including the single-strip terms.
    Returns (z_even, z_odd, eps_even, eps_odd).
    """
    er = section.permittivity
    u = section.width / section.height
    g = spacing / section.height
    t_h = section.thickness / section.height

    # effective widths
    widening = strip_widening(u, t_h, er)
    gap_widening = t_h / (g * er)
    u_even = u + widening * (1 - 0.5 * math.exp(-0.69 * widening
                                               / gap_widening))
    u_odd = u_even + gap_widening

    # even mode permittivity
    z_single, eps_single = single_strip(u_even, t_h, er)
    v = u_even * (20 + g**2) / (10 + g**2) + g * math.exp(-g)
    q_even = strip_filling(v, er) - strip_thick_filling(u_even, t_h)
    eps_even = (er + 1) / 2 + (er - 1) / 2 * q_even

    # even mode impedance
    q1 = 0.8695 * u_even**0.194
    q2 = 1 + 0.7519 * g + 0.189 * g**2.31
    q3 = (0.1975 + (16.6 + (8.4 / g) ** 6) ** -0.387
          + math.log(g**10 / (1 + (g / 3.4) ** 10)) / 241)
    q4 = 2 * q1 / q2 / (math.exp(-g) * u_even**q3
                        + (2 - math.exp(-g)) * u_even**-q3)
    z_even = (z_single * math.sqrt(eps_single / eps_even)
              / (1 - math.sqrt(eps_single) * q4 * z_single / ETA0))

    # odd mode permittivity
    z_single, eps_single = single_strip(u_odd, t_h, er)
    a_odd = 0.7287 * (eps_single - (er + 1) / 2) * (1 - math.exp(-0.179 * u_odd))
    b_odd = 0.747 * er / (0.15 + er)
    c_odd = b_odd - (b_odd - 0.207) * math.exp(-0.414 * u_odd)
    d_odd = 0.593 + 0.694 * math.exp(-0.562 * u_odd)
    eps_odd = (((er + 1) / 2 + a_odd - eps_single) * math.exp(-c_odd * g**d_odd)
               + eps_single)

    # odd mode impedance
    q4 = 2 * q1 / q2 / (math.exp(-g) * u_odd**q3
                        + (2 - math.exp(-g)) * u_odd**-q3)
    q5 = 1.794 + 1.14 * math.log(1 + 0.638 / (g + 0.517 * g**2.43))
    q6 = (0.2305 + math.log(g**10 / (1 + (g / 5.8) ** 10)) / 281.3
          + math.log(1 + 0.598 * g**1.154) / 5.1)
    q7 = (10 + 190 * g**2) / (1 + 82.3 * g**3)
    q8 = math.exp(-6.5 - 0.95 * math.log(g) - (g / 0.15) ** 5)
    q9 = math.log(q7) * (q8 + 1 / 16.5)
    q10 = q4 - q5 / q2 * u_odd ** (q6 * u_odd**-q9)
    z_odd = (z_single * math.sqrt(eps_single / eps_odd)
             / (1 - math.sqrt(eps_single) * q10 * z_single / ETA0))
    return z_even, z_odd, eps_even, eps_odd


# ----------------------------------------------------------------------------
# Per-unit-length matrices
# ----------------------------------------------------------------------------

def capacitance_matrices(section, lines):
    """Maxwell capacitance matrices per metre (dielectric, air) of a bus.

    The strips sit on one pitch. Every pair is taken from the two-strip
    even and odd modes at its own spacing: the mutual capacitance is
    (C_odd - C_even) / 2 and each neighbour lowers a strip's ground
    capacitance by what its pair's even mode takes from an isolated strip.
    The outer pair of a three-strip bus ignores the shielding by the middle
    strip, which overstates its weak coupling.
    """
    if lines not in (2, 3):
        raise ChannelError(f"a bus of {lines!r} strips is not modelled")
    z_alone, eps_alone = isolated_line(section)
    alone = (math.sqrt(eps_alone) / (C0 * z_alone),
             1 / (C0 * z_alone * math.sqrt(eps_alone)))
    pitch = section.width + section.spacing
    result = []
    for medium in (0, 1):
        matrix = np.zeros((lines, lines))
        ground = np.full(lines, alone[medium])
        for i in range(lines):
            for j in range(i + 1, lines):
                gap = (j - i) * pitch - section.width
                z_even, z_odd, eps_even, eps_odd = coupled_pair(section, gap)
                c_even = math.sqrt(eps_even) / (C0 * z_even)
                c_odd = math.sqrt(eps_odd) / (C0 * z_odd)
                if medium == 1:
                    c_even, c_odd = c_even / eps_even, c_odd / eps_odd
                mutual = (c_odd - c_even) / 2
                matrix[i, j] = matrix[j, i] = -mutual
                ground[i] -= alone[medium] - c_even
                ground[j] -= alone[medium] - c_even
        matrix += np.diag(ground - matrix.sum(axis=1))
        result.append(matrix)
    return result[0], result[1]


def permittivity(section, f):
    """Complex relative permittivity of a wideband Debye (Djordjevic-Sarkar)
    dielectric that is exactly er - j er tan(d) at the reference frequency."""
    f = np.asarray(f, dtype=float)
    f1, f2 = section.debye_low, section.debye_high

    def shape(freq):
        return np.log10((f2 + 1j * freq) / (f1 + 1j * freq)) / math.log10(f2 / f1)

    at_reference = shape(section.reference_frequency)
    target = section.permittivity * (1 - 1j * section.loss_tangent)
    spread = target.imag / at_reference.imag
    eps_infinity = target.real - spread * at_reference.real
    return eps_infinity + spread * shape(f)


def conductor_impedance(section, f):
    """Series internal impedance per metre of one strip and its return.

    R_dc = 1 / (sigma w t). At high frequency the strip and plane carry
    R = 2 K R_s / w (Hammerstad and Jensen), R_s = sqrt(pi f mu0 / sigma),
    K = exp(-1.2 (Z_air / eta0)^0.7), with an equal internal reactance.
    Z_int = R_dc sqrt(1 + j f / f_c) joins the two causally, and the
    Hammerstad factor 1 + (2/pi) atan(1.4 (Delta / delta)^2) scales it.
    """
    f = np.asarray(f, dtype=float)
    u = section.width / section.height
    t_h = section.thickness / section.height
    r_dc = 1 / (section.conductivity * section.width * section.thickness)
    z_air = strip_air_impedance(u + strip_widening(u, t_h, 1.0))
    spread = math.exp(-1.2 * (z_air / ETA0) ** 0.7)
    r_skin_per_root_hz = (2 * spread / section.width
                          * math.sqrt(math.pi * MU0 / section.conductivity))
    f_corner = r_dc**2 / (2 * r_skin_per_root_hz**2)
    skin_depth = 1 / np.sqrt(math.pi * np.maximum(f, 1e-3) * MU0
                             * section.conductivity)
    rough = 1 + 2 / math.pi * np.arctan(1.4 * (section.roughness / skin_depth) ** 2)
    return rough * r_dc * np.sqrt(1 + 1j * f / f_corner)


def rlgc(section, lines, f):
    """Series impedance Z(f) and shunt admittance Y(f) per metre, n x n.

    Z = Z_int I + j w L with L = C_air^-1 / c^2.
    Y = j w (C_air + (eps(f) - 1) / (er - 1) (C - C_air)), which is the
    filling-factor form of the dispersive dielectric.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    capacitance, capacitance_air = capacitance_matrices(section, lines)
    inductance = np.linalg.inv(capacitance_air) / C0**2
    omega = 2 * math.pi * f[:, None, None]
    eye = np.eye(lines)
    series = (conductor_impedance(section, f)[:, None, None] * eye
              + 1j * omega * inductance)
    dielectric = (permittivity(section, f)[:, None, None] - 1) \
        / (section.permittivity - 1)
    shunt = 1j * omega * (capacitance_air + dielectric
                          * (capacitance - capacitance_air))
    return series, shunt


# ----------------------------------------------------------------------------
# Exact channel
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bus:
    """Bus of coupled strips from the TX side to the RX pad."""
    lines: int = 3
    length: float = 0.150
    stub_offset: float = 5e-3
    stub_length: float = 3e-3
    stub_load: float = 200e-15
    section: Microstrip = field(default_factory=Microstrip)

    def __post_init__(self):
        if self.lines not in (2, 3):
            raise ChannelError(f"a bus of {self.lines!r} strips is not modelled")
        for name in ("length", "stub_offset", "stub_length", "stub_load"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ChannelError(f"bus {name} must be a positive number, "
                                   f"got {value!r}")
        if self.stub_offset >= self.length:
            raise ChannelError("the stub must leave the bus between its ends")


def line_admittance(series, shunt, length):
    """Nodal admittance (2n x 2n) of a uniform line, near ports first.

    With Z Y = T diag(gamma^2) T^-1 and W = Z^-1 T diag(gamma):
    Y11 = Y22 = W coth(gamma l) T^-1 and Y12 = Y21 = -W csch(gamma l) T^-1.
    """
    gamma_sq, modes = np.linalg.eig(series @ shunt)
    gamma = np.sqrt(gamma_sq)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    wave = np.linalg.solve(series, modes * gamma[:, None, :])
    inverse = np.linalg.inv(modes)
    theta = gamma * length
    coth = 1 / np.tanh(theta)
    csch = 1 / np.sinh(theta)
    self_part = (wave * coth[:, None, :]) @ inverse
    mutual = -(wave * csch[:, None, :]) @ inverse
    return np.block([[self_part, mutual], [mutual, self_part]])


def kron_reduce(admittance, keep):
    """Eliminates every node not in keep from a stack of nodal matrices."""
    size = admittance.shape[-1]
    drop = [k for k in range(size) if k not in keep]
    a = admittance[:, keep][:, :, keep]
    b = admittance[:, keep][:, :, drop]
    c = admittance[:, drop][:, :, keep]
    d = admittance[:, drop][:, :, drop]
    return a - b @ np.linalg.solve(d, c)


def channel_admittance(bus, f):
    """Nodal admittance of the passive channel at its tx and rx nodes.

    Nodes: tx (n), stub junction (n), rx (n) and stub end (n). The stub
    ends in its load capacitor. Returns a (len(f), 2n, 2n) stack, tx first.
    """
    # DC is taken at 1 kHz, where coth and csch of the line stay finite
    f = np.maximum(np.atleast_1d(np.asarray(f, dtype=float)), 1e3)
    n = bus.lines
    series, shunt = rlgc(bus.section, n, f)
    total = np.zeros((len(f), 4 * n, 4 * n), dtype=complex)
    tx, junction, rx, end = (np.arange(n) + k * n for k in range(4))
    for near, far, length in ((tx, junction, bus.length - bus.stub_offset),
                              (junction, rx, bus.stub_offset),
                              (junction, end, bus.stub_length)):
        nodes = np.concatenate([near, far])
        total[:, nodes[:, None], nodes[None, :]] += \
            line_admittance(series, shunt, length)
    omega = 2 * math.pi * f
    total[:, end, end] += 1j * omega[:, None] * bus.stub_load
    return kron_reduce(total, list(tx) + list(rx))


def admittance_to_s(admittance, z0):
    """Power-wave S-parameters of a nodal admittance stack, real z0 a port."""
    root = np.sqrt(np.asarray(z0, dtype=float))
    scaled = root[:, None] * admittance * root[None, :]
    eye = np.eye(len(root))
    return np.linalg.solve((eye + scaled).transpose(0, 2, 1),
                           (eye - scaled).transpose(0, 2, 1)).transpose(0, 2, 1)


# ----------------------------------------------------------------------------
# Terminated responses
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Terminations:
    driver: float = 52.0
    stub_resistor: float = 20.0
    termination: float = 28.0
    pad: float = 200e-15
    rx_coupling: float = 0.0        # between adjacent RX pads


def pad_responses(bus, f, terminations=Terminations(), driven=None,
                  channel=None):
    """Voltages at both pads of every strip for 1 V behind one driver.

    The driver's 52 ohm feeds the TX pad capacitor, then the 20 ohm stub
    resistor reaches the channel's tx node. Each RX pad carries its
    capacitor and the 28 ohm Thevenin termination to an AC ground, and
    adjacent RX pads are joined by the rx_coupling capacitor. Every strip
    is terminated alike, and only `driven` (the middle strip by default)
    has a source. `channel` replaces the exact channel admittance
    (by a fitted one, for instance). Returns (tx_pad, rx_pad), each
    (len(f), n).
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    n = bus.lines
    driven = n // 2 if driven is None else driven
    if channel is None:
        channel = channel_admittance(bus, f)
    omega = 2 * math.pi * np.maximum(f, 1e3)
    size = 3 * n
    total = np.zeros((len(f), size, size), dtype=complex)
    pad, tx, rx = np.arange(n), np.arange(n) + n, np.arange(n) + 2 * n
    ports = np.concatenate([tx, rx])
    total[:, ports[:, None], ports[None, :]] += channel
    g_stub = 1 / terminations.stub_resistor
    total[:, pad, pad] += 1 / terminations.driver + g_stub \
        + 1j * omega[:, None] * terminations.pad
    total[:, tx, tx] += g_stub
    total[:, pad, tx] -= g_stub
    total[:, tx, pad] -= g_stub
    total[:, rx, rx] += 1 / terminations.termination \
        + 1j * omega[:, None] * terminations.pad
    coupling = 1j * omega * terminations.rx_coupling
    for near, far in zip(rx[:-1], rx[1:]):
        total[:, near, near] += coupling
        total[:, far, far] += coupling
        total[:, near, far] -= coupling
        total[:, far, near] -= coupling
    current = np.zeros((len(f), size), dtype=complex)
    current[:, driven] = 1 / terminations.driver
    voltage = np.linalg.solve(total, current[:, :, None])[:, :, 0]
    return voltage[:, pad], voltage[:, rx]


def pad_loss_db(bus, frequency=4e9, terminations=Terminations()):
    """Through response of the middle strip at one frequency, dB below DC."""
    _, rx = pad_responses(bus, [0.0, frequency], terminations)
    victim = bus.lines // 2
    return -20 * math.log10(abs(rx[1, victim]) / abs(rx[0, victim]))


def differential_loss_db(bus, frequency=4e9, terminations=Terminations()):
    """Differential through response of a pair at one frequency, dB below
    DC. By symmetry the odd drive gives 2 (H_pp - H_np) across the RX pads."""
    if bus.lines != 2:
        raise ChannelError("the differential loss needs a two-strip bus")
    _, rx = pad_responses(bus, [0.0, frequency], terminations, driven=0)
    across = rx[:, 0] - rx[:, 1]
    return -20 * math.log10(abs(across[1]) / abs(across[0]))


def solve_length(bus, target_db=5.0, frequency=4e9,
                 terminations=Terminations()):
    """Bus length whose pad-to-pad loss at `frequency` is `target_db`."""
    from scipy.optimize import brentq

    def excess(length):
        return pad_loss_db(replace(bus, length=length), frequency,
                           terminations) - target_db

    low, high = 2 * bus.stub_offset, 1.0
    if excess(low) > 0 or excess(high) < 0:
        raise ChannelError(f"no length between {low} and {high} m gives "
                           f"{target_db} dB at {frequency / 1e9} GHz")
    length = brentq(excess, low, high, xtol=1e-7)
    return replace(bus, length=length)


# ----------------------------------------------------------------------------
# Delay-free fit behind modal delay lines
# ----------------------------------------------------------------------------

FIT_TOP = 40e9
MODE_FREQUENCY = 4e9
DELAY_MARGIN = 2e-12
POLES = {"real": 3, "complex": 10}
QUALITY_LIMIT = 50


@dataclass(frozen=True)
class ModalLines:
    """Ideal lines that carry the bus delay, one for each mode.

    transform holds the mode voltages in its columns (V = T v, I = T^-T i),
    and impedances and delays are those of the modal lines.
    """
    transform: np.ndarray
    impedances: np.ndarray
    delays: np.ndarray


def modal_lines(bus):
    """Modes of the lossless bus and the delay each of them can carry.

    The modes come from L and C at 4 GHz, and each modal line takes the
    real part of its lossy mode's impedance there, which includes the skin
    effect's internal inductance. Each line's delay is the least group
    delay of its mode over the fit band along the bus up to the stub, less
    2 ps, so that what is left for the fit is causal. The stub and the
    last 5 mm stay inside the fit.
    """
    n = bus.lines
    section = bus.section
    capacitance, capacitance_air = capacitance_matrices(section, n)
    inductance = np.linalg.inv(capacitance_air) / C0**2

    def filled(f):
        fraction = (permittivity(section, f).real - 1) / (section.permittivity - 1)
        return capacitance_air + fraction * (capacitance - capacitance_air)

    at_mode = filled(MODE_FREQUENCY)
    values, transform = np.linalg.eig(inductance @ at_mode)
    transform = np.real(transform[:, np.argsort(values.real)])
    transform /= np.linalg.norm(transform, axis=0)
    transform[np.abs(transform) < 1e-9] = 0.0
    transform *= np.where(transform[0] < 0, -1.0, 1.0)
    inverse = np.linalg.inv(transform)
    modal_inductance = np.diag(inverse @ inductance @ inverse.T)
    series, shunt = rlgc(section, n, [MODE_FREQUENCY])
    impedances = np.sqrt(np.diag(inverse @ series[0] @ inverse.T)
                         / np.diag(transform.T @ shunt[0] @ transform)).real

    f = np.linspace(MODE_FREQUENCY / 4, FIT_TOP, 400)
    omega = 2 * math.pi * f
    modal_capacitance = np.array([np.diag(transform.T @ filled(x) @ transform)
                                  for x in f])
    run = bus.length - bus.stub_offset
    phase = omega[:, None] * run * np.sqrt(modal_inductance * modal_capacitance)
    group = np.gradient(phase, omega, axis=0)
    return ModalLines(transform, impedances, group.min(axis=0) - DELAY_MARGIN)


def mode_groups(transform):
    """Modes split by mirror symmetry: the two sets never couple."""
    mirrored = transform[::-1]
    even = [k for k in range(transform.shape[1])
            if np.allclose(mirrored[:, k], transform[:, k], atol=1e-9)]
    odd = [k for k in range(transform.shape[1])
           if np.allclose(mirrored[:, k], -transform[:, k], atol=1e-9)]
    if sorted(even + odd) != list(range(transform.shape[1])):
        raise ChannelError("a mode of the bus is neither even nor odd")
    return [group for group in (even, odd) if group]


def fit_frequencies():
    """Fit grid: DC, a log sweep to 1 GHz, then 100 MHz steps to the top."""
    return np.concatenate([[0.0], np.logspace(5, 9, 30, endpoint=False),
                           np.linspace(1e9, FIT_TOP, 391)])


def residual_scattering(bus, lines, f):
    """S of the channel between its tx modes and rx modes, delay removed.

    Both sides are taken into modes (V = T v, I = T^-T i), every mode port
    is referred to its modal line impedance, and the tx-side waves are
    advanced by the modal line delays. The advance is exact because every
    modal line is matched to its own port. Returns (S, z0).
    """
    n = bus.lines
    f = np.asarray(f, dtype=float)
    change = np.kron(np.eye(2), lines.transform)
    modal = change.T @ channel_admittance(bus, f) @ change
    z0 = np.concatenate([lines.impedances, lines.impedances])
    scattering = admittance_to_s(modal, z0)
    advance = np.ones((len(f), 2 * n), dtype=complex)
    advance[:, :n] = np.exp(2j * math.pi * f[:, None] * lines.delays)
    return advance[:, :, None] * scattering * advance[:, None, :], z0


PASSIVITY_EXCESS_LIMIT = 1e-3


def largest_gain(fitting, f):
    """Largest singular value of the fitted S over the frequencies f."""
    size = fitting.network.nports
    response = np.array([[fitting.get_model_response(i, j, f)
                          for j in range(size)] for i in range(size)])
    return np.linalg.svd(response.transpose(2, 0, 1), compute_uv=False).max()


def make_passive(fitting):
    """Scales a slightly active fit down to passive, or refuses it.

    The half-size test matrix gives the bands where a singular value
    exceeds one, and the largest singular value is sampled there. The
    fit's residues and constants are scaled down by twice that excess,
    because the samples can miss the true peak, and the test is repeated.
    Only an excess below 1e-3 is corrected this way, because a larger one
    means a poor fit rather than the fit's rounding near the nearly
    lossless low-frequency end. Returns the excess that was removed.
    """
    bands = fitting.passivity_test()
    if len(bands) == 0:
        return 0.0
    samples = np.concatenate([np.linspace(max(low, 0.0), min(high, 1e13), 2000)
                              for low, high in bands])
    excess = largest_gain(fitting, samples) - 1
    if excess > PASSIVITY_EXCESS_LIMIT:
        raise ChannelError(f"the fitted channel is active by {excess:.2e}")
    scale = 1 / (1 + 2 * max(excess, 0.0) + 1e-9)
    fitting.residues *= scale
    fitting.constant_coeff *= scale
    if len(fitting.passivity_test()) != 0:
        raise ChannelError("the fitted channel is not passive after scaling")
    return excess


@dataclass
class GroupFit:
    modes: list
    fitting: object
    worst_error: float
    passivity_excess: float


@dataclass
class ChannelFit:
    bus: Bus
    lines: ModalLines
    groups: list
    worst_error: float
    leak: float


def fit_channel(bus):
    """Vector fit of the residual, one fit for each symmetry group of modes.

    Each fit starts from 3 real and 10 complex poles. Every fit is passive
    or is refused. The worst error is the largest |S_fit - S| over all
    entries and fit frequencies, and leak is the largest entry between the
    groups, which symmetry makes zero.
    """
    import skrf

    lines = modal_lines(bus)
    f = fit_frequencies()
    residual, z0 = residual_scattering(bus, lines, f)
    n = bus.lines
    groups = mode_groups(lines.transform)
    inside = np.zeros((2 * n, 2 * n), dtype=bool)
    results = []
    for modes in groups:
        ports = list(modes) + [n + k for k in modes]
        inside[np.ix_(ports, ports)] = True
        network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                               s=residual[:, ports][:, :, ports], z0=z0[ports])
        fitting = skrf.vectorFitting.VectorFitting(network)
        fitting.vector_fit(n_poles_real=POLES["real"],
                           n_poles_cmplx=POLES["complex"],
                           init_pole_spacing="log", fit_constant=True,
                           fit_proportional=False, enforce_dc=True)

        # The data has no sharp resonance, so a pole of high quality factor
        # is spurious: it is dropped and the remaining poles are refitted.
        for _ in range(3):
            quality = np.abs(fitting.poles) / (-2 * fitting.poles.real)
            if quality.max() <= QUALITY_LIMIT:
                break
            fitting.poles = fitting.poles[quality <= QUALITY_LIMIT]
            fitting.vector_fit(init_pole_spacing="custom", fit_constant=True,
                               fit_proportional=False, enforce_dc=True)
        else:
            raise ChannelError("the fit keeps poles of quality factor above "
                               f"{QUALITY_LIMIT}")
        excess = make_passive(fitting)
        size = len(ports)
        worst = max(np.abs(fitting.get_model_response(i, j, f)
                           - network.s[:, i, j]).max()
                    for i in range(size) for j in range(size))
        results.append(GroupFit(list(modes), fitting, float(worst), excess))
    leak = float(np.abs(residual[:, ~inside]).max()) if (~inside).any() else 0.0
    if leak > 1e-6:
        raise ChannelError(f"modes of opposite symmetry couple by {leak:.2e}")
    return ChannelFit(bus, lines, results, max(g.worst_error for g in results),
                      leak)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

NETLISTS = {
    "channel_dq": {"lines": 3, "tx": ["tx0", "tx1", "tx2"],
                   "rx": ["rx0", "rx1", "rx2"],
                   "title": "three-strip DQ channel, vector fitted"},
    "channel_dqs": {"lines": 2, "tx": ["txp", "txn"], "rx": ["rxp", "rxn"],
                    "title": "two-strip DQS channel, vector fitted"},
}
GENERATOR = "python3 -m model.channel --write benches/channel"
RULE = "* " + "-" * 76
STATE_RESISTANCE = 1e3


def number(value):
    return f"{value:.9g}"


def ruled(title):
    return [RULE, f"* {title}", RULE]


def transformer(ports, modes, transform):
    """Ideal modal transformer: V = T v by series E sources on each strip,
    i = T^T I by F sources into each mode node."""
    out = []
    n = len(ports)
    for i, port in enumerate(ports):
        used = [k for k in range(n) if transform[i, k] != 0.0]
        out.append(f"Vsense_{port} {port} {port}_e0 0")
        for position, k in enumerate(used):
            bottom = "vss" if position == len(used) - 1 else f"{port}_e{position + 1}"
            out.append(f"E{port}_{k} {port}_e{position} {bottom} {modes[k]} vss "
                       f"{number(transform[i, k])}")
    for k, mode in enumerate(modes):
        for i, port in enumerate(ports):
            if transform[i, k] != 0.0:
                out.append(f"F{mode}_{port} vss {mode} Vsense_{port} "
                           f"{number(transform[i, k])}")
    return out


def fitted_network(nodes, z0, fitting):
    """State-space form of one pole-residue fit between `nodes`.

    Each port has a current sensor and its reference resistor. The
    incident wave a = (v + z0 i) / (2 sqrt(z0)) drives one state for each
    real pole (an RC low pass of unit DC gain) and two for each complex
    pair (two RC nodes turned into each other by G elements), scaled to
    the size of a. The reflected wave b returns as a current
    2 b / sqrt(z0) into the port.
    """
    out = []
    size = len(nodes)
    poles = fitting.poles

    # ports
    for j, node in enumerate(nodes):
        out += [f"Vport_{node} {node} {node}_w 0",
                f"Rport_{node} {node}_w vss {number(z0[j])}",
                f"Bincident_{node} {node}_a vss V = (v({node}) - v(vss) + "
                f"{number(z0[j])} * i(Vport_{node})) * "
                f"{number(0.5 / math.sqrt(z0[j]))}"]

    # states
    for node in nodes:
        for k, pole in enumerate(poles):
            state = f"{node}_s{k}"
            if pole.imag == 0.0:
                capacitance = 1 / (-pole.real * STATE_RESISTANCE)
                out += [f"C{state} {state} vss {number(capacitance)}",
                        f"R{state} {state} vss {number(STATE_RESISTANCE)}",
                        f"G{state} vss {state} {node}_a vss "
                        f"{number(1 / STATE_RESISTANCE)}"]
                continue
            capacitance = 1 / (abs(pole) * STATE_RESISTANCE)
            leak = number(-1 / (pole.real * capacitance))
            turn = pole.imag * capacitance
            out += [f"C{state}r {state}r vss {number(capacitance)}",
                    f"R{state}r {state}r vss {leak}",
                    f"G{state}r vss {state}r {node}_a vss "
                    f"{number(1 / STATE_RESISTANCE)}",
                    f"G{state}x vss {state}r {state}i vss {number(-turn)}",
                    f"C{state}i {state}i vss {number(capacitance)}",
                    f"R{state}i {state}i vss {leak}",
                    f"G{state}y vss {state}i {state}r vss {number(turn)}"]

    # reflected waves
    for i, node in enumerate(nodes):
        gain = 2 / math.sqrt(z0[i])
        for j, source in enumerate(nodes):
            index = i * size + j
            constant = fitting.constant_coeff[index]
            if constant != 0.0:
                out.append(f"Gd_{node}_{source} vss {node}_w {source}_a vss "
                           f"{number(gain * constant)}")
            for k, pole in enumerate(poles):
                residue = fitting.residues[index, k]
                state = f"{source}_s{k}"
                if pole.imag == 0.0:
                    terms = [(state, residue.real / -pole.real)]
                else:
                    terms = [(f"{state}r", 2 * residue.real / abs(pole)),
                             (f"{state}i", -2 * residue.imag / abs(pole))]
                for control, coefficient in terms:
                    out.append(f"G{control}_{node} vss {node}_w {control} vss "
                               f"{number(gain * coefficient)}")
    return out


def spice_netlist(name, fit, tx_ports, rx_ports, title):
    """Subcircuit: tx transformer, modal delay lines, fitted networks
    between the modes, rx transformer."""
    n = fit.bus.lines
    lines = fit.lines
    order = sum(fitting_order(g.fitting) for g in fit.groups)
    out = ruled(f"{name}.sp    {title}")
    out += [f"* Generated by `{GENERATOR}`. Do not edit.",
            f"* Bus {fit.bus.length * 1e3:.3f} mm, stub "
            f"{fit.bus.stub_length * 1e3:g} mm at {fit.bus.stub_offset * 1e3:g} mm "
            f"before rx ending in {fit.bus.stub_load * 1e15:g} fF, model order "
            f"{order}, worst fit error {fit.worst_error:.4f}.",
            "", f".subckt {name} {' '.join(tx_ports + rx_ports)} vss", ""]
    near = [f"near{k}" for k in range(n)]
    far = [f"far{k}" for k in range(n)]
    out += ruled("Modal transformer, tx")
    out += transformer(tx_ports, [f"mode{k}" for k in range(n)], lines.transform)
    out += [""] + ruled("Modal delay lines")
    for k in range(n):
        out.append(f"Tmode{k} mode{k} vss near{k} vss "
                   f"z0={number(lines.impedances[k])} "
                   f"td={number(lines.delays[k])} rel=10")
    for group in fit.groups:
        modes = group.modes
        label = ", ".join(str(k) for k in modes)
        out += [""] + ruled(f"Fitted network, modes {label}")
        nodes = [near[k] for k in modes] + [far[k] for k in modes]
        z0 = [lines.impedances[k] for k in modes] * 2
        out += fitted_network(nodes, z0, group.fitting)
    out += [""] + ruled("Modal transformer, rx")
    out += transformer(rx_ports, far, lines.transform)
    out += ["", f".ends {name}", ""]
    return "\n".join(out)


def fitted_admittance(fit, f):
    """Nodal admittance (tx, rx) of the fitted channel with its delay lines,
    for comparison with channel_admittance."""
    f = np.asarray(f, dtype=float)
    n = fit.bus.lines
    residual = np.zeros((len(f), 2 * n, 2 * n), dtype=complex)
    for group in fit.groups:
        ports = list(group.modes) + [n + k for k in group.modes]
        for i, row in enumerate(ports):
            for j, column in enumerate(ports):
                residual[:, row, column] = \
                    group.fitting.get_model_response(i, j, f)
    delay = np.ones((len(f), 2 * n), dtype=complex)
    delay[:, :n] = np.exp(-2j * math.pi * f[:, None] * fit.lines.delays)
    scattering = delay[:, :, None] * residual * delay[:, None, :]
    root = np.sqrt(np.concatenate([fit.lines.impedances] * 2))
    eye = np.eye(2 * n)
    modal = np.linalg.solve(eye + scattering, eye - scattering) \
        / root[None, :, None] / root[None, None, :]
    back = np.kron(np.eye(2), np.linalg.inv(fit.lines.transform))
    return back.T @ modal @ back


def fitting_order(fitting):
    return int(sum(1 if p.imag == 0 else 2 for p in fitting.poles))


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pulse:
    amplitude: float = 0.7
    start: float = 100e-12
    width: float = 125e-12
    edge: float = 20e-12

    def centre(self):
        return self.start + self.edge / 2 + self.width / 2

    def spectrum(self, f):
        """Fourier transform of the trapezoid (width at half height)."""
        return (self.amplitude * self.width * np.sinc(f * self.width)
                * np.sinc(f * self.edge)
                * np.exp(-2j * math.pi * f * self.centre()))

    def spice(self):
        flat = self.width - self.edge
        return (f"PULSE(0 {number(self.amplitude)} {number(self.start)} "
                f"{number(self.edge)} {number(self.edge)} {number(flat)} 1)")


def exact_pulse_response(bus, pulse=Pulse(), step=1e-12, span=40e-9,
                         top=100e9, terminations=Terminations(), fit=None,
                         driven=None):
    """Pad voltages of every strip for one pulse on one driver (the middle
    one by default).

    The exact transfer functions to 100 GHz (or, given `fit`, those of the
    fitted channel) times the pulse spectrum, transformed back on a `step`
    grid over a period of `span`. Returns (time, tx_pad, rx_pad) with the
    pads as (len(time), n).
    """
    count = int(round(span / step))
    df = 1 / span
    f = np.arange(count // 2 + 1) * df
    inside = f <= top
    channel = None if fit is None else fitted_admittance(fit, f[inside])
    tx = np.zeros((len(f), bus.lines), dtype=complex)
    rx = np.zeros((len(f), bus.lines), dtype=complex)
    tx[inside], rx[inside] = pad_responses(bus, f[inside], terminations,
                                           driven, channel)
    weight = pulse.spectrum(f)[:, None] / step
    time = np.arange(count) * step
    return (time, np.fft.irfft(tx * weight, n=count, axis=0),
            np.fft.irfft(rx * weight, n=count, axis=0))


def pulse_mismatch(time, reference, time_model, model, peak=None):
    """Worst |model - reference| over the reference's time points, as a
    fraction of `peak` (the reference's peak magnitude by default). The
    model is interpolated linearly and must cover the reference's span."""
    arrays = [np.asarray(a, dtype=float) for a in (time, reference,
                                                     time_model, model)]
    for label, a in zip(("time", "reference", "model time", "model"), arrays):
        if a.ndim != 1 or a.size < 2:
            raise ChannelError(f"pulse {label} must be a 1-D array of two or "
                               "more points")
        if not np.all(np.isfinite(a)):
            raise ChannelError(f"pulse {label} holds NaN or inf")
    time, reference, time_model, model = arrays
    if time.size != reference.size or time_model.size != model.size:
        raise ChannelError("pulse time and value arrays differ in length")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(time_model) <= 0):
        raise ChannelError("pulse time must rise strictly")
    if time_model[0] > time[0] or time_model[-1] < time[-1]:
        raise ChannelError("model waveform does not cover the reference span")
    peak = np.abs(reference).max() if peak is None else peak
    if not (math.isfinite(peak) and peak > 0):
        raise ChannelError(f"pulse peak must be positive, got {peak!r}")
    return float(np.abs(np.interp(time, time_model, model) - reference).max()
                 / peak)


# ----------------------------------------------------------------------------
# Figures, plot and command
# ----------------------------------------------------------------------------

def design():
    """The DQ bus solved for 5.0 dB, and the DQS pair on the same length."""
    dq = solve_length(Bus(lines=3))
    return dq, replace(dq, lines=2)


def strip_impedance(bus):
    """Impedance sqrt(L_ii / C_ii) at 4 GHz of strip n // 2 (the DQ victim)
    with its neighbours at rest, lossless."""
    section = bus.section
    capacitance, capacitance_air = capacitance_matrices(section, bus.lines)
    inductance = np.linalg.inv(capacitance_air) / C0**2
    fraction = ((permittivity(section, MODE_FREQUENCY).real - 1)
                / (section.permittivity - 1))
    filled = capacitance_air + fraction * (capacitance - capacitance_air)
    middle = bus.lines // 2
    return math.sqrt(inductance[middle, middle] / filled[middle, middle])


def figures(bus, fit, prefix):
    """Printable figures of one channel and its fit."""
    pulse = Pulse()
    time, _, rx = exact_pulse_response(bus, pulse)
    _, _, rx_fit = exact_pulse_response(bus, pulse, fit=fit)
    shown = time <= 20e-9
    victim = bus.lines // 2
    _, _, rx_far = exact_pulse_response(bus, pulse, driven=victim - 1)
    result = {
        f"{prefix}_length_mm": bus.length * 1e3,
        f"{prefix}_strip_impedance_ohm": strip_impedance(bus),
        f"{prefix}_loss_4ghz_db": pad_loss_db(bus),
    }
    if bus.lines == 2:
        result[f"{prefix}_differential_loss_4ghz_db"] = differential_loss_db(bus)
    else:
        # the same strip with its neighbours 200 mil away, for comparison
        apart = replace(bus, section=replace(bus.section, spacing=200 * MIL))
        result[f"{prefix}_uncoupled_loss_4ghz_db"] = pad_loss_db(apart)
    result.update({
        f"{prefix}_pulse_peak_mv": rx[:, victim].max() * 1e3,
        f"{prefix}_pulse_delay_ps": (time[np.argmax(rx[:, victim])]
                                     - pulse.centre()) * 1e12,
        f"{prefix}_fext_peak_mv": np.abs(rx_far[:, victim]).max() * 1e3,
        f"{prefix}_fit_order": sum(fitting_order(g.fitting) for g in fit.groups),
        f"{prefix}_fit_worst_error": fit.worst_error,
        f"{prefix}_fit_passivity_excess": max(g.passivity_excess
                                              for g in fit.groups),
        f"{prefix}_fit_pulse_mismatch": pulse_mismatch(
            time[shown], rx[shown, victim], time, rx_fit[:, victim]),
    })
    return result


def write_netlists(folder):
    """Fits both channels and writes their netlists; returns the figures."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ChannelError(f"netlist folder missing: {folder}")
    results = {"isolated_impedance_ohm": isolated_line(Microstrip())[0]}
    for name, bus in zip(("channel_dq", "channel_dqs"), design()):
        spec = NETLISTS[name]
        fit = fit_channel(bus)
        text = spice_netlist(name, fit, spec["tx"], spec["rx"], spec["title"])
        (folder / f"{name}.sp").write_text(text)
        results.update(figures(bus, fit, name.replace("channel_", "")))
    return results


def plot_loss(path):
    """|S| of the DQ bus and its pad-to-pad response to 20 GHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path)
    if not path.parent.is_dir():
        raise ChannelError(f"plot folder missing: {path.parent}")
    bus, _ = design()
    f = np.linspace(10e6, 20e9, 400)
    reference = strip_impedance(bus)
    scattering = admittance_to_s(channel_admittance(bus, f),
                                 np.full(2 * bus.lines, reference))
    _, rx = pad_responses(bus, np.concatenate([[0.0], f]))
    victim = bus.lines // 2
    pad_to_pad = np.abs(rx[1:, victim]) / abs(rx[0, victim])

    def db(x):
        return 20 * np.log10(np.maximum(np.abs(x), 1e-12))

    n = bus.lines
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    axes.plot(f / 1e9, db(scattering[:, n + victim, victim]),
              label="DQ through, S(rx1, tx1)")
    axes.plot(f / 1e9, db(scattering[:, n + victim, victim - 1]),
              label="FEXT, S(rx1, tx0)")
    axes.plot(f / 1e9, db(scattering[:, victim, victim - 1]),
              label="NEXT, S(tx1, tx0)")
    axes.plot(f / 1e9, db(pad_to_pad), "k", label="pad to pad, against DC")
    axes.axvline(4.0, color="grey", linestyle=":")
    axes.annotate(f"4 GHz, -{pad_loss_db(bus):.2f} dB", (4.0, -5.0),
                  xytext=(4.3, -2.5), fontsize=8)
    axes.set_xlim(0, 20)
    axes.set_ylim(-75, 5)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.set_title(f"DQ bus {bus.length * 1e3:.1f} mm, S referred to "
                   f"{reference:.1f} ohm", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower center", ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.channel",
        description="Fits the DQ and DQS channels and writes their netlists "
                    "or the loss plot.")
    parser.add_argument("--write", metavar="FOLDER",
                        help="write channel_dq.sp and channel_dqs.sp here")
    parser.add_argument("--plot", metavar="PNG", help="write the loss plot")
    args = parser.parse_args(argv)
    if not args.write and not args.plot:
        parser.error("give --write FOLDER, --plot PNG or both")
    try:
        if args.write:
            for key, value in write_netlists(args.write).items():
                print(f"{key} = {value:.6g}")
        if args.plot:
            plot_loss(args.plot)
            print(f"plot written to {args.plot}")
    except ChannelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
