# ----------------------------------------------------------------------------
# mismatch.py    slicer, CTLE and strobe receiver mismatch spreads
# ----------------------------------------------------------------------------
"""Mismatch bench of the slicer, the CTLE and the strobe receiver.

Figures go to stdout as `name = number`, diagnostics to stderr.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import measure as waveforms, ngspice  # noqa: E402
from benches.blocks import slicer_bench  # noqa: E402
from model import characterise  # noqa: E402

CELLS = ["slicer", "ctle", "strobe_rx"]
SEEDS = list(range(1, 65))
SIGMA_ONE_FIN = 0.025           # V, threshold sigma of one fin
CELL_STREAMS = {"slicer": 1, "ctle": 2, "strobe_rx": 3}
NOMINAL = "nom"

# ----------------------------------------------------------------------------
# Slicer search
# ----------------------------------------------------------------------------
# Each slicer runs a successive approximation on its own differential input,
# one step a 4 GHz cycle, driven from the deck's control block. The input
# source changes during precharge and reaches the slicer through the CTLE's
# output resistance, so it has settled before the next evaluation.

PERIOD = 250e-12
FIRST_EDGE = 250e-12            # first clk rising edge at the source
CLOCK_EDGE = 20e-12
SUPPLY_RAMP = 50e-12
WARM_UP = 1                     # cycles at zero input before the search
SEARCH_MV = [16.0, 8.0, 4.0, 2.0, 1.0, 0.5]
READ_AFTER = 150e-12            # q is read this long after the clk edge
INPUT_BEFORE = 10e-12           # input is read this long before the clk edge
SOURCE_OHM = slicer_bench.SOURCE_OHM
SOURCE_CAP = slicer_bench.SOURCE_CAP
SLICER_CM = 0.55                # CTLE output common mode
# A 2 ps step ceiling moved single offsets by up to 2.7 mV against 0.25 ps
# at ss_cold, while 1 ps stayed within one 0.25 mV step of it.
SLICER_STEP = "1p"
# decisions that contradict each other by more than this are not hysteresis
BRACKET_LIMIT_MV = 1.0
# The input is read 10 ps before the clock edge, where the first step of
# 16 mV still differs by up to 0.05 mV from its final value at ff_cold.
# A search that went the wrong way would differ by at least 1 mV.
FOLLOW_LIMIT_MV = 0.1

# ----------------------------------------------------------------------------
# CTLE sweep
# ----------------------------------------------------------------------------

PAD_OHM = 28                    # Thevenin of the centre-tap termination
VREF_OHM = 10e3                 # ladder DAC output resistance
CTLE_SWEEP_MV = 20.0            # pad against vref, either side
CTLE_STEP_MV = 2.0
CTLE_OUTPUT_GUESS = 0.55        # V, output common mode

# ----------------------------------------------------------------------------
# Strobe receiver run
# ----------------------------------------------------------------------------
# DQS arrives at about 125 mVpp a leg, which for a 4 GHz sine behind the
# termination and the pad gives a differential crossing slope near 3 mV/ps.

STROBE_FREQUENCY = 4e9
LEG_AMPLITUDE = 0.063           # source amplitude a leg
PAD_CAP = "200f"
TREE_WIRE = "20f"               # strobe tree wire at wire = 1
DESKEW_LOAD_NFIN = (32, 32)     # eight deskew input inverters as one
STROBE_WINDOW = (0.5e-9, 1.5e-9)
STROBE_STOP = 1.55e-9
# A 2 ps ceiling stalled at ff_cold once, and the run is then repeated at
# 1 ps as the characterisation does.
STROBE_STEP = "2p"


class BenchError(RuntimeError):
    pass


def log(name, value):
    print(f"{name}: {value}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Mismatched cells
# ----------------------------------------------------------------------------

def subckt_lines(netlist, cell):
    """Lines of one subcircuit, .subckt to .ends, continuations joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    start = None
    for k, line in enumerate(joined):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" \
                and words[1].lower() == cell.lower():
            if start is not None:
                raise BenchError(f"subcircuit {cell} is defined twice")
            start = k
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    for k in range(start + 1, len(joined)):
        words = joined[k].split()
        if words and words[0].lower() == ".subckt":
            raise BenchError(f"subcircuit {cell} holds another .subckt")
        if words and words[0].lower() == ".ends":
            return joined[start:k + 1]
    raise BenchError(f"subcircuit {cell} has no .ends")


def transistors(lines):
    """Names and fin counts of the transistors of a subcircuit."""
    found = []
    for line in lines[1:-1]:
        body = line.split("$", 1)[0].strip()
        if not body or body.startswith("*"):
            continue
        first = body[0].lower()
        if first == "x":
            raise BenchError(f"{body.split()[0]} is a subcircuit instance, whose "
                             "transistors would draw no mismatch")
        if first != "n":
            continue
        if re.search(r"\bdelvtrand\s*=", body, re.IGNORECASE):
            raise BenchError(f"{body.split()[0]} already sets delvtrand")
        match = re.search(r"\bnfin\s*=\s*(\d+)\b", body, re.IGNORECASE)
        if not match or int(match.group(1)) < 1:
            raise BenchError(f"{body.split()[0]} states no fin count")
        found.append((body.split()[0], int(match.group(1))))
    if not found:
        raise BenchError("the subcircuit holds no transistor")
    return found


def threshold_draws(devices, cell, seed):
    """delvtrand (V) of every transistor for one seed, in netlist order."""
    rng = np.random.default_rng([seed, CELL_STREAMS[cell]])
    fins = np.array([nfin for _, nfin in devices], dtype=float)
    values = rng.standard_normal(fins.size) * SIGMA_ONE_FIN / np.sqrt(fins)
    return {name: float(v) for (name, _), v in zip(devices, values)}


def mismatched_cell(netlist, cell, name, draws=None):
    """The subcircuit renamed, with a delvtrand on each transistor line."""
    lines = subckt_lines(netlist, cell)
    draws = draws or {}
    out = []
    for k, line in enumerate(lines):
        if k == 0:
            words = line.split()
            out.append(" ".join([words[0], name] + words[2:]))
            continue
        if k == len(lines) - 1:
            out.append(f".ends {name}")
            continue
        body, dollar, comment = line.partition("$")
        device = body.split()[0] if body.split() else ""
        if device in draws:
            body = f"{body.rstrip()} delvtrand={draws[device]:.6e}"
            line = body + ("  $" + comment if dollar else "")
        out.append(line)
    missing = set(draws) - {ln.split()[0] for ln in lines[1:-1] if ln.split()}
    if missing:
        raise BenchError(f"no transistor line for {sorted(missing)}")
    return "\n".join(out) + "\n"


def sample_cells(netlist, cell, seeds):
    """A nominal copy and one mismatched copy a seed, named by sample."""
    devices = transistors(subckt_lines(netlist, cell))
    cells = {NOMINAL: mismatched_cell(netlist, cell, f"{cell}_{NOMINAL}")}
    for seed in seeds:
        cells[f"s{seed}"] = mismatched_cell(
            netlist, cell, f"{cell}_s{seed}", threshold_draws(devices, cell, seed))
    return cells, len(devices)


# ----------------------------------------------------------------------------
# Threshold check
# ----------------------------------------------------------------------------
# An instance parameter that the OSDI model does not know is ignored with a
# warning only, so every run first shows that delvtrand moves the gate
# voltage of one transistor at a fixed current by the value set.

CHECK_SHIFT = 0.020             # V
CHECK_CURRENT = 2e-6            # A, near the threshold of four fins
CHECK_TOLERANCE = 0.001         # V


def threshold_deck(header):
    vdd = characterise.header_conditions(header)["vdd"]
    return header + f"""
* ----------------------------------------------------------------------------
* delvtrand on one transistor
* ----------------------------------------------------------------------------

vgn   gn   0  0.3
vdn0  dn0  0  0.05
vdn1  dn1  0  0.05
Nn0   dn0  gn  0  0  nmos_lvt l=20n nfin=4
Nn1   dn1  gn  0  0  nmos_lvt l=20n nfin=4 delvtrand={CHECK_SHIFT}
vs    s    0  {{vdd}}
vgp   gp   0  0.3
vdp0  dp0  0  0.05
vdp1  dp1  0  0.05
Np0   dp0  gp  s  s  pmos_lvt l=20n nfin=4
Np1   dp1  gp  s  s  pmos_lvt l=20n nfin=4 delvtrand={CHECK_SHIFT}

.control
dc vgn 0 {vdd} 0.001
meas dc gate_n0 find v(gn) when i(vdn0)={-CHECK_CURRENT}
meas dc gate_n1 find v(gn) when i(vdn1)={-CHECK_CURRENT}
dc vgp {vdd} 0 -0.001
meas dc gate_p0 find v(gp) when i(vdp0)={CHECK_CURRENT}
meas dc gate_p1 find v(gp) when i(vdp1)={CHECK_CURRENT}
echo deck_finished_ok
.endc
.end
"""


def threshold_shifts(log_text):
    """Gate voltage moves (V) of the NMOS and PMOS that carry delvtrand."""
    found = ngspice.measures(log_text)
    missing = [k for k in ("gate_n0", "gate_n1", "gate_p0", "gate_p1")
               if k not in found]
    if missing:
        raise BenchError(f"the threshold check measured no {', '.join(missing)}")
    return found["gate_n1"] - found["gate_n0"], found["gate_p1"] - found["gate_p0"]


def check_thresholds(shifts):
    """A positive delvtrand lowers the threshold magnitude by its value."""
    expected = (-CHECK_SHIFT, CHECK_SHIFT)
    for name, shift, want in zip(("NMOS", "PMOS"), shifts, expected):
        if not abs(shift - want) <= CHECK_TOLERANCE:
            raise BenchError(f"delvtrand of {1e3 * CHECK_SHIFT:g} mV moved the "
                             f"{name} gate by {1e3 * shift:+.2f} mV, expected "
                             f"{1e3 * want:+g} mV")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

PAUSE_LINES = re.compile(r"^\s*(doAnalyses: pause requested|simulation interrupted)\s*$",
                         re.IGNORECASE)


def run_with_stops(deck, workdir, name, stops):
    """Runs a deck whose transient pauses `stops` times for its control
    block. The pause notices are removed before the usual log check, and
    their count must match."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(ngspice.spiceinit())
    (workdir / f"{name}.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir,
                          capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    where = workdir / f"{name}.log"
    where.write_text(text)
    kept = [line for line in text.splitlines() if not PAUSE_LINES.match(line)]
    pauses = sum(1 for line in text.splitlines()
                 if re.match(r"^\s*doAnalyses: pause requested", line))
    if pauses != stops:
        raise ngspice.SimulationError(f"{pauses} pauses against {stops} stops, "
                                      f"see {where}")
    ngspice.check_log("\n".join(kept), proc.returncode, where)
    return text


# ----------------------------------------------------------------------------
# Slicer offset
# ----------------------------------------------------------------------------

def search_inputs(decisions, steps=SEARCH_MV):
    """Inputs (mV) that the search applies, from its decisions: a one
    lowers the next input by the step, a zero raises it."""
    inputs = [0.0]
    for decision, step in zip(decisions, steps):
        inputs.append(inputs[-1] + (-step if decision else step))
    return inputs


def check_search(inputs_mv, decisions):
    """The inputs read at the slicer must be those that the search set
    from its own decisions."""
    expected = search_inputs(list(decisions)[:-1])
    if len(expected) != len(inputs_mv):
        raise BenchError(f"{len(inputs_mv)} inputs for a search of {len(expected)}")
    worst = float(np.max(np.abs(np.asarray(inputs_mv, dtype=float) - expected)))
    if not worst <= FOLLOW_LIMIT_MV:
        raise BenchError(f"the applied inputs leave the search by {worst:.3f} mV")


def offset_from_decisions(inputs_mv, decisions, limit_mv=BRACKET_LIMIT_MV):
    """Input-referred offset (mV): midway between the highest input
    decided 0 and the lowest decided 1.

    The search approaches the offset from both sides, so the midpoint
    cancels a hysteresis that favours the last decision. An offset outside
    the search, or decisions that contradict each other by more than the
    limit, fail.
    """
    inputs = np.asarray(inputs_mv, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise BenchError("one decision is needed for each input")
    if not np.all(np.isfinite(inputs)):
        raise BenchError("an input is not finite")
    if not np.all(np.isin(decisions, (0, 1))):
        raise BenchError("decisions hold values other than 0 and 1")
    ones, zeros = inputs[decisions == 1], inputs[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise BenchError("the offset lies outside the search range "
                         f"({inputs.min():+.2f} to {inputs.max():+.2f} mV)")
    highest_zero, lowest_one = zeros.max(), ones.min()
    if abs(lowest_one - highest_zero) > limit_mv:
        raise BenchError(f"the decisions bracket the offset by "
                         f"{lowest_one - highest_zero:+.3f} mV, beyond "
                         f"{limit_mv} mV")
    return 0.5 * (highest_zero + lowest_one)


def slicer_decisions(time, q, clock_edges, vdd):
    """q read READ_AFTER each clock edge, as 0 or 1; a level between a
    fifth and four fifths of vdd has not decided."""
    reads = np.asarray(clock_edges) + READ_AFTER
    if reads.max() > time[-1]:
        raise BenchError("the record ends before the last decision")
    levels = np.interp(reads, time, q)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(undecided):
        raise BenchError(f"q at {levels[undecided][0]:.3f} V has not decided")
    return (levels > 0.5 * vdd).astype(int)


def slicer_copy(name, cell):
    return f"""
* {name}
vp_{name}  sp_{name}  0  dc {SLICER_CM}
vn_{name}  sn_{name}  0  dc {SLICER_CM}
rp_{name}  sp_{name}  inp_{name}  {SOURCE_OHM}
rn_{name}  sn_{name}  inn_{name}  {SOURCE_OHM}
cp_{name}  inp_{name}  0  {SOURCE_CAP}
cn_{name}  inn_{name}  0  {SOURCE_CAP}
{slicer_bench.fixture_text(name, cell)}"""


def search_control(names, vdd):
    """Control lines: one pause a search step, then the next input of
    every copy from its q."""
    lines = []
    cycles = WARM_UP + len(SEARCH_MV) + 1
    for k, step in enumerate(SEARCH_MV):
        edge = FIRST_EDGE + (WARM_UP + k) * PERIOD
        lines.append(f"stop when time = {edge + READ_AFTER:.6e}")
    lines.append("run")
    for name in names:
        lines.append(f"let x_{name} = 0")
    for step in SEARCH_MV:
        for name in names:
            lines += [
                f"let d_{name} = v(q_{name})[length(v(q_{name})) - 1] gt {vdd / 2:.6f}",
                f"let x_{name} = x_{name} + {step * 1e-3:.6e} * (1 - 2 * d_{name})",
                f"let p_{name} = {SLICER_CM} + x_{name} / 2",
                f"let n_{name} = {SLICER_CM} - x_{name} / 2",
                f"alter vp_{name} dc = $&p_{name}",
                f"alter vn_{name} dc = $&n_{name}",
            ]
        lines.append("resume")
    return lines, cycles


def slicer_deck(header, cells, vdd, data_path):
    names = list(cells)
    lines, cycles = search_control(names, vdd)
    stop = FIRST_EDGE + (cycles - 1) * PERIOD + READ_AFTER + 10e-12
    copies = "".join(slicer_copy(name, f"slicer_{name}") for name in names)
    saved = " ".join(f"v(q_{n}) v(inp_{n}) v(inn_{n})" for n in names)
    clock = (f"pulse(0 {{vdd}} {FIRST_EDGE - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:g} "
             f"{CLOCK_EDGE:g} {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:g})")
    control = "\n".join(lines)
    return header + "".join(cells.values()) + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

* supply ramped from zero, because the SR latches make the operating point
* near singular
vsup    sup     0  pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
vck     ck_src  0  {clock}
{copies}
.save {saved} v(clk_{names[0]})
.tran {SLICER_STEP} {stop:.6e} 0 {SLICER_STEP}

.control
{control}
set wr_singlescale
set wr_vecnames
wrdata {data_path} {saved} v(clk_{names[0]})
echo deck_finished_ok
.endc
.end
""", cycles, len(SEARCH_MV)


def slicer_offsets(header, netlist, workdir, seeds, label):
    """Input-referred offset (mV) of the nominal slicer and of each seed."""
    vdd = characterise.header_conditions(header)["vdd"]
    cells, count = sample_cells(netlist, "slicer", seeds)
    data = "slicer.txt"
    deck, cycles, stops = slicer_deck(header, cells, vdd, data)
    workdir = Path(workdir)
    (workdir / data).unlink(missing_ok=True)
    run_with_stops(deck, workdir, "slicer", stops)
    names = list(cells)
    columns = ["time"]
    for n in names:
        columns += [f"q_{n}", f"inp_{n}", f"inn_{n}"]
    wave = ngspice.read_wrdata(workdir / data, columns + ["clk"])
    time = wave["time"]
    log(f"slicer_{label}", f"{count} transistors a slicer, {len(names)} copies, "
        f"{cycles} cycles")

    edges = FIRST_EDGE + PERIOD * np.arange(WARM_UP, cycles)
    offsets, failures = {}, []
    for n in names:
        try:
            decisions = slicer_decisions(time, wave[f"q_{n}"], edges, vdd)
            at = edges - INPUT_BEFORE
            inputs = 1e3 * (np.interp(at, time, wave[f"inp_{n}"])
                            - np.interp(at, time, wave[f"inn_{n}"]))
            check_search(inputs, decisions)
            offsets[n] = offset_from_decisions(inputs, decisions)
        except BenchError as error:
            failures.append(f"{n}: {error}")
    if failures:
        raise BenchError(f"slicer at {label}: " + "; ".join(failures))
    return offsets


# ----------------------------------------------------------------------------
# CTLE offset
# ----------------------------------------------------------------------------

def zero_crossing(inputs, outputs):
    """Input at which a monotonic output crosses zero, interpolated. The
    output must change sign exactly once."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 2:
        raise BenchError("one output is needed for each input")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise BenchError("the sweep holds NaN or inf")
    if np.any(np.diff(inputs) <= 0):
        raise BenchError("the sweep inputs do not increase")
    signs = np.sign(outputs)
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    if changes.size != 1 or np.any(np.diff(outputs) <= 0):
        raise BenchError("the output does not rise through zero once "
                         f"over {inputs[0]:+.4g} to {inputs[-1]:+.4g}")
    k = changes[0]
    return float(inputs[k] - outputs[k] * (inputs[k + 1] - inputs[k])
                 / (outputs[k + 1] - outputs[k]))


def ctle_deck(header, cells, vdd, data_path):
    names = list(cells)
    half = CTLE_SWEEP_MV * 1e-3
    copies = "\n".join(f"""
rpad_{n}  spad  pad_{n}   {PAD_OHM}
rref_{n}  sref  vref_{n}  {VREF_OHM:g}
x_{n}     pad_{n}  vref_{n}  outp_{n}  outn_{n}  sup  sup  0  ctle_{n}""" for n in names)
    outputs = " ".join(f"v(outp_{n}) v(outn_{n})" for n in names)
    guesses = " ".join(f"v(pad_{n})={vdd / 2:.4f} v(vref_{n})={vdd / 2:.4f} "
                       f"v(outp_{n})={CTLE_OUTPUT_GUESS} v(outn_{n})={CTLE_OUTPUT_GUESS}"
                       for n in names)
    return header + "".join(cells.values()) + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

* The slicers that load the CTLE are gates and draw no DC current, so they
* are left out of the operating points. Without a starting guess the
* operating point met a singular matrix inside an input transistor or at
* a vref input in one copy of 65 at each corner.
.nodeset {guesses}
vsup  sup   0  {{vdd}}
vpad  spad  0  dc {vdd / 2:.6f}
vref  sref  0  dc {vdd / 2:.6f}
{copies}

.control
dc vpad {vdd / 2 - half:.6f} {vdd / 2 + half + 1e-9:.6f} {CTLE_STEP_MV * 1e-3:.6f}
set wr_singlescale
set wr_vecnames
wrdata {data_path} {outputs}
echo deck_finished_ok
.endc
.end
"""


def ctle_offsets(header, netlist, workdir, seeds):
    """Input-referred offset (mV) of the nominal CTLE and of each seed,
    pad against vref."""
    vdd = characterise.header_conditions(header)["vdd"]
    cells, count = sample_cells(netlist, "ctle", seeds)
    data = "ctle.txt"
    workdir = Path(workdir)
    (workdir / data).unlink(missing_ok=True)
    ngspice.run(ctle_deck(header, cells, vdd, data), workdir, "ctle")
    names = list(cells)
    columns = ["vpad"]
    for n in names:
        columns += [f"outp_{n}", f"outn_{n}"]
    wave = ngspice.read_wrdata(workdir / data, columns)
    inputs = 1e3 * (wave["vpad"] - vdd / 2)
    log("ctle", f"{count} transistors a CTLE, {len(names)} copies")
    offsets, failures = {}, []
    for n in names:
        try:
            offsets[n] = zero_crossing(inputs, wave[f"outp_{n}"] - wave[f"outn_{n}"])
        except BenchError as error:
            failures.append(f"{n}: {error}")
    if failures:
        raise BenchError("ctle: " + "; ".join(failures))
    return offsets


# ----------------------------------------------------------------------------
# Strobe receiver duty cycle
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    try:
        return waveforms.crossings(time, wave, level, rising)
    except waveforms.MeasureError as error:
        raise BenchError(str(error)) from None


def high_time(rises, falls, periods):
    """Mean high time over the whole periods of a window, from its edges.

    The window must hold `periods` rising edges, each followed by one
    falling edge before the next.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    if rises.size != periods:
        raise BenchError(f"{rises.size} rising edges in the window, "
                         f"expected {periods}")
    highs = []
    ends = np.append(rises[1:], np.inf)
    for start, end in zip(rises, ends):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} falling edges after the rising "
                             f"edge at {start:.4g} s")
        highs.append(inside[0] - start)
    return float(np.mean(highs))


def strobe_deck(header, cells, vdd, data_path):
    names = list(cells)
    n_fins, p_fins = DESKEW_LOAD_NFIN
    copies = "\n".join(f"""
rp_{n}  sp  p_{n}  {PAD_OHM}
rn_{n}  sn  n_{n}  {PAD_OHM}
cp_{n}  p_{n}  0  {PAD_CAP}
cn_{n}  n_{n}  0  {PAD_CAP}
x_{n}   p_{n}  n_{n}  sup  clk_{n}  sup  0  strobe_rx_{n}
ct_{n}  clk_{n}  0  {{wire*{TREE_WIRE}}}
nldn_{n}  ld_{n}  clk_{n}  0    0    nmos_lvt l=20n nfin={n_fins}
nldp_{n}  ld_{n}  clk_{n}  sup  sup  pmos_lvt l=20n nfin={p_fins}
cld_{n}   ld_{n}  0  8f""" for n in names)
    saved = " ".join(f"v(clk_{n})" for n in names)
    return header + "".join(cells.values()) + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

* One inverter of eight times the deskew line's input stands for the eight
* lines on the tree.
vsup  sup  0  pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
vp    sp   0  sin({vdd / 2:.6f} {LEG_AMPLITUDE} {STROBE_FREQUENCY:g})
vn    sn   0  sin({vdd / 2:.6f} {-LEG_AMPLITUDE} {STROBE_FREQUENCY:g})
{copies}
.save {saved} v(p_{names[0]}) v(n_{names[0]})
.tran {STROBE_STEP} {STROBE_STOP:g} 0 {STROBE_STEP}

.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_path} {saved} v(p_{names[0]}) v(n_{names[0]})
echo deck_finished_ok
.endc
.end
"""


def strobe_high_times(header, netlist, workdir, seeds):
    """High time (ps) of the receiver's clk for the nominal copy and for
    each seed, and the pad swing and crossing slope of the nominal copy."""
    vdd = characterise.header_conditions(header)["vdd"]
    cells, count = sample_cells(netlist, "strobe_rx", seeds)
    data = "strobe.txt"
    workdir = Path(workdir)
    (workdir / data).unlink(missing_ok=True)
    characterise.run_transient(strobe_deck(header, cells, vdd, data), workdir,
                               "strobe")
    if characterise.RETRIED and characterise.RETRIED[-1] == "strobe":
        log("strobe_rerun", "the run stopped with a time step too small and was "
            "run once more with a 1 ps step ceiling")
    names = list(cells)
    columns = ["time"] + [f"clk_{n}" for n in names] + ["pad_p", "pad_n"]
    wave = ngspice.read_wrdata(workdir / data, columns)
    time = wave["time"]
    inside = (time >= STROBE_WINDOW[0]) & (time <= STROBE_WINDOW[1])
    periods = round((STROBE_WINDOW[1] - STROBE_WINDOW[0]) * STROBE_FREQUENCY)

    pads = wave["pad_p"] - wave["pad_n"]
    slope = np.gradient(pads, time)
    rises = crossings(time[inside], pads[inside], 0.0, True)
    pad_slope = float(np.mean(np.interp(rises, time, slope))) * 1e-9
    swing = float(np.ptp(wave["pad_p"][inside])) * 1e3
    log("strobe", f"{count} transistors a receiver, {len(names)} copies, pad "
        f"{swing:.1f} mVpp a leg, differential crossing slope {pad_slope:.2f} mV/ps")

    highs, failures = {}, []
    for n in names:
        try:
            clk = wave[f"clk_{n}"][inside]
            highs[n] = 1e12 * high_time(crossings(time[inside], clk, vdd / 2, True),
                                        crossings(time[inside], clk, vdd / 2, False),
                                        periods)
        except BenchError as error:
            failures.append(f"{n}: {error}")
    if failures:
        raise BenchError("strobe_rx: " + "; ".join(failures))
    return highs, pad_slope


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def spread(values, seeds):
    """Sample standard deviation over the seeds, with their mean and the
    seed furthest from it. Every seed must be present."""
    missing = [s for s in seeds if f"s{s}" not in values]
    if missing:
        raise BenchError(f"no figure for seeds {missing}")
    drawn = np.array([values[f"s{s}"] for s in seeds], dtype=float)
    if drawn.size < 2 or not np.all(np.isfinite(drawn)):
        raise BenchError("a spread needs at least two finite samples")
    mean = float(drawn.mean())
    worst = int(np.argmax(np.abs(drawn - mean)))
    return {"sigma": float(drawn.std(ddof=1)), "mean": mean,
            "worst_seed": seeds[worst], "worst": float(drawn[worst])}


def report(name, unit, values, seeds):
    figures = spread(values, seeds)
    log(name, f"nominal {values[NOMINAL]:+.3f} {unit}, mean {figures['mean']:+.3f} "
        f"{unit}, furthest seed {figures['worst_seed']} at {figures['worst']:+.3f} "
        f"{unit}, over {len(seeds)} seeds")
    return figures["sigma"]


def measure(corner, workdir, seeds=SEEDS):
    """All figures of the bench at one corner."""
    workdir = Path(workdir)
    figures = {}
    stages = {}
    mark = ngspice.cpu_seconds()

    def stage(name):
        nonlocal mark
        now = ngspice.cpu_seconds()
        stages[name] = now - mark
        mark = now

    header, _ = ngspice.environment_inputs(corner, None, CELLS)
    shifts = threshold_shifts(ngspice.run(threshold_deck(header), workdir / "check",
                                          "threshold"))
    check_thresholds(shifts)
    log("delvtrand_check", f"{1e3 * CHECK_SHIFT:g} mV moved the NMOS gate by "
        f"{1e3 * shifts[0]:+.3f} mV and the PMOS gate by {1e3 * shifts[1]:+.3f} mV")

    for wire in (1, 2):
        overrides = None if wire == 1 else {"wire": wire}
        header, netlist = ngspice.environment_inputs(corner, overrides, CELLS)
        found = characterise.header_conditions(header)["wire"]
        if found != wire:
            raise BenchError(f"the header gives wire = {found:g}, expected {wire}")
        label = f"wire_{wire}"
        offsets = slicer_offsets(header, netlist, workdir / label, seeds, label)
        key = "offset_sigma_mv" if wire == 1 else "offset_sigma_wire2_mv"
        figures[key] = report(f"slicer_offset_{label}", "mV", offsets, seeds)
        stage(f"slicer_{label}")

    header, netlist = ngspice.environment_inputs(corner, None, CELLS)
    offsets = ctle_offsets(header, netlist, workdir / "ctle", seeds)
    figures["ctle_offset_sigma_mv"] = report("ctle_offset", "mV", offsets, seeds)
    stage("ctle")

    highs, slope = strobe_high_times(header, netlist, workdir / "strobe", seeds)
    figures["strobe_duty_error_sigma_ps"] = report("strobe_high_time", "ps",
                                                   highs, seeds)
    figures["strobe_pad_slope_mv_per_ps"] = slope
    stage("strobe")

    for name, seconds in stages.items():
        log(f"{name}_cpu_seconds", f"{seconds:.1f}")
    figures["samples"] = len(seeds)
    return figures


# ----------------------------------------------------------------------------
# Generated parameter file
# ----------------------------------------------------------------------------

ENTRY_KEYS = {"offset_sigma_mv": "slicer_offset_sigma_mv",
              "offset_sigma_wire2_mv": "slicer_offset_sigma_wire2_mv",
              "ctle_offset_sigma_mv": "ctle_offset_sigma_mv",
              "strobe_duty_error_sigma_ps": "duty_error_sigma_ps",
              "samples": "samples"}
MISMATCH_COMMAND = "make mismatch"


def entry(figures, corner, cpu_minutes):
    missing = [k for k in ENTRY_KEYS if k not in figures]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    out = {ENTRY_KEYS[k]: round(float(figures[k]), 4) for k in ENTRY_KEYS}
    out["samples"] = int(figures["samples"])
    out["bench_cpu_minutes"] = round(cpu_minutes, 2)
    out["corner"] = corner
    return out


def merge(paths, out):
    """Writes the corners' entries as one generated file."""
    corners = {}
    for path in paths:
        data = json.loads(Path(path).read_text())
        corner = data.get("corner")
        if not corner or corner in corners:
            raise BenchError(f"{path}: no corner, or a corner given twice")
        corners[corner] = {k: v for k, v in data.items() if k != "corner"}
    if not corners:
        raise BenchError("no corner entries to merge")
    document = {
        "generated_by": MISMATCH_COMMAND,
        "origin": "generated by python3 benches/mismatch.py at each corner from "
                  f"{len(SEEDS)} fixed-seed mismatch samples of schematic "
                  "transistors; do not edit",
        "corners": dict(sorted(corners.items())),
    }
    Path(out).write_text(json.dumps(document, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR",
                                                            "build/mismatch"))
    parser.add_argument("--entry", help="also write the corner's figures here")
    parser.add_argument("--merge", nargs="+", metavar="ENTRY",
                        help="write the entries as one file (--out) and run nothing")
    parser.add_argument("--out", default=str(characterise.MISMATCH_FILE))
    args = parser.parse_args(argv)
    if args.merge:
        merge(args.merge, args.out)
        return 0

    try:
        figures = measure(args.corner, Path(args.workdir))
    except (BenchError, ngspice.SimulationError,
            characterise.CharacterisationError) as error:
        print(f"mismatch bench at {args.corner} failed: {error}", file=sys.stderr)
        status = 1
    else:
        for key, value in figures.items():
            print(f"{key} = {value:.4f}" if isinstance(value, float)
                  else f"{key} = {value}")
        if args.entry:
            Path(args.entry).write_text(json.dumps(
                entry(figures, args.corner, ngspice.cpu_seconds() / 60), indent=1) + "\n")
        status = 0
    print(f"bench_cpu_minutes = {ngspice.cpu_seconds() / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
