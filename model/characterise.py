# ----------------------------------------------------------------------------
# characterise.py    model parameters from block simulations at one corner
# ----------------------------------------------------------------------------
"""Characterises the blocks of the slice at one corner for the bit-by-bit
model and writes the parameters as one JSON file.

    python3 -m model.characterise --corner tt --json model/params/tt.json
"""

import argparse
import ctypes
import json
import math
import os
import re
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from benches import measure, ngspice
from model import channel

ROOT = Path(__file__).resolve().parents[1]
UI_PS = 125.0
PERIOD_PS = 250.0
CODES = 64
BITS = 6
RZQ_OHM = 208.0                 # off-chip, 1 %, no corner spread
STUB_OHM = 20.0                 # off-chip, 1 %, no corner spread
TERMINATION_OHM = 28.0          # Thevenin of two 56 ohm legs, times rscale
PAD_FARAD = 200e-15             # pad and ESD, times cscale
RX_COUPLING_FARAD = 800e-15     # between adjacent DQ RX pads, times cscale
HIGH_FRACTION = 0.518 / 0.700   # pull-up output level over vdd
LOW_FRACTION = 0.182 / 0.700    # pull-down output level over vdd
NOISE_MV = 1.0                  # slicer noise, stated
JITTER_PS = 1.0                 # strobe against data, stated
STATIC_OPTIONS = ".options noopiter gminsteps=0 rshunt=1e9"
# The vref_dac tree passes its tap through high-impedance pass gates, and
# 1 Gohm from every node moved vref by 0.8 to 1.2 mV at tt. Without a shunt
# the operating points at ss_cold did not converge in ten minutes, so the
# vref deck takes 10 Gohm, which converged there and is within 0.1 mV of
# no shunt at tt.
VREF_OPTIONS = ".options noopiter gminsteps=0 rshunt=1e10"
SCHEMA = 1


class CharacterisationError(RuntimeError):
    pass


def single_blas_thread():
    """Holds numpy's OpenBLAS to one thread, as every run on the shared
    machine is held. The environment variables for it act only before
    numpy loads, so the library's own call is made on whatever copy is
    loaded."""
    try:
        maps = Path("/proc/self/maps").read_text()
    except OSError:
        return
    for path in set(re.findall(r"(/\S*openblas\S*\.so\S*)", maps)):
        library = ctypes.CDLL(path)
        for name in ("scipy_openblas_set_num_threads64_",
                     "scipy_openblas_set_num_threads", "openblas_set_num_threads"):
            if hasattr(library, name):
                getattr(library, name)(1)
                break


single_blas_thread()


# ----------------------------------------------------------------------------
# Log and header parsing
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(log, names):
    """Values of `name = number` lines for every name, each printed once.

    A name that is missing, printed twice or followed by something that is
    not a finite number fails, so a garbled or cut log never yields a value.
    """
    found = {}
    pattern = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
    wanted = {name.lower() for name in names}
    for line in log.splitlines():
        match = pattern.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        key = match.group(1).lower()
        if key in found:
            raise CharacterisationError(f"{key} printed twice in the log")
        if not re.fullmatch(NUMBER, match.group(2)):
            raise CharacterisationError(f"{key} = {match.group(2)!r} is not a number")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise CharacterisationError(f"{key} = {value} is not finite")
        found[key] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (" ..." if len(missing) > 4 else "")
        raise CharacterisationError(f"the log holds no value for {shown}")
    return [found[name.lower()] for name in names]


def header_conditions(header):
    """vdd, temperature, rscale, cscale and wire from a corner header.

    The last setting of each wins, as it does in ngspice, so that an
    override appended by the sign-off is honoured.
    """
    values = {}
    for line in header.splitlines():
        text = line.strip()
        match = re.fullmatch(r"\.temp\s+(\S+)", text, re.IGNORECASE)
        if match:
            values["temp"] = match.group(1)
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", text, re.IGNORECASE)
        if match and match.group(1).lower() in ("vdd", "rscale", "cscale", "wire"):
            values[match.group(1).lower()] = match.group(2)
    out = {}
    kit = re.search(r"7nm_(\w+)\.pm", header)
    out["process"] = kit.group(1).lower() if kit else "unknown"
    for key in ("vdd", "temp", "rscale", "cscale", "wire"):
        if key not in values:
            raise CharacterisationError(f"the corner header sets no {key}")
        try:
            out[key] = float(values[key])
        except ValueError:
            raise CharacterisationError(
                f"the corner header gives {key} = {values[key]!r}") from None
    return out


def deskew_code_bits(netlist):
    """Number of code ports of the deskew subcircuit (c0, c1, ...)."""
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        if re.match(r"^\s*\.subckt\s+deskew\s", line, re.IGNORECASE):
            text = line
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
            ports = text.split()[2:]
            codes = [p for p in ports if re.fullmatch(r"c\d+", p)]
            expected = [f"c{k}" for k in range(len(codes))]
            if not codes or codes != expected:
                raise CharacterisationError(
                    f"deskew code ports {codes} are not c0..cN in order")
            if ports != ["in"] + codes + ["ck_even", "ck_odd", "vdd", "vss"]:
                raise CharacterisationError(f"deskew ports {ports} are not "
                                            "in c0..cN ck_even ck_odd vdd vss")
            return len(codes)
    raise CharacterisationError("the netlist holds no .subckt deskew")


def code_levels(code, bits):
    return [(code >> k) & 1 for k in range(bits)]


# ----------------------------------------------------------------------------
# Transient runs
# ----------------------------------------------------------------------------

RETRIED = []
FINE_RUNS = set()


def at_1ps(deck, name):
    smaller, count = re.subn(r"^(\.tran\s+\S+\s+\S+\s+0\s+)\S+", r"\g<1>1p",
                             deck, flags=re.MULTILINE)
    if count != 1:
        raise CharacterisationError(f"{name}: no .tran line to set")
    return smaller


def run_transient(deck, workdir, name):
    """Runs a transient deck; if ngspice stops with "timestep too small",
    runs it once more with a 1 ps step ceiling.

    The kit's gate-current model makes that stop strike at random on an
    inverter driven hard, and a smaller ceiling has cleared it every time
    it was met, so the cheaper ceiling is tried first. At the ff corners
    the strobe and deskew runs stopped at every larger ceiling tried, so
    the runs named in FINE_RUNS start at 1 ps.
    """
    if name in FINE_RUNS:
        return ngspice.run(at_1ps(deck, name), workdir, name)
    try:
        return ngspice.run(deck, workdir, name)
    except ngspice.SimulationError:
        log = Path(workdir, f"{name}.log")
        if not log.is_file() or "timestep too small" not in log.read_text().lower():
            raise
    RETRIED.append(name)
    return ngspice.run(at_1ps(deck, name), workdir, f"{name}_1p")


# ----------------------------------------------------------------------------
# Driver resistance at its output levels
# ----------------------------------------------------------------------------

def driver_deck(header, cells):
    """Whole driver held at each output level, one operating point a code."""
    pins_u = " ".join(f"u{k}" for k in range(BITS))
    pins_d = " ".join(f"d{k}" for k in range(BITS))
    zeros = " ".join(["0"] * BITS)
    lines = ["driver resistance against code", header, cells, STATIC_OPTIONS,
             "Vdd vdd 0 {vdd}",
             f"Vhigh high 0 {{{HIGH_FRACTION:.6f}*vdd}}",
             f"Vlow low 0 {{{LOW_FRACTION:.6f}*vdd}}"]
    lines += [f"Vu{k} u{k} 0 0" for k in range(BITS)]
    lines += [f"Vd{k} d{k} 0 0" for k in range(BITS)]
    lines += [f"Xup 0 0 {pins_u} {zeros} vdd pad_up vdd 0 driver",
              "Vpad_up pad_up high 0",
              f"Xdown vdd vdd {zeros} {pins_d} vdd pad_down vdd 0 driver",
              "Vpad_down pad_down low 0",
              ".control"]
    for code in range(CODES):
        for k, level in enumerate(code_levels(code, BITS)):
            lines.append(f"alter vu{k} dc = {'vdd' if level else 0}")
            lines.append(f"alter vd{k} dc = {'vdd' if level else 0}")
        lines += ["op",
                  f"let up{code} = (v(vdd) - v(pad_up)) / i(vpad_up)",
                  f"let down{code} = -v(pad_down) / i(vpad_down)",
                  f"print up{code} down{code}"]
    lines += [f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_tables(header, cells, workdir):
    log = ngspice.run(driver_deck(header, cells), workdir, "driver")
    up = printed_values(log, [f"up{c}" for c in range(CODES)])
    down = printed_values(log, [f"down{c}" for c in range(CODES)])
    return check_resistances(up, "pull-up"), check_resistances(down, "pull-down")


def check_resistances(ohms, side):
    ohms = np.asarray(ohms, dtype=float)
    if ohms.shape != (CODES,) or np.any(ohms <= 0):
        raise CharacterisationError(f"{side}: a code drew no current or the "
                                    "wrong sign")
    if np.any(np.diff(ohms) >= 0):
        raise CharacterisationError(f"{side}: resistance does not fall with code")
    return ohms


# ----------------------------------------------------------------------------
# Vref table
# ----------------------------------------------------------------------------

def vref_deck(header, cells):
    lines = ["vref_dac against code", header, cells, VREF_OPTIONS,
             "Vdd vdd 0 {vdd}"]
    lines += [f"Vc{k} c{k} 0 0" for k in range(BITS)]
    lines += ["Xdac c0 c1 c2 c3 c4 c5 vref vdd 0 vref_dac", ".control"]
    for code in range(CODES):
        for k, level in enumerate(code_levels(code, BITS)):
            lines.append(f"alter vc{k} dc = {'vdd' if level else 0}")
        lines += ["op", f"let vref{code} = v(vref)", f"print vref{code}"]
    lines += [f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vref_table(header, cells, workdir):
    log = ngspice.run(vref_deck(header, cells), workdir, "vref")
    volts = np.array(printed_values(log, [f"vref{c}" for c in range(CODES)]))
    if np.any(np.diff(volts) <= 0):
        raise CharacterisationError("vref does not rise with code")
    return volts


# ----------------------------------------------------------------------------
# zq_replica levels
# ----------------------------------------------------------------------------

def zq_level_deck(header, cells, phase, pu_code=0):
    """zq_replica with RZQ at zq and the clock low, one operating point for
    every code of the phase's searched side. Phase 0 steps the pull-up
    code; phase 1 steps the pull-down code against the pull-up replica at
    pu_code."""
    pins = " ".join(f"u{k}" for k in range(BITS)) + " " + \
        " ".join(f"d{k}" for k in range(BITS))
    lines = [f"zq_replica levels, phase {phase}", header, cells, STATIC_OPTIONS,
             "Vdd vdd 0 {vdd}", "Vclk clk 0 0",
             f"Vphase phase 0 {'{vdd}' if phase else 0}", "Vswap swap 0 0",
             f"Rzq zq 0 {RZQ_OHM:g}", f"Czq zq 0 {{{PAD_FARAD:g}*cscale}}",
             "Cout out 0 2f"]
    fixed = code_levels(pu_code, BITS)
    for k in range(BITS):
        up = "{vdd}" if phase == 1 and fixed[k] else "0"
        lines += [f"Vu{k} u{k} 0 {up}", f"Vd{k} d{k} 0 0"]
    lines += [f"Xzq zq {pins} phase swap clk out vdd 0 zq_replica", ".control"]
    swept = "vu" if phase == 0 else "vd"
    for code in range(CODES):
        for k, level in enumerate(code_levels(code, BITS)):
            lines.append(f"alter {swept}{k} dc = {'vdd' if level else 0}")
        lines += ["op", f"let sense{code} = v(xzq.sense) - v(xzq.ref_s)",
                  f"print sense{code}"]
    lines += ["let vsupply = v(vdd)", "print vsupply",
              f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def zq_levels(header, cells, workdir, phase, pu_code=0):
    """Sensed node less ref (V) for every code of one phase, and vdd."""
    log = ngspice.run(zq_level_deck(header, cells, phase, pu_code), workdir,
                      f"zq_levels_{phase}")
    values = printed_values(log, [f"sense{c}" for c in range(CODES)] + ["vsupply"])
    sense = np.array(values[:-1])
    # a stronger pull-up lifts zq, a stronger pull-down lowers mid
    steps = np.diff(sense)
    if (phase == 0 and np.any(steps <= 0)) or (phase == 1 and np.any(steps >= 0)):
        raise CharacterisationError(f"zq phase {phase}: the sensed node is not "
                                    "monotonic in code")
    return sense, values[-1]


def replica_resistances(sense_up, sense_down, pu_code, vdd):
    """Pull-up and pull-down replica resistances near vdd/2.

    Phase 0 divides vdd between the pull-up and RZQ, so the pull-up at each
    code follows from zq. Phase 1 divides vdd between the pull-up at pu_code
    and the pull-down, so the pull-down follows from mid and that pull-up.
    The reference is vdd/2, as the equal divider in zq_replica sets it.
    """
    zq = vdd / 2 + np.asarray(sense_up, dtype=float)
    mid = vdd / 2 + np.asarray(sense_down, dtype=float)
    if np.any(zq <= 0) or np.any(zq >= vdd) or np.any(mid <= 0) or np.any(mid >= vdd):
        raise CharacterisationError("a replica level lies outside the supplies")
    pull_up = RZQ_OHM * (vdd - zq) / zq
    pull_down = pull_up[pu_code] * mid / (vdd - mid)
    return pull_up, pull_down


def balance_code(sense, clear_when_above):
    """Code an ideal comparator's search finds: the highest code whose trial
    bit would be kept."""
    keep = (np.asarray(sense) > 0) != clear_when_above
    if not np.any(keep):
        return 0
    return int(np.max(np.nonzero(keep)[0]))


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

CHANNEL_STEP = 1e-12
CHANNEL_SPAN = 40e-9
STEP_KEEP_PS = 12000            # kept of each step response
SOURCE_EDGE = 20e-12            # driver source edge, 0 to 100 %
SOURCE_START = 100e-12


def pad_levels(pull_up, pull_down, vdd, rscale):
    """DC levels at the RX pad for a one and a zero, and the rest level."""
    term = TERMINATION_OHM * rscale
    rest = vdd / 2
    high = rest + (vdd - rest) * term / (term + STUB_OHM + pull_up)
    low = rest - rest * term / (term + STUB_OHM + pull_down)
    return high, low, rest


def channel_steps(driver_ohm, rscale, cscale):
    """Step responses at the RX pads on a 1 ps grid, unit DC gain.

    A source step of 20 ps behind the driver resistance starts at
    SOURCE_START and crosses mid-level SOURCE_START + 10 ps later, the
    launch time of the responses. through is the middle strip's own pad,
    neighbour the middle pad when an outer strip steps, strobe_self and
    strobe_other the pads of the pair when strip 0 steps. The DQ RX pads
    carry the crosstalk compensation capacitors and the strobe pads none.
    """
    dq, dqs = channel.design()
    strobe_terms = channel.Terminations(driver=driver_ohm, stub_resistor=STUB_OHM,
                                        termination=TERMINATION_OHM * rscale,
                                        pad=PAD_FARAD * cscale)
    data_terms = replace(strobe_terms, rx_coupling=RX_COUPLING_FARAD * cscale)
    width = CHANNEL_SPAN / 2
    pulse = channel.Pulse(amplitude=1.0, start=SOURCE_START, width=width,
                          edge=SOURCE_EDGE)
    keep = int(STEP_KEEP_PS)
    out = {"launch_ps": (SOURCE_START + SOURCE_EDGE / 2) * 1e12,
           "strip_impedance_ohm": channel.strip_impedance(dq),
           "length_mm": dq.length * 1e3}
    for name, bus, driven, listen, terms in (
            ("through", dq, 1, 1, data_terms),
            ("neighbour", dq, 0, 1, data_terms),
            ("strobe_self", dqs, 0, 0, strobe_terms),
            ("strobe_other", dqs, 0, 1, strobe_terms)):
        _, rx_gain = channel.pad_responses(bus, [0.0], terms)
        gain = float(abs(rx_gain[0, bus.lines // 2]))
        _, _, rx = channel.exact_pulse_response(
            bus, pulse, CHANNEL_STEP, CHANNEL_SPAN, terminations=terms,
            driven=driven)
        # the slow tail of the pulse's far edge wraps round the transform
        # and lifts the start by about 0.3 %, which is taken off
        out[name] = (rx[:keep, listen] - rx[0, listen]) / gain
    for name in ("through", "strobe_self"):
        if abs(out[name][-1] - 1) > 0.01:
            raise CharacterisationError(f"the {name} step has not settled "
                                        f"within {keep} ps ({out[name][-1]:.4f})")
    return out


def pulse_from_step(step, width=int(UI_PS)):
    """Response to one UI, from a step response on a 1 ps grid."""
    step = np.asarray(step, dtype=float)
    pulse = step.copy()
    pulse[width:] -= step[:-width]
    return pulse


def crossing_time(wave, level, start=0):
    """First index (interpolated) at which wave rises through level at or
    after index start."""
    wave = np.asarray(wave, dtype=float)
    above = np.nonzero(wave[start:] >= level)[0]
    if above.size == 0 or above[0] + start == 0:
        raise CharacterisationError("the response never crosses its level")
    i = above[0] + start
    return i - 1 + (level - wave[i - 1]) / (wave[i] - wave[i - 1])


def pad_waveform(steps, levels, launch_ps, time_ps, rest, coupled=False):
    """Pad voltage for a stream of slot levels, by step superposition.

    levels[n] is the DC level for slot n, whose step response starts at
    launch_ps[n]; before slot 0 the stream holds levels[0], which a coupled
    path (a neighbour's pad) does not pass at DC.
    """
    levels = np.asarray(levels, dtype=float)
    time_ps = np.asarray(time_ps, dtype=float)
    out = np.full(time_ps.shape, 0.0 if coupled else levels[0] - rest)
    changes = np.nonzero(np.diff(levels))[0] + 1
    span = len(steps) - 1
    for n in changes:
        tau = time_ps - launch_ps[n]
        inside = np.clip(tau, 0, span)
        value = np.interp(inside, np.arange(len(steps)), steps)
        out += (levels[n] - levels[n - 1]) * np.where(tau < 0, 0.0, value)
    return out + rest


def thevenin_source(pad, time_ps, rest, source_ohm, term_ohm, pad_farad):
    """Open-circuit voltage behind source_ohm that gives the pad waveform
    at a pad loaded by the termination and its capacitance."""
    slope = np.gradient(pad, time_ps * 1e-12)
    current = (pad - rest) / term_ohm + pad_farad * slope
    return pad + source_ohm * current


def pwl_points(time_ps, volts, tolerance=2e-4):
    """Indices of a piecewise-linear subset of a waveform that stays within
    tolerance (V) of every sample. Each PWL corner is a breakpoint that
    ngspice must land on, so fewer corners mean far fewer time steps."""
    time_ps = np.asarray(time_ps, dtype=float)
    volts = np.asarray(volts, dtype=float)
    keep = [0]
    start = 0
    end = 2
    while end < time_ps.size:
        span = slice(start, end + 1)
        line = np.interp(time_ps[span], [time_ps[start], time_ps[end]],
                         [volts[start], volts[end]])
        if np.max(np.abs(line - volts[span])) > tolerance:
            keep.append(end - 1)
            start = end - 1
        end += 1
    keep.append(time_ps.size - 1)
    return np.array(keep)


def pwl_source(name, node, time_ps, volts, tolerance=2e-4):
    """Behavioural source that follows a waveform. Its pwl() corners, unlike
    those of a PWL voltage source, are no breakpoints, which cut the time
    steps of the strobe run by a factor of three."""
    index = pwl_points(time_ps, volts, tolerance)
    points = ",".join(f"{time_ps[i] * 1e-12:.5e},{volts[i]:.6f}" for i in index)
    # pwl() extends its last segment, so the waveform ends on a flat one
    points += f",{(time_ps[-1] + 1000) * 1e-12:.5e},{volts[-1]:.6f}"
    return f"B{name} {node} 0 V = pwl(time, {points})"


def convolve_grid(signal, response, grid_ps):
    """Signal on a 1 ps grid through a response sampled every grid_ps
    (continuous impulse response in 1/ps), on the same 1 ps grid."""
    fine = np.interp(np.arange(0, len(response) * grid_ps),
                     np.arange(len(response)) * grid_ps, response)
    return np.convolve(signal, fine)[:len(signal)]


def trimmed(tables, floor=1e-5):
    """Common span of responses where any of them exceeds floor of its peak."""
    start, stop = None, 0
    for table in tables:
        big = np.nonzero(np.abs(table) > floor * np.abs(table).max())[0]
        first, last = int(big[0]), int(big[-1]) + 1
        start = first if start is None else min(start, first)
        stop = max(stop, last)
    return start, stop


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    """Times at which wave passes level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise CharacterisationError("crossings need matching 1-D waveforms")
    if rising:
        index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.nonzero((wave[:-1] > 0) & (wave[1:] <= 0))[0]
    w0, w1 = wave[index], wave[index + 1]
    return time[index] - w0 * (time[index + 1] - time[index]) / (w1 - w0)


def paired_from_rest(launch, arrive, due_by):
    """Delay of the k-th arriving edge from the k-th launched edge.

    The path starts at rest, so edges pair by their index. Every edge
    launched before due_by must have arrived, and no edge may arrive
    without a launch or before it.
    """
    launch = np.sort(np.asarray(launch, dtype=float))
    arrive = np.sort(np.asarray(arrive, dtype=float))
    try:
        delays = measure.paired_delays(launch, arrive)
    except measure.MeasureError as error:
        raise CharacterisationError(str(error)) from None
    due = int(np.sum(launch < due_by))
    if arrive.size < due:
        raise CharacterisationError(f"{due - arrive.size} of {due} launched "
                                    "edges never arrived")
    return delays


def latest_before(reference, times, longest):
    """For each time, the delay since the latest reference edge before it,
    which must lie within longest; also the reference's index."""
    reference = np.sort(np.asarray(reference, dtype=float))
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(reference, times) - 1
    if np.any(index < 0):
        raise CharacterisationError("an edge comes before every reference edge")
    delays = times - reference[index]
    if np.any(delays > longest):
        raise CharacterisationError(f"an edge comes {delays.max() * 1e12:.0f} ps "
                                    "after its reference edge")
    return delays, index


# ----------------------------------------------------------------------------
# Strobe to data, one run with pad-shaped waveforms
# ----------------------------------------------------------------------------

BENCH_GATES = """
.subckt model_gate in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
Cw out vss {wire*0.15f}
.ends model_gate

.subckt model_buffer in out vdd vss
Rs   in gate 200
Nn1  mid gate vss vss nmos_lvt l=20n nfin=4
Np1  mid gate vdd vdd pmos_lvt l=20n nfin=4
Nn2  out mid vss vss nmos_lvt l=20n nfin=8
Np2  out mid vdd vdd pmos_lvt l=20n nfin=8
Cw1  mid vss {wire*0.15f}
Cw2  out vss {wire*0.15f}
.ends model_buffer
"""

STROBE_RUN = {"first_pad_ps": 500.0, "reset_release_ps": 300.0, "pairs": 6,
              "tail_ps": 400.0, "deskew_cin": "2f", "tree_bits": 7}
STROBE_PROBES = ["pad_p", "pad_n", "pad_d", "vref", "outp", "outn", "ck_even",
                 "ck_odd", "q_even", "q_odd", "q0", "q1", "q2", "q3", "rx_clk2"]


def strobe_stimulus(steps, high, low, rest, pattern):
    """Pad waveforms of the strobe pair and the data pin for one burst.

    The pair is static (p low) and then sends 1010 for STROBE_RUN pairs;
    the data pin sends `pattern` on the same slots, edge aligned at the
    transmitter as the strobe serialisers are. Returns the time grid (ps),
    the launch times of the slots and the three pad waveforms.
    """
    pairs = STROBE_RUN["pairs"]
    lead = 40                                   # static slots before the burst
    slots = lead + 2 * pairs + 8
    flight = crossing_time(steps["through"], 0.5) - steps["launch_ps"]
    first_launch = STROBE_RUN["first_pad_ps"] - flight
    launch = first_launch + UI_PS * (np.arange(slots) - lead)
    strobe = np.zeros(slots, dtype=int)
    strobe[lead:lead + 2 * pairs:2] = 1
    data = np.zeros(slots, dtype=int)
    data[lead:lead + len(pattern)] = pattern[:slots - lead]

    stop = STROBE_RUN["first_pad_ps"] + 2 * pairs * UI_PS + STROBE_RUN["tail_ps"]
    time_ps = np.arange(0.0, stop + 1.0)
    def level(bits):
        return np.where(bits == 1, high, low)
    start = launch - steps["launch_ps"]
    pad_p = (pad_waveform(steps["strobe_self"], level(strobe), start, time_ps, rest)
             + pad_waveform(steps["strobe_other"], level(1 - strobe), start, time_ps,
                            rest, coupled=True) - rest)
    pad_n = (pad_waveform(steps["strobe_self"], level(1 - strobe), start, time_ps, rest)
             + pad_waveform(steps["strobe_other"], level(strobe), start, time_ps,
                            rest, coupled=True) - rest)
    pad_d = pad_waveform(steps["through"], level(data), start, time_ps, rest)
    return time_ps, launch, strobe, data, pad_p, pad_n, pad_d


def strobe_deck(header, cells, code_bits, sources, vref_level, stop_ps, source_ohm,
                data_path):
    codes = " ".join(["0"] * code_bits)
    release = STROBE_RUN["reset_release_ps"] * 1e-12
    probes = " ".join(f"v({p})" for p in STROBE_PROBES)
    return "\n".join([
        "strobe to data timing, pad-shaped waveforms", header, cells, BENCH_GATES,
        ".options rshunt=1e9",
        "Vsup vdd 0 pwl(0 0 50p {vdd})",
        sources["p"], f"Rsp src_p pad_p {source_ohm:.3f}",
        sources["n"], f"Rsn src_n pad_n {source_ohm:.3f}",
        sources["d"], f"Rsd src_d pad_d {source_ohm:.3f}",
        "Cpad_p pad_p 0 {200f*cscale}", "Cpad_n pad_n 0 {200f*cscale}",
        "Cpad_d pad_d 0 {200f*cscale}",
        "Xterm_p pad_p vdd vdd 0 termination", "Xterm_n pad_n vdd vdd 0 termination",
        "Xterm_d pad_d vdd vdd 0 termination",
        "Xsrx pad_p pad_n vdd strobe_tree vdd 0 strobe_rx",
        "Cw_tree strobe_tree 0 {wire*20f}",
        f".param deskew_cin={STROBE_RUN['deskew_cin']}",
        f"Ctree_bits strobe_tree 0 {{{STROBE_RUN['tree_bits']}*deskew_cin}}",
        f"Xdsk strobe_tree {codes} ck_even ck_odd vdd 0 deskew",
        f"Vvr vr_src 0 {vref_level:.6f}", "Rvr vr_src vref 10k", "Cvr vref 0 1p",
        "Xctle pad_d vref outp outn vdd vdd 0 ctle",
        "Xse outp outn ck_even q_even qb_even vdd 0 slicer",
        "Xso outp outn ck_odd q_odd qb_odd vdd 0 slicer",
        "Xdmx q_even q_odd ck_even reset q0 q1 q2 q3 rx_clk2 vdd 0 demux",
        "Xl0 q0 l0 vdd 0 model_gate", "Xl1 q1 l1 vdd 0 model_gate",
        "Xl2 q2 l2 vdd 0 model_gate", "Xl3 q3 l3 vdd 0 model_gate",
        "Xlck rx_clk2 lck vdd 0 model_gate",
        f"Vrs rs_src 0 pwl(0 0 50p {{vdd}} {release:.4e} {{vdd}} "
        f"{release + 20e-12:.4e} 0)",
        "Xbrs rs_src reset vdd 0 model_buffer",
        f".ic v(vref)={vref_level:.6f}",
        f".tran 1p {stop_ps * 1e-12:.5e} 0 2p uic", f".save {probes}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {data_path} {probes}",
        f"echo {ngspice.DONE_MARK}", ".endc", ".end"]) + "\n"


def strobe_timing(wave, launch, strobe, vdd, release_ps):
    """Launch-to-clock delays of the strobe edges, indexed from rest, and
    the demux timing, from the strobe run's waveforms (time in s)."""
    t = wave["time"] * 1e12
    half = vdd / 2
    tail = t[-1] - STROBE_RUN["tail_ps"] / 2
    changes = np.nonzero(np.diff(np.concatenate([[0], strobe])))[0]
    rise_launch = launch[changes[strobe[changes] == 1]]
    fall_launch = launch[changes[strobe[changes] == 0]]
    pad = wave["pad_p"] - wave["pad_n"]
    first_pad = crossings(t, pad, 0.0, True)[0]

    def after_first(edges):
        return edges[edges > first_pad]

    ck_even_rise = after_first(crossings(t, wave["ck_even"], half, True))
    ck_odd_rise = after_first(crossings(t, wave["ck_odd"], half, True))
    ck_even_fall = after_first(crossings(t, wave["ck_even"], half, False))
    due = tail - 400 - (first_pad - rise_launch[0])
    rise = paired_from_rest(rise_launch, ck_even_rise, due)
    fall = paired_from_rest(fall_launch, ck_odd_rise, due)
    pairs = min(rise.size, fall.size)
    table = np.stack([rise[:pairs], fall[:pairs]], axis=1)
    pad_rise = paired_from_rest(rise_launch, crossings(t, pad, 0.0, True), due)
    pad_fall = paired_from_rest(fall_launch, crossings(t, pad, 0.0, False), due)

    # demux: rx_clk2 rises on the even clock's falls 2, 4, ... after reset
    falls = ck_even_fall[ck_even_fall > release_ps]
    clk2 = crossings(t, wave["rx_clk2"], half, True)
    clk2 = clk2[clk2 > release_ps]
    if clk2.size < 3:
        raise CharacterisationError(f"the demux gave {clk2.size} rx_clk2 edges")
    clk2_delay, which = latest_before(falls, clk2, PERIOD_PS)
    if not np.all(which % 2 == 1):
        raise CharacterisationError("rx_clk2 does not rise on the even clock's "
                                    f"falls 2, 4, ... (falls {which + 1})")
    q_changes = np.concatenate([np.concatenate([
        crossings(t, wave[f"q{k}"], half, True),
        crossings(t, wave[f"q{k}"], half, False)]) for k in range(4)])
    q_changes = q_changes[q_changes > falls[0]]
    q_delay, which_q = latest_before(falls, q_changes, PERIOD_PS)
    if q_changes.size and not np.all(which_q % 2 == 0):
        raise CharacterisationError("q0 to q3 change away from the even "
                                    "clock's falls 1, 3, ...")

    # nibble order against the slicers' own decisions
    instants = np.sort(np.concatenate([ck_even_rise, ck_odd_rise]))
    settle = 100.0
    instants = instants[instants + settle < t[-1]]
    is_even = np.isin(instants, ck_even_rise)
    decided = np.where(is_even, np.interp(instants + settle, t, wave["q_even"]),
                       np.interp(instants + settle, t, wave["q_odd"])) > half
    checked = 0
    for edge in clk2:
        j = int(np.searchsorted(instants, edge - clk2_delay.min() + 1.0)) - 1
        if j < 7 or is_even[j]:
            continue
        expected = decided[j - 7:j - 3]
        got = np.array([np.interp(edge - 20.0, t, wave[f"q{k}"]) > half
                        for k in range(4)])
        if not np.array_equal(expected, got):
            raise CharacterisationError(
                f"the nibble at rx_clk2 {edge:.0f} ps holds {got.astype(int)}, "
                f"the slicers decided {expected.astype(int)}")
        checked += 1
    if checked == 0:
        raise CharacterisationError("no rx_clk2 nibble could be checked")
    return {"edge_delay_ps": table.tolist(),
            "pad_to_clock_ps": [float(np.mean(rise[-3:] - pad_rise[-3:])),
                                float(np.mean(fall[-3:] - pad_fall[-3:]))],
            "pad_crossing_ps": [float(np.mean(pad_rise[-3:])),
                                float(np.mean(pad_fall[-3:]))],
            "clk2_delay_ps": float(np.mean(clk2_delay)),
            "q_delay_ps": float(np.max(q_delay)) if q_changes.size else 0.0,
            "nibbles_checked": checked}


def strobe_run(header, cells, conditions, steps, pull_up, pull_down, vref_level,
               workdir):
    vdd, rscale, cscale = (conditions[k] for k in ("vdd", "rscale", "cscale"))
    high, low, rest = pad_levels(pull_up, pull_down, vdd, rscale)
    pattern = [1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1,
               1, 1]
    time_ps, launch, strobe, data, pad_p, pad_n, pad_d = strobe_stimulus(
        steps, high, low, rest, pattern)
    source = steps["strip_impedance_ohm"]
    term = TERMINATION_OHM * rscale
    cap = PAD_FARAD * cscale
    sources = {name: pwl_source(f"s{name}", f"src_{name}", time_ps,
                                thevenin_source(pad, time_ps, rest, source, term, cap))
               for name, pad in (("p", pad_p), ("n", pad_n), ("d", pad_d))}
    data_path = Path(workdir) / "strobe.txt"
    deck = strobe_deck(header, cells, deskew_code_bits(cells), sources, vref_level,
                       time_ps[-1], source, data_path.name)
    run_transient(deck, workdir, "strobe")
    wave = ngspice.read_wrdata(data_path, ["time"] + STROBE_PROBES)
    timing = strobe_timing(wave, launch, strobe, vdd,
                           STROBE_RUN["reset_release_ps"])
    return timing, wave, (time_ps, launch, data, pad_d)


# ----------------------------------------------------------------------------
# CTLE with both slicers clocked
# ----------------------------------------------------------------------------
# The slicers' clocks run 2 ps a period slower than the data, so their
# clock crossings sweep from about 55 ps before a data transition to the
# transition over the run, which places their aperture: the StrongARM
# samples well after its clock crosses vdd/2. The data toggles at three
# boundaries in four, so that most decisions in the sweep see a transition,
# and stays random enough to tell the two slicers' kickback apart.

CTLE_RUN = {"periods": 28, "period_ps": 252.0, "first_clock_ps": 400.0,
            "lead_ps": 78.0, "toggle": 0.75, "grid_ps": 2.0,
            "memory_ps": 500.0, "switch_ps": 40.0, "settle_ps": 100.0}
CTLE_PROBES = ["pad_d", "vref", "outp", "outn", "ck_even", "ck_odd", "q_even",
               "q_odd"]
CLOCK_CELL = """
.subckt model_clock in out vdd vss
Rs   in gate 200
Nn1  mid gate vss vss nmos_lvt l=20n nfin=8
Np1  mid gate vdd vdd pmos_lvt l=20n nfin=10
Nn2  out mid vss vss nmos_lvt l=20n nfin=16
Np2  out mid vdd vdd pmos_lvt l=20n nfin=20
Cw1  mid vss {wire*0.15f}
Cw2  out vss {wire*0.15f}
.ends model_clock
"""


def ctle_stimulus(steps, high, low, rest, seed=7):
    """Pad waveform of random data on the UI grid, and the even clock's
    source edges, which start lead_ps before a data transition reaches
    the pad and fall back 2 ps a period."""
    run = CTLE_RUN
    flight = crossing_time(steps["through"], 0.5) - steps["launch_ps"]
    stop = run["first_clock_ps"] + run["periods"] * run["period_ps"] + 300.0
    slots = int(stop / UI_PS) + 60
    rng = np.random.default_rng(seed)
    toggles = rng.random(slots) < run["toggle"]
    bits = np.cumsum(toggles) % 2
    bits[:40] = 0
    first_data = run["first_clock_ps"] + run["lead_ps"]
    # slot 40 reaches the pad at first_data
    launch = first_data - flight + UI_PS * (np.arange(slots) - 40)
    time_ps = np.arange(0.0, stop + 1.0)
    pad = pad_waveform(steps["through"], np.where(bits == 1, high, low),
                       launch - steps["launch_ps"], time_ps, rest)
    return time_ps, pad


def ctle_deck(header, cells, source, vref_level, stop_ps, source_ohm, data_path):
    run = CTLE_RUN
    period = run["period_ps"] * 1e-12
    first = run["first_clock_ps"] * 1e-12
    probes = " ".join(f"v({p})" for p in CTLE_PROBES)
    high = period / 2 - 20e-12
    return "\n".join([
        "CTLE with both slicers clocked", header, cells, CLOCK_CELL,
        "Vsup vdd 0 pwl(0 0 50p {vdd})",
        source, f"Rsd src_d pad_d {source_ohm:.3f}",
        "Cpad_d pad_d 0 {200f*cscale}",
        "Xterm_d pad_d vdd vdd 0 termination",
        f"Vvr vr_src 0 {vref_level:.6f}", "Rvr vr_src vref 10k", "Cvr vref 0 1p",
        "Xctle pad_d vref outp outn vdd vdd 0 ctle",
        # each clock source is inverted twice, so ck_even rises with its source
        f"Vce ce_src 0 pulse(0 {{vdd}} {first - 10e-12:.5e} 20p 20p {high:.5e} "
        f"{period:.5e})",
        f"Vco co_src 0 pulse({{vdd}} 0 {first - 10e-12:.5e} 20p 20p {high:.5e} "
        f"{period:.5e})",
        "Xce ce_src ck_even vdd 0 model_clock", "Xco co_src ck_odd vdd 0 model_clock",
        "Cw_ck_even ck_even 0 {wire*0.5f}", "Cw_ck_odd ck_odd 0 {wire*0.5f}",
        "Xse outp outn ck_even q_even qb_even vdd 0 slicer",
        "Xso outp outn ck_odd q_odd qb_odd vdd 0 slicer",
        f".ic v(vref)={vref_level:.6f}",
        f".tran 1p {stop_ps * 1e-12:.5e} 0 2p uic", f".save {probes}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {data_path} {probes}",
        f"echo {ngspice.DONE_MARK}", ".endc", ".end"]) + "\n"


def slicer_decisions(time_ps, clock, q, half, settle_ps):
    """Clock crossings and the decision read settle_ps after each."""
    edges = crossings(time_ps, clock, half, True)
    edges = edges[(edges > CTLE_RUN["first_clock_ps"] - 50)
                  & (edges + settle_ps < time_ps[-1])]
    return edges, (np.interp(edges + settle_ps, time_ps, q) > half).astype(int)


def last_decision(time_ps, edges, decisions, switch_ps):
    """+1 or -1 for the latest decision in force at each time, counted
    from switch_ps after its clock edge; 0 before the first."""
    index = np.searchsorted(edges + switch_ps, time_ps, side="right") - 1
    signs = np.where(np.asarray(decisions) == 1, 1.0, -1.0)
    return np.where(index >= 0, signs[np.maximum(index, 0)], 0.0)


CURVE_MV = (-150, -100, -50, -25, 0, 25, 50, 100, 150)


def ctle_curve_deck(header, cells, vdd):
    """The CTLE's static transfer, pad stepped about vref by operating
    points. The slicers are left out, since at DC they draw nothing."""
    lines = ["CTLE static transfer", header, cells, STATIC_OPTIONS,
             "Vdd vdd 0 {vdd}", "Vref vref 0 {vdd/2}", "Vpad pad 0 {vdd/2}",
             "Xctle pad vref outp outn vdd vdd 0 ctle", ".control"]
    for k, mv in enumerate(CURVE_MV):
        lines += [f"alter vpad dc = {vdd / 2 + mv * 1e-3:.6f}", "op",
                  f"let out{k} = v(outp) - v(outn)",
                  f"let in{k} = v(pad) - v(vref)", f"print out{k} in{k}"]
    lines += [f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ctle_curve(header, cells, vdd, workdir):
    """Cubic through the static transfer: [a0, a1, a2, a3], y = sum a_k x^k."""
    log = ngspice.run(ctle_curve_deck(header, cells, vdd), workdir, "ctle_curve")
    names = [f"out{k}" for k in range(len(CURVE_MV))] + \
        [f"in{k}" for k in range(len(CURVE_MV))]
    values = np.array(printed_values(log, names))
    out, inp = values[:len(CURVE_MV)], values[len(CURVE_MV):]
    if np.any(np.diff(out) <= 0):
        raise CharacterisationError("the CTLE's output does not rise with the pad")
    coefficients = np.polynomial.polynomial.polyfit(inp, out, 3)
    worst = np.max(np.abs(np.polynomial.polynomial.polyval(inp, coefficients) - out))
    return coefficients, float(worst)


def fit_ctle(time_ps, x, y, even_edges, even_bits, odd_edges, odd_bits, curve,
             smooth=3e-3, kick_smooth=0.05, rounds=4):
    """Least-squares CTLE response and kickback from the clocked run.

    y(t) = F(u(t)) + k_c(phase) + k_e(phase) d_e(t) + k_o(phase) d_o(t)
           + k_u(phase) u(t)
    u(t) = sum_j g_j x(t - j grid) grid
    F is the static transfer (a cubic from the operating points), so g
    has unit DC gain by construction of F. The phase is taken from the
    latest even clock edge, and d_e, d_o are the last decisions of the two
    slicers; k_u, of zero mean, carries the part of the kickback that
    follows the signal.
    g is held smooth by a penalty on its second difference, because the
    band-limited pad signal leaves its highest frequencies undetermined,
    and is found by Gauss-Newton steps from zero. Returns g (1/ps), the
    kickback tables (k_c less its mean), the mean kickback and the rms
    residual.
    """
    run = CTLE_RUN
    grid = run["grid_ps"]
    taps = int(run["memory_ps"] / grid)
    bins = int(round(PERIOD_PS / grid))
    step = int(grid)
    start = int(np.ceil(max(even_edges[0], odd_edges[0]) + run["switch_ps"]))
    rows = np.arange(start, len(time_ps))
    rows = rows[rows >= taps * step]
    if rows.size < 3 * (taps + 4 * bins):
        raise CharacterisationError("the CTLE run is too short for its fit")
    shifted = np.stack([x[rows - j * step] for j in range(taps)], axis=1) * grid
    phase = time_ps[rows] - even_edges[np.searchsorted(even_edges, time_ps[rows],
                                                       side="right") - 1]
    index = np.minimum((phase / grid).astype(int), bins - 1)
    onehot = np.zeros((rows.size, bins))
    onehot[np.arange(rows.size), index] = 1.0
    d_e = last_decision(time_ps[rows], even_edges, even_bits, run["switch_ps"])
    d_o = last_decision(time_ps[rows], odd_edges, odd_bits, run["switch_ps"])
    decided = np.hstack([onehot, onehot * d_e[:, None], onehot * d_o[:, None]])
    target = y[rows]
    scale = np.sqrt(rows.size) * smooth
    width = taps + decided.shape[1] + bins
    bend = np.zeros((taps - 2, width))
    for j in range(taps - 2):
        bend[j, j:j + 3] = (scale, -2 * scale, scale)
    # the kickback tables are held smooth along the phase too, and a
    # table's bins that few rows reach are held near zero
    for block in range(4):
        rows_bend = np.zeros((bins - 2, width))
        for j in range(bins - 2):
            column = taps + block * bins + j
            rows_bend[j, column:column + 3] = (1.0, -2.0, 1.0)
        bend = np.vstack([bend, kick_smooth * np.sqrt(rows.size / bins) * rows_bend])
    slope = np.polynomial.polynomial.polyder(curve)

    g = np.zeros(taps)
    templates = np.zeros(decided.shape[1] + bins)
    for _ in range(rounds):
        u = shifted @ g
        kicks = np.hstack([decided, (onehot - 1 / bins) * u[:, None]])
        residual = target - np.polynomial.polynomial.polyval(u, curve) \
            - kicks @ templates
        weight = np.polynomial.polynomial.polyval(u, slope)
        matrix = np.hstack([shifted * weight[:, None], kicks])
        normal = matrix.T @ matrix + bend.T @ bend
        # a small ridge fixes the templates' free constant
        normal += 1e-6 * np.trace(normal) / normal.shape[0] * np.eye(normal.shape[0])
        current = np.concatenate([g, templates])
        change = np.linalg.solve(normal, matrix.T @ residual - bend.T @ (bend @ current))
        g += change[:taps]
        templates += change[taps:]
    u = shifted @ g
    kicks = np.hstack([decided, (onehot - 1 / bins) * u[:, None]])
    residual = target - np.polynomial.polynomial.polyval(u, curve) - kicks @ templates
    common = templates[:bins]
    return {"response": g, "gain": float(np.sum(g) * grid),
            "kick_mean": float(np.mean(common)), "common": common - np.mean(common),
            "even": templates[bins:2 * bins], "odd": templates[2 * bins:3 * bins],
            "level": templates[3 * bins:] - np.mean(templates[3 * bins:]),
            "rms": float(np.sqrt(np.mean(residual ** 2))),
            "peak": float(np.max(np.abs(target)))}


def ctle_prediction(time_ps, x, fit, curve, even_edges, even_bits, odd_edges,
                    odd_bits):
    """The fitted slicer input on the grid, as the model forms it: the
    response and curve, the CTLE offset and the kickback of decisions
    already in force. Times before the first even edge get the response
    and offset alone."""
    run = CTLE_RUN
    grid = run["grid_ps"]
    g = fit["response"]
    fine = np.interp(np.arange(len(g) * grid), np.arange(len(g)) * grid, g)
    u = np.convolve(x, fine)[:len(x)]
    out = np.polynomial.polynomial.polyval(u, curve) + fit["kick_mean"]
    last = np.searchsorted(even_edges, time_ps, side="right") - 1
    inside = last >= 0
    phase = time_ps[inside] - even_edges[last[inside]]
    bins = len(fit["common"])
    index = np.minimum((phase / grid).astype(int), bins - 1)
    d_e = last_decision(time_ps[inside], even_edges, even_bits, run["switch_ps"])
    d_o = last_decision(time_ps[inside], odd_edges, odd_bits, run["switch_ps"])
    out[inside] += (fit["common"][index] + fit["even"][index] * d_e
                    + fit["odd"][index] * d_o + fit["level"][index] * u[inside])
    return out


def data_timing_error(wave, fit, curve, start_ps):
    """Crossing times of the strobe run's slicer input against the model's.

    The model's input is the pad signal of that run through the fitted
    response and curve. The crossings of both are paired where each lies
    within 20 ps of the other; returns the mean and the largest difference
    (model less run, ps) and their count.
    """
    t = wave["time"] * 1e12
    grid = np.arange(np.ceil(max(t[0], start_ps)), np.floor(t[-1]))
    x = np.interp(grid, t, wave["pad_d"] - wave["vref"])
    y = np.interp(grid, t, wave["outp"] - wave["outn"])
    g = fit["response"]
    step = CTLE_RUN["grid_ps"]
    fine = np.interp(np.arange(len(g) * step), np.arange(len(g)) * step, g)
    model = np.polynomial.polynomial.polyval(np.convolve(x, fine)[:len(x)], curve) \
        + fit["kick_mean"]
    skip = len(fine)
    grid, y, model = grid[skip:], y[skip:], model[skip:]
    differences = []
    for rising in (True, False):
        run = crossings(grid, y, 0.0, rising)
        mine = crossings(grid, model, 0.0, rising)
        for edge in run:
            if mine.size and np.min(np.abs(mine - edge)) < 20.0:
                differences.append(mine[np.argmin(np.abs(mine - edge))] - edge)
    if not differences:
        raise CharacterisationError("no data crossing of the strobe run matched "
                                    "the model's")
    differences = np.array(differences)
    return float(np.mean(differences)), float(differences[np.argmax(
        np.abs(differences))]), int(differences.size)


def fit_aperture(time_ps, y, edges, bits, span=(-10.0, 38.0), step=0.25):
    """Sampling delay after the clock crossing and decision threshold that
    explain the most decisions: decision = y(edge + delay) > threshold.

    Returns the middle of the best run of delays, its threshold and the
    count of decisions left unexplained there.
    """
    delays = np.arange(span[0], span[1] + step / 2, step)
    best = None
    results = []
    for delay in delays:
        level = np.interp(edges + delay, time_ps, y)
        ones, zeros = level[bits == 1], level[bits == 0]
        # threshold between the two classes with the fewest misses
        candidates = np.sort(level)
        misses = [(np.sum(ones <= c) + np.sum(zeros > c), c) for c in
                  np.concatenate([[candidates[0] - 1e-3],
                                  0.5 * (candidates[1:] + candidates[:-1])])]
        miss, threshold = min(misses, key=lambda m: (m[0], abs(m[1])))
        results.append((miss, threshold))
        if best is None or miss < best:
            best = miss
    good = [k for k, (miss, _) in enumerate(results) if miss == best]
    # the longest run of equally good delays
    runs, current = [], [good[0]]
    for k in good[1:]:
        if k == current[-1] + 1:
            current.append(k)
        else:
            runs.append(current)
            current = [k]
    runs.append(current)
    chosen = max(runs, key=len)
    middle = chosen[len(chosen) // 2]
    informative = int(np.sum([abs(np.interp(e + delays[middle], time_ps, y)) < 0.02
                              for e in edges]))
    return {"aperture_ps": float(delays[middle]),
            "threshold_v": float(results[middle][1]), "misses": int(best),
            "spread_ps": float(delays[chosen[-1]] - delays[chosen[0]]),
            "near_decisions": informative}


def ctle_run(header, cells, conditions, steps, pull_up, pull_down, curve, workdir):
    vdd, rscale, cscale = (conditions[k] for k in ("vdd", "rscale", "cscale"))
    high, low, rest = pad_levels(pull_up, pull_down, vdd, rscale)
    time_ps, pad = ctle_stimulus(steps, high, low, rest)
    source_ohm = steps["strip_impedance_ohm"]
    source = pwl_source("sd", "src_d", time_ps,
                        thevenin_source(pad, time_ps, rest, source_ohm,
                                        TERMINATION_OHM * rscale, PAD_FARAD * cscale))
    data_path = Path(workdir) / "ctle.txt"
    run_transient(ctle_deck(header, cells, source, rest, time_ps[-1], source_ohm,
                            data_path.name), workdir, "ctle")
    wave = ngspice.read_wrdata(data_path, ["time"] + CTLE_PROBES)
    t = wave["time"] * 1e12
    grid = np.arange(np.ceil(t[0]), np.floor(t[-1]))
    x = np.interp(grid, t, wave["pad_d"] - wave["vref"])
    y = np.interp(grid, t, wave["outp"] - wave["outn"])
    half = vdd / 2
    even_edges, even_bits = slicer_decisions(t, wave["ck_even"], wave["q_even"], half,
                                             CTLE_RUN["settle_ps"])
    odd_edges, odd_bits = slicer_decisions(t, wave["ck_odd"], wave["q_odd"], half,
                                           CTLE_RUN["settle_ps"])
    fit = fit_ctle(grid, x, y, even_edges, even_bits, odd_edges, odd_bits, curve)
    # the slicers are placed on the model's own slicer input, whose
    # kickback holds only decisions already taken; the recorded input also
    # carries each decision's own kick, which would explain it after the fact
    predicted = ctle_prediction(grid, x, fit, curve, even_edges, even_bits,
                                odd_edges, odd_bits)
    edges = np.concatenate([even_edges, odd_edges])
    bits = np.concatenate([even_bits, odd_bits])
    order = np.argsort(edges)
    aperture = fit_aperture(grid, predicted, edges[order], bits[order])
    return fit, aperture, wave


# ----------------------------------------------------------------------------
# zq_replica comparator threshold for each swap
# ----------------------------------------------------------------------------
# Both chop settings decide side by side on a staircase about the balance
# at the pull-up code found from the operating points. A 20 kohm resistor
# from a stepped source moves zq by a few mV, and the sensed level is read
# from the run just before each clock edge.

ZQ_RUN = {"first_ps": 500.0, "period_ps": 500.0, "inject_ohm": 20e3,
          "targets_mv": (-2.5, 0.0, 2.5), "read_ps": 350.0,
          "change_ps": 100.0, "widen": 4.0}


def zq_threshold_deck(header, cells, pu_code, steps_v, stop_ps):
    run = ZQ_RUN
    first = run["first_ps"]
    times, levels = [0.0], [steps_v[0]]
    for k, level in enumerate(steps_v[1:], start=1):
        change = first + (k - 1) * run["period_ps"] + run["change_ps"]
        times += [change, change + 20.0]
        levels += [levels[-1], level]
    times.append(stop_ps + 1000.0)
    levels.append(levels[-1])
    points = ",".join(f"{t * 1e-12:.5e},{v:.6f}" for t, v in zip(times, levels))
    lines = ["zq_replica threshold for each swap", header, cells,
             "Vsup sup 0 pwl(0 0 50p {vdd})",
             f"Vck ck_src 0 pulse(0 {{vdd}} {(first - 10) * 1e-12:.5e} 20p 20p "
             f"{(run['period_ps'] / 2 - 20) * 1e-12:.5e} {run['period_ps'] * 1e-12:.5e})",
             "Rck ck_src clk 200", "Cclk clk 0 2f",
             f"Binj inj 0 V = pwl(time, {points})"]
    pins = " ".join(f"u{k}" for k in range(BITS)) + " " + \
        " ".join(f"d{k}" for k in range(BITS))
    for k, level in enumerate(code_levels(pu_code, BITS)):
        lines.append(f"Ru{k} {'sup' if level else 0} u{k} 1k")
        lines.append(f"Rd{k} 0 d{k} 1k")
    lines.append("Rphase 0 phase 1k")
    for swap in (0, 1):
        lines += [f"Rswap{swap} {'sup' if swap else 0} swap{swap} 1k",
                  f"Rzq{swap} zq{swap} 0 {RZQ_OHM:g}",
                  f"Czq{swap} zq{swap} 0 {{{PAD_FARAD:g}*cscale}}",
                  f"Rinj{swap} inj zq{swap} {run['inject_ohm']:g}",
                  f"Cout{swap} out{swap} 0 2f",
                  f"Xzq{swap} zq{swap} {pins} phase swap{swap} clk out{swap} sup 0 "
                  "zq_replica",
                  f".ic v(xzq{swap}.sense)={{vdd/2}} v(xzq{swap}.ref_s)={{vdd/2}} "
                  f"v(xzq{swap}.ref)={{vdd/2}}"]
    probes = " ".join(f"v(xzq{s}.sense) v(xzq{s}.ref_s) v(out{s})" for s in (0, 1))
    lines += [f".tran 1p {stop_ps * 1e-12:.5e} 0 3p uic", f".save {probes} v(sup)",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata zq_threshold.txt {probes} v(sup)",
              f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold_from_decisions(levels, answers):
    """Level at which the answers turn from 0 to 1, midway between the
    highest level answered 0 and the lowest answered 1. Answers that are
    not ordered by level, or all alike, fail."""
    levels = np.asarray(levels, dtype=float)
    answers = np.asarray(answers, dtype=int)
    order = np.argsort(levels)
    ordered = answers[order]
    if np.all(ordered == 0) or np.all(ordered == 1):
        raise CharacterisationError("the comparator gave one answer on the whole "
                                    "staircase, so its threshold lies outside it")
    if np.any(np.diff(ordered) < 0):
        raise CharacterisationError("the comparator's answers do not follow "
                                    "the sensed level")
    return 0.5 * (levels[answers == 0].max() + levels[answers == 1].min())


def zq_thresholds(header, cells, pu_code, sense_at_code, vdd, workdir):
    """Comparator threshold (sense - ref, V) for swap 0 and swap 1.

    The sensed level lags the staircase, because the sense node recovers
    slowly from each decision's kickback, so the levels read from the run
    are used. When one swap answers alike on the whole staircase, the run
    is repeated once with the staircase widened.
    """
    try:
        return zq_staircase(header, cells, pu_code, sense_at_code, workdir, 1.0)
    except CharacterisationError as error:
        if "one answer" not in str(error):
            raise
    RETRIED.append("zq_threshold_widened")
    return zq_staircase(header, cells, pu_code, sense_at_code, workdir,
                        ZQ_RUN["widen"])


def zq_staircase(header, cells, pu_code, sense_at_code, workdir, widen):
    run = ZQ_RUN
    share = 1 / (1 + run["inject_ohm"] / (RZQ_OHM / 2))
    steps_v = [(widen * target * 1e-3 - sense_at_code) / share
               for target in run["targets_mv"]]
    count = len(steps_v)
    stop = run["first_ps"] + (count - 1) * run["period_ps"] + run["read_ps"] + 20
    run_transient(zq_threshold_deck(header, cells, pu_code, steps_v, stop), workdir,
                  "zq_threshold")
    names = ["time"] + [f"{n}{s}" for s in (0, 1) for n in ("sense", "ref", "out")] \
        + ["sup"]
    wave = ngspice.read_wrdata(Path(workdir) / "zq_threshold.txt", names)
    t = wave["time"] * 1e12
    edges = run["first_ps"] + run["period_ps"] * np.arange(count)
    out = {}
    for swap in (0, 1):
        level = np.interp(edges - 15.0, t, wave[f"sense{swap}"] - wave[f"ref{swap}"])
        answer = np.interp(edges + run["read_ps"], t, wave[f"out{swap}"])
        supply = np.interp(edges + run["read_ps"], t, wave["sup"])
        if np.any((answer > 0.2 * supply) & (answer < 0.8 * supply)):
            raise CharacterisationError(f"zq swap {swap}: a decision did not "
                                        "resolve")
        out[swap] = threshold_from_decisions(level, (answer > supply / 2).astype(int))
        out[f"levels_{swap}"] = level
    return out


# ----------------------------------------------------------------------------
# Deskew delay against code, one stepped transient
# ----------------------------------------------------------------------------
# The line is driven as the strobe tree drives it, through 200 ohm into the
# tree's wire and the other lines' inputs, and loaded by the slicers' clock
# pins and the demux clock input. A short probe runs code 0 from rest and
# then the last code, and the sweep steps through the other codes in rising
# order under a running 4 GHz clock. A code is set once the last measured
# edge of the code before has arrived, and its delay is read from the first
# input edge, rising or falling, that leaves at least 220 ps after the step,
# and from the edge after it. Edges that left 120 ps after a step ran up to
# 5 ps off in a trial sweep at tt, and those after 200 ps within 0.1 ps.
# Each window closes 5 % and 25 ps after the arrival expected from a straight
# line between the probe's two codes, a line that every simulated code has
# stayed under at the five corners.

DESKEW_RUN = {"first_rise_ps": 250.0, "settle_ps": 220.0, "guard_ps": 25.0,
              "margin": 1.05, "probe_ps": 1300.0, "code_edge_ps": 20.0}
DESKEW_CHECK_PS = 5.0           # table against its check code, far below a period


def deskew_codes(bits):
    """Codes whose delay is simulated: every eighth of the range and the
    last code, the single low bits below that grid step, the codes with
    all those low bits set in the second and the seventh eighth, and one
    code that checks the table."""
    count = 1 << bits
    stride = count // 8
    grid = list(range(0, count, stride)) + [count - 1]
    singles = [1 << k for k in range(stride.bit_length() - 1)]
    scaled = [2 * stride - 1, 7 * stride - 1]
    checks = [count // 2 + stride // 2 - 1]
    return grid, singles, scaled, checks


def deskew_deck(header, cells, bits, schedule, stop_ps, data_path):
    """Line, loads and code sources for a schedule of (code, start, end)."""
    period = PERIOD_PS * 1e-12
    first = DESKEW_RUN["first_rise_ps"] * 1e-12
    edge = DESKEW_RUN["code_edge_ps"]
    lines = ["deskew delay against code", header, cells, BENCH_GATES,
             ".options rshunt=1e9", "Vsup vdd 0 pwl(0 0 50p {vdd})",
             f"Vck ck_src 0 pulse(0 {{vdd}} {first - 10e-12:.5e} 20p 20p "
             f"{period / 2 - 20e-12:.5e} {period:.5e})",
             "Rck ck_src in 200", "Cw_tree in 0 {wire*20f}",
             f".param deskew_cin={STROBE_RUN['deskew_cin']}",
             f"Ctree_bits in 0 {{{STROBE_RUN['tree_bits']}*deskew_cin}}"]
    for bit in range(bits):
        level = (schedule[0][0] >> bit) & 1
        points = [(0.0, level)]
        for code, start, _ in schedule[1:]:
            new = (code >> bit) & 1
            if new != level:
                points += [(start, level), (start + edge, new)]
                level = new
        text = " ".join(f"{t * 1e-12:.5e} {{{'vdd' if v else 0}}}"
                        for t, v in points)
        lines += [f"Vc{bit} cs{bit} 0 pwl({text})", f"Rc{bit} cs{bit} c{bit} 1k"]
    codes = " ".join(f"c{bit}" for bit in range(bits))
    lines += [f"Xdsk in {codes} ck_even ck_odd vdd 0 deskew",
              # clock pins of the even and odd slicers and of the demux
              "Nse le ck_even 0 0 nmos_lvt l=20n nfin=48",
              "Npe le ck_even vdd vdd pmos_lvt l=20n nfin=28",
              "Nso lo ck_odd 0 0 nmos_lvt l=20n nfin=48",
              "Npo lo ck_odd vdd vdd pmos_lvt l=20n nfin=28",
              "Cw_le le 0 {wire*0.15f}", "Cw_lo lo 0 {wire*0.15f}",
              "Cw_even ck_even 0 {wire*0.5f}", "Cw_odd ck_odd 0 {wire*0.5f}",
              "Xdm ck_even dm vdd 0 model_gate",
              f".tran 1p {stop_ps * 1e-12:.5e} 0 1.5p uic",
              ".save v(in) v(ck_even) v(ck_odd)",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_path} v(in) v(ck_even) v(ck_odd)",
              f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def launched_and_arrived(wave, vdd, start_ps):
    """Input rises and falls after start_ps, and the rises of ck_even and
    ck_odd after the first input rise and fall that cause them. An output
    edge before its first cause belongs to the supply ramp."""
    t = wave["time"] * 1e12
    half = vdd / 2
    rises = crossings(t, wave["in"], half, True)
    falls = crossings(t, wave["in"], half, False)
    rises, falls = rises[rises > start_ps], falls[falls > start_ps]
    if rises.size == 0 or falls.size == 0:
        raise CharacterisationError("the deskew line's input never toggled")
    even = crossings(t, wave["ck_even"], half, True)
    odd = crossings(t, wave["ck_odd"], half, True)
    return rises, falls, even[even > rises[0]], odd[odd > falls[0]]


def window_delays(schedule, launch, delays):
    """Delay of each code from the last edge that left SETTLE after its
    window opened and arrived before it closed."""
    out = {}
    launch = launch[:delays.size]
    for code, start, end in schedule:
        clean = (launch >= start + DESKEW_RUN["settle_ps"]) & (launch + delays <= end)
        if not np.any(clean):
            raise CharacterisationError(f"deskew code {code} has no clean edge in "
                                        f"its window {start:.0f} to {end:.0f} ps")
        out[code] = float(delays[clean][-1])
    return out


def deskew_probe(header, cells, bits, vdd, workdir):
    """Delays of code 0 and of the last code for the rising and the falling
    input edge, and the run's length.

    The line starts at code 0, because at ss_cold its output toggles once
    about 300 ps into the supply ramp at the last code, after the first
    input edge, which would spoil the pairing from rest. The last code
    follows three strobe periods later.
    """
    top = (1 << bits) - 1
    run = DESKEW_RUN
    switch = run["first_rise_ps"] + 3 * PERIOD_PS
    stop = switch + run["probe_ps"]
    schedule = [(0, run["first_rise_ps"] - run["settle_ps"], switch - run["settle_ps"]),
                (top, switch - run["settle_ps"], stop)]
    path = Path(workdir) / "deskew_probe.txt"
    run_transient(deskew_deck(header, cells, bits, schedule, stop, path.name),
                  workdir, "deskew_probe")
    wave = ngspice.read_wrdata(path, ["time", "in", "ck_even", "ck_odd"])
    rises, falls, even, odd = launched_and_arrived(wave, vdd,
                                                   run["first_rise_ps"] - 30)
    even_delay = paired_from_rest(rises, even, rises[0] + 1.0)
    odd_delay = paired_from_rest(falls, odd, falls[0] + 1.0)
    return (window_delays(schedule, rises, even_delay),
            window_delays(schedule, falls, odd_delay), stop)


def deskew_schedule(codes, flight_low, flight_high, top):
    """Windows (code, opens, closes) of a sweep that holds codes[0] from
    rest. Each window closes once the edge after its first clean edge is
    due to arrive, with the flight taken on a line through the two probed
    codes, and the next code is set there."""
    run = DESKEW_RUN
    first = run["first_rise_ps"]
    opens = first - run["settle_ps"]
    schedule = []
    for code in codes:
        flight = flight_low + (flight_high - flight_low) * code / top
        edges = max(0, math.ceil((opens + run["settle_ps"] - first) / UI_PS - 1e-9))
        closes = first + UI_PS * (edges + 1) + run["margin"] * flight + run["guard_ps"]
        schedule.append((code, opens, closes))
        opens = closes
    return schedule


def deskew_sweep(header, cells, bits, vdd, flight_low, flight_high, workdir):
    """Delays of the simulated codes between the probed ones, both edges,
    paired from rest."""
    grid, singles, scaled, checks = deskew_codes(bits)
    top = (1 << bits) - 1
    order = sorted(set(grid + singles + scaled + checks) - {0, top})
    run = DESKEW_RUN
    schedule = deskew_schedule(order, flight_low, flight_high, top)
    t = schedule[-1][2]
    path = Path(workdir) / "deskew_sweep.txt"
    run_transient(deskew_deck(header, cells, bits, schedule, t, path.name), workdir,
                  "deskew_sweep")
    wave = ngspice.read_wrdata(path, ["time", "in", "ck_even", "ck_odd"])
    rises, falls, even, odd = launched_and_arrived(wave, vdd,
                                                   run["first_rise_ps"] - 30)
    due = t - run["margin"] * flight_high - run["guard_ps"]
    even_delay = paired_from_rest(rises, even, due)
    odd_delay = paired_from_rest(falls, odd, due)
    return (window_delays(schedule, rises, even_delay),
            window_delays(schedule, falls, odd_delay), t)


def deskew_table(measured, bits):
    """Delay of every code from the simulated ones.

    Within each eighth of the range the low bits share the rise up to the
    code below the next grid code in proportion to their weights, taken
    from the single-bit codes above code 0. That last step into the next
    eighth, where the coarse loads switch, comes from the two simulated
    ones (into the third and the last eighth), straight through them. The
    last eighth ends on the last code.
    """
    grid, singles, scaled, _ = deskew_codes(bits)
    count = 1 << bits
    stride = grid[1]
    base = measured[0]
    weights = {bit: measured[bit] - base for bit in singles}
    full = sum(weights.values())
    if full <= 0 or any(w <= 0 for w in weights.values()):
        raise CharacterisationError("a low bit of the deskew line adds no delay")
    ends = [code + 1 for code in scaled]
    jumps = [measured[end] - measured[code] for end, code in zip(ends, scaled)]
    slope = (jumps[1] - jumps[0]) / (ends[1] - ends[0])

    def jump(end):
        return max(0.0, jumps[0] + slope * (end - ends[0]))

    table = np.zeros(count)
    last = grid[-2]
    for code in range(count):
        low = min((code // stride) * stride, last)
        fine = code - low
        part = sum(w for bit, w in weights.items() if fine & bit)
        if low == last:
            top = measured[count - 1]
        else:
            top = measured[low + stride] - jump(low + stride)
        table[code] = measured[low] + (top - measured[low]) * part / full
    return table


def deskew_check_error(even, odd, even_table, odd_table, checks):
    """Largest miss of the tables at the check codes, either edge.

    A pulse lost or added at a code step shifts every later pairing by a
    strobe period, which shows here as a miss of a period or more.
    """
    error = np.max([[abs(even_table[c] - even[c]), abs(odd_table[c] - odd[c])]
                    for c in checks])
    if not error <= DESKEW_CHECK_PS:
        raise CharacterisationError(f"the deskew table misses its check code by "
                                    f"{error:.1f} ps")
    return float(error)


# ----------------------------------------------------------------------------
# Model tables
# ----------------------------------------------------------------------------

TX_DELAY_PS = 160.0             # clk2 edge to the source crossing of bit 0


def slicer_responses(steps, ctle_response, grid_ps, floor=1e-4):
    """Unit pulse responses at the slicer input before the CTLE's static
    curve: the pad's one-UI response of the pin and of one neighbour
    through the CTLE's response. Returns (start_ps, through, neighbour)
    with start_ps counted from the launch."""
    launch = int(round(steps["launch_ps"]))
    through = convolve_grid(pulse_from_step(steps["through"]), ctle_response, grid_ps)
    neighbour = convolve_grid(pulse_from_step(steps["neighbour"]), ctle_response,
                              grid_ps)
    start, stop = trimmed([through, neighbour], floor)
    start = max(start, launch)
    return start - launch, through[start:stop], neighbour[start:stop]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(corner, workdir, log=print):
    """All parameters of the model at one corner, as a JSON-ready dict."""
    started = cpu_seconds()
    spent = {}
    mark = [started]

    def step(name):
        now = cpu_seconds()
        spent[name] = round(now - mark[0], 1)
        mark[0] = now
        log(f"{name}: {spent[name]:.1f} CPU s")

    workdir = Path(workdir)
    header, cells = ngspice.environment_inputs(corner)
    conditions = header_conditions(header)
    vdd, rscale, cscale = (conditions[k] for k in ("vdd", "rscale", "cscale"))
    bits = deskew_code_bits(cells)
    RETRIED.clear()
    FINE_RUNS.clear()
    if conditions["process"] == "ff":
        FINE_RUNS.update(("strobe", "deskew_probe", "deskew_sweep"))

    # static quantities, one operating point a code
    pull_up, pull_down = driver_tables(header, cells, workdir)
    step("driver")
    vref = vref_table(header, cells, workdir)
    step("vref")
    sense_up, vdd_op = zq_levels(header, cells, workdir, 0)
    pu_code = balance_code(sense_up, clear_when_above=True)
    sense_down, _ = zq_levels(header, cells, workdir, 1, pu_code)
    pd_code = balance_code(sense_down, clear_when_above=False)
    up_replica, down_replica = replica_resistances(sense_up, sense_down, pu_code,
                                                   vdd_op)
    step("zq_levels")
    curve, curve_error = ctle_curve(header, cells, vdd, workdir)
    step("ctle_curve")

    # channel at the calibrated driver
    driver_ohm = 0.5 * (pull_up[pu_code] + pull_down[pd_code])
    steps = channel_steps(driver_ohm, rscale, cscale)
    step("channel")

    # transients
    thresholds = zq_thresholds(header, cells, pu_code, sense_up[pu_code], vdd_op,
                               workdir)
    step("zq_threshold")
    timing, strobe_wave, _ = strobe_run(header, cells, conditions, steps,
                                        pull_up[pu_code], pull_down[pd_code], vdd / 2,
                                        workdir)
    step("strobe")
    fit, aperture, _ = ctle_run(header, cells, conditions, steps, pull_up[pu_code],
                                pull_down[pd_code], curve, workdir)
    data_error = data_timing_error(strobe_wave, fit, curve,
                                   STROBE_RUN["first_pad_ps"])
    if aperture["aperture_ps"] >= CTLE_RUN["switch_ps"]:
        raise CharacterisationError("the slicer samples after the kickback "
                                    "tables' decision switch")
    step("ctle")
    even, odd, probe_ps = deskew_probe(header, cells, bits, vdd, workdir)
    last_code = (1 << bits) - 1
    low = max(even[0], odd[0])
    high = max(even[last_code], odd[last_code])
    even_sweep, odd_sweep, sweep_ps = deskew_sweep(header, cells, bits, vdd, low, high,
                                                   workdir)
    even.update(even_sweep)
    odd.update(odd_sweep)
    order = sorted(even)
    step("deskew")
    even_table = deskew_table(even, bits)
    odd_table = deskew_table(odd, bits)
    _, _, _, checks = deskew_codes(bits)
    check_error = deskew_check_error(even, odd, even_table, odd_table, checks)

    start, through, neighbour = slicer_responses(steps, fit["response"],
                                                 CTLE_RUN["grid_ps"])
    pad_crossing = crossing_time(steps["through"], 0.5) - steps["launch_ps"]
    high, low_level, rest = pad_levels(pull_up[pu_code], pull_down[pd_code], vdd,
                                       rscale)
    step("tables")
    total = cpu_seconds() - started

    def rounded(values, digits=6):
        return [round(float(v), digits) for v in values]

    return {
        "schema": SCHEMA,
        "corner": dict(conditions, name=corner),
        "cpu_seconds": dict(spent, total=round(total, 1)),
        "retried_at_1ps": list(RETRIED),
        "run_at_1ps": sorted(FINE_RUNS),
        "timing": {"ui_ps": UI_PS, "tx_delay_ps": TX_DELAY_PS},
        "driver": {"pullup_ohm": rounded(pull_up, 4), "pulldown_ohm": rounded(pull_down, 4),
                   "calibrated_codes": [pu_code, pd_code],
                   "high_level_v": HIGH_FRACTION * vdd, "low_level_v": LOW_FRACTION * vdd},
        "zq": {"rzq_ohm": RZQ_OHM, "vdd": vdd_op,
               "phase0_sense_mv": rounded(1e3 * sense_up, 5),
               "phase1_pu_code": pu_code,
               "phase1_sense_mv": rounded(1e3 * sense_down, 5),
               "pullup_replica_ohm": rounded(up_replica, 4),
               "pulldown_replica_ohm": rounded(down_replica, 4),
               "threshold_mv": [round(1e3 * thresholds[0], 4),
                                round(1e3 * thresholds[1], 4)],
               "staircase_mv": [rounded(1e3 * thresholds["levels_0"], 4),
                                rounded(1e3 * thresholds["levels_1"], 4)]},
        "vref": {"volts": rounded(vref, 6)},
        "levels": {"rest_v": rest, "high_v": high, "low_v": low_level,
                   "termination_ohm": TERMINATION_OHM * rscale, "stub_ohm": STUB_OHM},
        "channel": {"driver_ohm": round(float(driver_ohm), 3),
                    "length_mm": round(steps["length_mm"], 3),
                    "strip_impedance_ohm": round(steps["strip_impedance_ohm"], 3),
                    "rx_coupling_ff": round(RX_COUPLING_FARAD * cscale * 1e15, 3)},
        "response": {"start_ps": float(start), "through": rounded(through, 7),
                     "neighbour": rounded(neighbour, 7),
                     "pad_crossing_ps": round(float(pad_crossing), 3)},
        "ctle": {"curve": [0.0] + rounded(curve[1:], 6),
                 "offset_mv": round(1e3 * (curve[0] + fit["kick_mean"]), 4),
                 "grid_ps": CTLE_RUN["grid_ps"], "response": rounded(fit["response"], 7),
                 "dc_gain": round(fit["gain"], 5), "fit_rms_mv": round(1e3 * fit["rms"], 3),
                 "curve_error_mv": round(1e3 * curve_error, 3)},
        "kick": {"grid_ps": CTLE_RUN["grid_ps"], "switch_ps": CTLE_RUN["switch_ps"],
                 "common": rounded(fit["common"], 6), "even": rounded(fit["even"], 6),
                 "odd": rounded(fit["odd"], 6), "level": rounded(fit["level"], 6)},
        "slicer": {"offset_mv": round(1e3 * aperture["threshold_v"], 4),
                   "aperture_ps": aperture["aperture_ps"], "noise_mv": NOISE_MV,
                   "aperture_spread_ps": aperture["spread_ps"],
                   "unexplained_decisions": aperture["misses"],
                   "decisions_near_threshold": aperture["near_decisions"]},
        "strobe": {"edge_delay_ps": [rounded(pair, 3) for pair in timing["edge_delay_ps"]],
                   "pad_to_clock_ps": rounded(timing["pad_to_clock_ps"], 3),
                   "pad_crossing_ps": rounded(timing["pad_crossing_ps"], 3),
                   "nibbles_checked": timing["nibbles_checked"],
                   "data_crossing_error_ps": [round(data_error[0], 3),
                                              round(data_error[1], 3)],
                   "data_crossings_compared": data_error[2]},
        "deskew": {"codes": 1 << bits, "even_ps": rounded(even_table, 3),
                   "odd_ps": rounded(odd_table, 3),
                   "simulated_codes": order,
                   "simulated_even_ps": rounded([even[c] for c in order], 3),
                   "simulated_odd_ps": rounded([odd[c] for c in order], 3),
                   "check_error_ps": round(float(check_error), 3),
                   "probe_ps": round(float(probe_ps), 1),
                   "sweep_ps": round(float(sweep_ps), 1)},
        "demux": {"clk2_delay_ps": round(timing["clk2_delay_ps"], 3),
                  "q_delay_ps": round(timing["q_delay_ps"], 3)},
        "jitter_ps": JITTER_PS,
    }


PARAM_CORNERS = ("tt", "ss_cold", "ff_cold")
PARAM_FOLDER = ROOT / "model" / "params"
PARAM_COMMAND = "python3 -m model.characterise --params"
MISMATCH_FILE = PARAM_FOLDER / "mismatch.json"
MISMATCH_FIELDS = ("slicer_offset_sigma_mv", "slicer_offset_sigma_wire2_mv",
                   "ctle_offset_sigma_mv", "duty_error_sigma_ps", "samples")


def mismatch_group(corner, wire, path=MISMATCH_FILE):
    """The corner's mismatch spreads for the model, from the file that the
    mismatch bench generates. The slicer's spread is the one measured at
    this wire setting, and the others are those at wire 1."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CharacterisationError(f"mismatch spreads not readable: {error}") from None
    entries = document.get("corners") if isinstance(document, dict) else None
    if not isinstance(entries, dict) or corner not in entries:
        raise CharacterisationError(f"{path.name} holds no entry for corner {corner}")
    entry = entries[corner]
    for key in MISMATCH_FIELDS:
        value = entry.get(key) if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise CharacterisationError(f"{path.name}: {corner}.{key} = {value!r} "
                                        "is not a non-negative number")
    if wire not in (1, 2):
        raise CharacterisationError(f"no slicer spread was measured at wire = {wire:g}")
    slicer = entry["slicer_offset_sigma_wire2_mv" if wire == 2 else "slicer_offset_sigma_mv"]
    return {"slicer_offset_sigma_mv": float(slicer),
            "ctle_offset_sigma_mv": float(entry["ctle_offset_sigma_mv"]),
            "duty_error_sigma_ps": float(entry["duty_error_sigma_ps"]),
            "samples": int(entry["samples"]),
            "source": f"copied from model/params/{path.name} "
                      f"({document.get('generated_by', 'no generator named')}) "
                      f"for corner {corner}, slicer spread at wire {wire:g}"}


def write_params(corner, out, command, workdir):
    """Characterises one corner and writes its parameter file with the
    corner's mismatch spreads; returns its CPU seconds."""
    header, _ = ngspice.environment_inputs(corner)
    mismatch = mismatch_group(corner, header_conditions(header)["wire"])
    params = characterise(corner, workdir,
                          log=lambda text: print(f"{corner} {text}", file=sys.stderr))
    source = "the sign-off netlist" if os.environ.get("SIGNOFF_NETLIST") \
        else "the cells in spice/"
    document = {"generated_by": command,
                "origin": f"generated from block simulations of schematic "
                          f"transistors at corner {corner}, from {source}, "
                          f"with the mismatch spreads {mismatch['source']}; "
                          "do not edit",
                **params, "mismatch": mismatch}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(document, indent=1) + "\n")
    return params["cpu_seconds"]["total"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.characterise",
        description="Characterises the blocks at one corner for the bit-by-bit "
                    "model and writes its parameters as JSON.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--json", help="parameter file to write")
    parser.add_argument("--params", action="store_true",
                        help="write model/params/ for " + ", ".join(PARAM_CORNERS))
    parser.add_argument("--workdir", help="run folder (default "
                                          "/tmp/characterise_CORNER)")
    args = parser.parse_args(argv)
    if bool(args.json) == bool(args.params):
        parser.error("give --json FILE or --params")
    jobs = ([(c, PARAM_FOLDER / f"{c}.json", PARAM_COMMAND) for c in PARAM_CORNERS]
            if args.params else
            [(args.corner, Path(args.json),
              f"python3 -m model.characterise --corner {args.corner} "
              f"--json {args.json}")])
    for corner, out, command in jobs:
        workdir = Path(args.workdir) / corner if args.workdir and args.params \
            else Path(args.workdir or f"/tmp/characterise_{corner}")
        try:
            seconds = write_params(corner, out, command, workdir)
        except (CharacterisationError, ngspice.SimulationError,
                channel.ChannelError) as error:
            print(f"characterisation at {corner} failed: {error}", file=sys.stderr)
            return 1
        suffix = f"_{corner}" if args.params else ""
        print(f"characterisation_cpu_minutes{suffix} = {seconds / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
