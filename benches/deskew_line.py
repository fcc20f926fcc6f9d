# ----------------------------------------------------------------------------
# deskew_line.py    deskew sign-off bench, every code and code jumps
# ----------------------------------------------------------------------------
"""Deskew line sign-off bench at one corner.

Figures go to stdout as `name = number`. Diagnostics go to stderr as
`name: value`, and the delay table goes to a file in the run folder.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import measure, ngspice  # noqa: E402
from model import characterise  # noqa: E402

DECK = Path(__file__).with_name("deskew_line.sp")
CELLS = ["deskew", "slicer"]

CODES = 256
BITS = 8
PERIOD = 250e-12
HALF = PERIOD / 2
FIRST_RISE = 1.0e-9         # first rising clock edge at the source
POWER_UP = 0.8e-9           # edges before this belong to the supply ramp
SETTLE = 250e-12            # code step to a measured edge at the switched plates
MARGIN = 1.05               # on the predicted delay to a node
GUARD = 25e-12
CODE_EDGE = 20e-12
CODE_SOURCE_OHM = 1000      # code bits come from static CMOS
PROBE_EDGES = 3             # the last one gives the running delay
PROBE_STOP = FIRST_RISE + 1.8e-9
TAIL = 50e-12               # end of a record where an edge may be cut off
LAST_NODE = 33              # n0 to n33 in the deskew cell
LOADED_NODES = 32           # n1 to n32 carry plates
STAGES = 37                 # n0 to n33 and three stages of the output split

# The step noise between codes rises steeply with the ceiling, 0.011 ps
# rms at 1 ps, 0.022 at 1.25 and 0.045 at 1.5 against 0.5 ps at ss_cold.
CEILING = 1.25e-12

# After the sweep, which ends at code 128, the code moves one step at a
# time across the carry into bit 7, as training moves it, and then jumps
# as in the review (63 to 20) and over the whole range. Each change comes
# at its own clock phase.
STEPS = [127, 128, 127, 128]
JUMPS = [63, 20, 63, 255, 0, 255]
HOLD = 3 * PERIOD
PHASE_SHIFT = 37e-12

# output edge: (input edge that launches it, output, its direction)
OUTPUTS = {"even_rise": ("rise", "ck_even", "rise"),
           "even_fall": ("fall", "ck_even", "fall"),
           "odd_rise": ("fall", "ck_odd", "rise"),
           "odd_fall": ("rise", "ck_odd", "fall")}

MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)",
                          re.MULTILINE)


class BenchError(RuntimeError):
    pass


def log(name, value):
    print(f"{name}: {value}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# The codes are swept in Gray order, so that each step switches the plates
# of one bit. A step moves only the nodes that carry those plates, so a
# measured edge has to be clear of them, not of the whole line, when the
# code changes, and the next code's edges have to reach them no sooner
# than SETTLE after the change. Node crossings are saved to check both.
# Edges that left a step by 250 ps or more were found within 0.1 ps of the
# settled delay, and SETTLE is counted at the node before the first plate.

def gray_codes():
    return [k ^ (k >> 1) for k in range(CODES)]


def plate_nodes(netlist):
    """{bit: sorted line nodes} of the switched plates in the deskew cell."""
    nodes = {}
    for bit, node in re.findall(r"^Cp(\d)_\d+\s+n(\d+)\s+p", netlist, re.MULTILINE):
        nodes.setdefault(int(bit), set()).add(int(node))
    if sorted(nodes) != list(range(BITS)):
        raise BenchError(f"the deskew netlist has plates for bits {sorted(nodes)}")
    return {bit: sorted(found) for bit, found in nodes.items()}


def step_span(old, new, plates):
    """Nodes next to the switched plates of a step: the one before the
    first and the one after the last."""
    moved = [n for bit in range(BITS) if (old ^ new) >> bit & 1 for n in plates[bit]]
    if not moved:
        raise BenchError(f"step from code {old} to {new} switches no plate")
    return max(0, min(moved) - 1), min(LAST_NODE, max(moved) + 1)


def edge_time(index):
    """Source time of input edge `index`, even indices rising."""
    return FIRST_RISE + index * HALF


def edge_numbers(index):
    """1-based rise and fall numbers of the edge pair that starts at
    `index`, counted from the first edge after the supply ramp."""
    if index % 2 == 0:
        return index // 2 + 1, index // 2 + 1
    return (index + 1) // 2 + 1, (index - 1) // 2 + 1


def sweep_schedule(codes, plates, flight, lag):
    """Windows (code, change, index, before, after) of the sweep.

    Each code is set at `change` and measured on input edges `index` and
    `index` + 1. `before` and `after` are the nodes bounding the step into
    and out of the code. The first code holds from rest and is measured on
    the third clock period. `flight` gives the line's delay at a code.
    """
    windows = [[codes[0], 0.0, 4, None, None]]
    for new in codes[1:]:
        old, change, index, _, _ = windows[-1]
        first, last = step_span(old, new, plates)
        windows[-1][4] = last
        clear = edge_time(index + 1) + lag + MARGIN * node_delay(flight, old, last) + GUARD
        change = max(clear, change + 2 * CODE_EDGE)
        start = change + SETTLE - lag - node_delay(flight, new, first) / MARGIN + GUARD
        index = max(index + 2, math.ceil((start - FIRST_RISE) / HALF - 1e-9))
        windows.append([new, change, index, first, None])
    return [tuple(w) for w in windows]


def node_delay(flight, code, node):
    """Delay from the input to the crossing of a line node.

    The delay of code 0 is shared evenly by every stage, and what a code
    adds by the loaded nodes n1 to n32.
    """
    base = flight(0)
    loaded = min(1.0, max(0.0, node / LOADED_NODES))
    return base * (node + 1) / STAGES + (flight(code) - base) * loaded


def hold_schedule(codes, start):
    """Changes (code, time) that each hold for HOLD and a phase shift."""
    changes = []
    t = start
    for k, code in enumerate(codes):
        changes.append((code, t))
        t += HOLD + (k * PHASE_SHIFT) % HALF
    return changes, t


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_sources(changes):
    """PWL source and static CMOS impedance for every code bit, from a
    list of (code, time) that starts at time 0."""
    lines = []
    for bit in range(BITS):
        level = (changes[0][0] >> bit) & 1
        points = [(0.0, level)]
        for code, t in changes[1:]:
            new = (code >> bit) & 1
            if new != level:
                points += [(t, level), (t + CODE_EDGE, new)]
                level = new
        text = " ".join(f"{t:.6e} {{{'vdd' if v else 0}}}" for t, v in points)
        lines.append(f"Vc{bit}  cs{bit}  0  pwl({text})")
        lines.append(f"Rc{bit}  cs{bit}  c{bit}  {CODE_SOURCE_OHM}")
    return "\n".join(lines)


def measure_lines(name, rise, fall, half):
    """.meas lines of the four output edges launched by input rise `rise`
    and input fall `fall`, numbered from the end of the supply ramp."""
    numbers = {"rise": rise, "fall": fall}
    lines = []
    for edge, (launch, output, direction) in OUTPUTS.items():
        lines.append(
            f".meas tran {name}_{edge} trig v(in) val={half:.6g} "
            f"{launch}={numbers[launch]} td={POWER_UP:.4g} "
            f"targ v({output}) val={half:.6g} "
            f"{direction}={numbers[launch]} td={POWER_UP:.4g}")
    return lines


def deck_text(header, netlist, changes, measures, stop, data, probes):
    marks = {"CEILING": f"{CEILING:.3g}", "HEADER": header, "NETLIST": netlist,
             "FIRST_RISE": f"{FIRST_RISE:.6g}", "CODES": code_sources(changes),
             "MEASURES": "\n".join(measures), "STOP": f"{stop:.6e}", "DATA": data,
             "PROBES": " ".join(probes)}
    text = DECK.read_text()
    for key, value in marks.items():
        if f"@{key}@" not in text:
            raise BenchError(f"{DECK.name} has no @{key}@ mark")
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{DECK.name}: unfilled marks {sorted(set(left))}")
    return text


def run_deck(name, header, netlist, changes, measures, stop, workdir, nodes=()):
    """Runs a deck; returns its log and the saved waveforms, keyed in,
    ck_even, ck_odd and n<node> for the named line nodes."""
    data = Path(workdir) / f"{name}.txt"
    if data.exists():
        data.unlink()
    probes = ["v(in)", "v(ck_even)", "v(ck_odd)"] + [f"v(xdsk.n{n})" for n in nodes]
    deck = deck_text(header, netlist, changes, measures, stop, data.name, probes)
    text = ngspice.run(deck, workdir, name)
    log(f"{name}_solver", ngspice.solver_text(ngspice.solver_counts(text)))
    keys = ["time", "in", "ck_even", "ck_odd"] + [f"n{n}" for n in nodes]
    return text, distinct_times(ngspice.read_wrdata(data, keys))


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def distinct_times(wave):
    """Drops rows that repeat the time of the row before.

    ngspice can take steps of about 1e-18 s after a breakpoint, which
    wrdata prints with one time stamp. Time that runs backwards fails.
    """
    step = np.diff(wave["time"])
    if np.any(step < 0):
        raise BenchError("waveform time runs backwards")
    keep = np.concatenate([[True], step > 0])
    return {key: values[keep] for key, values in wave.items()}


def read_measures(text, names):
    """{name: (delay, launch, arrival)} of the named .meas results.

    ngspice keeps no value for a failed .meas, so every name must be
    printed with a finite, positive delay, and a name printed twice must
    repeat its value.
    """
    found = {}
    for name, delay, arrival, launch in MEASURE_LINE.findall(text):
        name = name.lower()
        try:
            values = tuple(float(v) for v in (delay, launch, arrival))
        except ValueError:
            raise BenchError(f"measure {name} reads {delay!r}") from None
        if found.setdefault(name, values) != values:
            raise BenchError(f"measure {name} printed with two values")
    out = {}
    for name in names:
        if name not in found:
            raise BenchError(f"measure {name} failed or is missing")
        delay, launch, arrival = found[name]
        if not all(math.isfinite(v) for v in found[name]) or delay <= 0:
            raise BenchError(f"measure {name} reads {delay!r}")
        out[name] = found[name]
    return out


def edge_counts(wave, half, due_before, end):
    """Output edges lost or added before `end`. Every input edge launched
    before `due_before` must have arrived by then."""
    within = (wave["time"] > POWER_UP) & (wave["time"] < end)
    time = wave["time"][within]
    edges = {}
    for key in ("in", "ck_even", "ck_odd"):
        edges[key] = {"rise": measure.crossings(time, wave[key][within], half, True),
                      "fall": measure.crossings(time, wave[key][within], half, False)}
    missing = added = 0
    for launch, output, direction in OUTPUTS.values():
        launched = edges["in"][launch]
        arrived = edges[output][direction].size
        missing += max(0, int(np.sum(launched < due_before)) - arrived)
        added += max(0, arrived - launched.size)
    return missing, added


def pulse_checks(wave, vdd, start, end):
    """Runt pulses and the shortest high or low phase at the outputs
    between `start` and `end`."""
    within = (wave["time"] > max(start, POWER_UP)) & (wave["time"] < end)
    time = wave["time"][within]
    runts = 0
    phase = math.inf
    for key in ("ck_even", "ck_odd"):
        trace = wave[key][within]
        runts += measure.runt_count(time, trace, vdd, TAIL)
        rises, falls = measure.schmitt_edges(time, trace, 0.2 * vdd, 0.8 * vdd)
        phase = min(phase, *measure.shortest_phases(rises, falls))
    return runts, phase


def node_crossing(edges, node, index):
    """Crossing time at line node `node` of input edge `index`.

    n0 is the inverted input, so odd nodes follow the input's direction.
    """
    rising = (index % 2 == 0) == (node % 2 == 1)
    times = edges["rise" if rising else "fall"]
    if index // 2 >= times.size:
        raise BenchError(f"node n{node} shows no crossing for input edge {index}")
    return times[index // 2]


def step_clearance(wave, windows, half):
    """Smallest margins, over the measured edges, by which each edge
    reached the nodes of the step into its code after the settling time
    and cleared the nodes of the step out of its code before that step."""
    awake = wave["time"] > POWER_UP
    time = wave["time"][awake]
    edges = {}
    for key in wave:
        if key.startswith("n"):
            edges[int(key[1:])] = {
                "rise": measure.crossings(time, wave[key][awake], half, True),
                "fall": measure.crossings(time, wave[key][awake], half, False)}
    settled = cleared = math.inf
    for k, (_, change, index, before, after) in enumerate(windows):
        for edge in (index, index + 1):
            if before is not None:
                reached = node_crossing(edges[before], before, edge)
                settled = min(settled, reached - change - SETTLE)
            if after is not None:
                passed = node_crossing(edges[after], after, edge)
                cleared = min(cleared, windows[k + 1][1] - passed)
    return settled, cleared


def sweep_figures(table):
    """Steps and range from {output edge: delays of codes 0..N-1}.

    The largest and the smallest step are taken over every output edge,
    and the range is the smallest of the four. Each figure also names the
    output edge and the upper code of its step.
    """
    if sorted(table) != sorted(OUTPUTS):
        raise BenchError(f"sweep_figures: need the output edges {sorted(OUTPUTS)}")
    delays = {}
    for edge in OUTPUTS:
        values = np.asarray(table[edge], dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise BenchError(f"sweep_figures: {edge} needs two or more finite delays")
        delays[edge] = values
    if len({v.size for v in delays.values()}) != 1:
        raise BenchError("sweep_figures: the output edges hold different code counts")
    steps = {edge: np.diff(values) for edge, values in delays.items()}
    high = max(OUTPUTS, key=lambda e: steps[e].max())
    low = min(OUTPUTS, key=lambda e: steps[e].min())
    narrow = min(OUTPUTS, key=lambda e: delays[e][-1] - delays[e][0])
    return {
        "step_max": (float(steps[high].max()), high, int(np.argmax(steps[high])) + 1),
        "step_min": (float(steps[low].min()), low, int(np.argmin(steps[low])) + 1),
        "range": (float(delays[narrow][-1] - delays[narrow][0]), narrow),
    }


def write_table(path, table, command, conditions):
    lines = [f"# generated by {command}",
             "# " + ", ".join(f"{key} {value}" for key, value in conditions.items()),
             "# delay from the input crossing to the output crossing, ps",
             "code  " + "  ".join(f"{edge:>10s}" for edge in OUTPUTS)]
    for code in range(CODES):
        lines.append(f"{code:4d}  " + "  ".join(f"{table[edge][code] * 1e12:10.3f}"
                                                 for edge in OUTPUTS))
    Path(path).write_text("\n".join(lines) + "\n")
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def probe(header, netlist, code, vdd, workdir):
    """Line held at one code from rest; the running delay of each output
    edge, the first-pulse delay and the lag of `in` behind the source."""
    half = vdd / 2
    names = [f"p{k}" for k in range(1, PROBE_EDGES + 1)]
    measures = []
    for k, name in enumerate(names, start=1):
        measures += measure_lines(name, k, k, half)
    text, wave = run_deck(f"probe_{code}", header, netlist, [(code, 0.0)], measures,
                          PROBE_STOP, workdir)

    # the first pulse after a quiet line must pass whole
    measured = edge_time(2 * PROBE_EDGES - 1) + HALF / 2
    missing, added = edge_counts(wave, half, measured, math.inf)
    runts, _ = pulse_checks(wave, vdd, POWER_UP, math.inf)
    if missing or added or runts:
        raise BenchError(f"code {code} from rest lost {missing}, added {added} "
                         f"and cut {runts} clock edges")

    found = read_measures(text, [f"{n}_{e}" for n in names for e in OUTPUTS])
    last = names[-1]
    running = {e: found[f"{last}_{e}"][0] for e in OUTPUTS}
    first = {e: found[f"p1_{e}"][0] for e in OUTPUTS}
    lag = found[f"{last}_even_rise"][1] - edge_time(2 * (PROBE_EDGES - 1))
    return running, first, lag


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR",
                                                            "build/deskew_line"))
    parser.add_argument("--wire", type=float, default=None,
                        help="wire load factor, when not set by signoff")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir)
    command = f"python3 benches/deskew_line.py --corner {args.corner}"
    try:
        status = bench(args, workdir, command)
    except (BenchError, ngspice.SimulationError, measure.MeasureError,
            characterise.CharacterisationError) as error:
        print(f"deskew bench at {args.corner} failed: {error}", file=sys.stderr)
        status = 1
    print(f"bench_cpu_minutes = {ngspice.cpu_seconds() / 60:.2f}")
    return status


def bench(args, workdir, command):
    overrides = {"wire": args.wire} if args.wire is not None else None
    header, netlist = ngspice.environment_inputs(args.corner, overrides, cells=CELLS)
    conditions = characterise.header_conditions(header)
    vdd = conditions["vdd"]
    half = vdd / 2
    log("conditions", ", ".join(f"{k} {v}" for k, v in conditions.items()))

    # codes 0 and 255 from rest
    low, low_first, lag = probe(header, netlist, 0, vdd, workdir)
    high, high_first, _ = probe(header, netlist, CODES - 1, vdd, workdir)
    flight_low, flight_high = max(low.values()), max(high.values())
    log("probe_ps", f"code 0 {flight_low * 1e12:.2f}, code 255 {flight_high * 1e12:.2f}, "
        f"first pulse at code 255 {max(high_first.values()) * 1e12:.2f}, "
        f"input lag {lag * 1e12:.2f}")

    # every code in Gray order, then the jumps
    def flight(code):
        return flight_low + (flight_high - flight_low) * code / (CODES - 1)

    windows = sweep_schedule(gray_codes(), plate_nodes(netlist), flight, lag)
    last_code, _, last_index, _, _ = windows[-1]
    sweep_end = edge_time(last_index + 1) + lag + MARGIN * flight(last_code) + GUARD
    steps, jump_start = hold_schedule(STEPS, sweep_end)
    jumps, stop = hold_schedule(JUMPS, jump_start)
    changes = [(w[0], w[1]) for w in windows] + steps + jumps
    nodes = sorted({n for w in windows for n in w[3:] if n is not None})
    measures = []
    for code, _, index, _, _ in windows:
        measures += measure_lines(f"k{code}", *edge_numbers(index), half)
    text, wave = run_deck("sweep", header, netlist, changes, measures, stop, workdir,
                          nodes)
    log("simulated_ns", f"{stop * 1e9:.1f}, sweep {sweep_end * 1e9:.1f}, "
        f"steps to {jump_start * 1e9:.1f}")

    # every edge of the sweep and the single steps accounted for
    flown = MARGIN * flight_high + GUARD + lag
    missing, added = edge_counts(wave, half, jump_start - flown, jump_start)
    runts, phase = pulse_checks(wave, vdd, POWER_UP, jump_start)
    print(f"missing_edges = {missing}")
    print(f"added_edges = {added}")
    print(f"runt_pulses = {runts}")
    print(f"phase_min_ps = {phase * 1e12:.2f}")

    # The jumps are what the one-step rule of the logic keeps out, so their
    # lost edges and short phases are shown and fail nothing.
    missing_jumps, added_jumps = edge_counts(wave, half, stop - flown, math.inf)
    runts_jumps, phase_jumps = pulse_checks(wave, vdd, jump_start, math.inf)
    print(f"jump_missing_edges = {missing_jumps}")
    print(f"jump_added_edges = {added_jumps}")
    print(f"jump_runt_pulses = {runts_jumps}")
    print(f"jump_phase_min_ps = {phase_jumps * 1e12:.2f}")
    if missing or added or runts:
        raise BenchError("the line lost, added or cut a clock edge, so no "
                         "code delay can be paired")

    # each measured edge clear of the steps into and out of its code
    settled, cleared = step_clearance(wave, windows, half)
    log("clearance_ps", f"at least {settled * 1e12:.1f} beyond the settling after a "
        f"step, {cleared * 1e12:.1f} between an edge and the next step")
    if settled < 0 or cleared < 0:
        raise BenchError("a measured edge met a code step")

    found = read_measures(text, [f"k{c}_{e}" for c in range(CODES) for e in OUTPUTS])
    table = {edge: np.zeros(CODES) for edge in OUTPUTS}
    for code, _, _, _, _ in windows:
        for edge in OUTPUTS:
            delay, _, arrival = found[f"k{code}_{edge}"]
            if arrival > sweep_end:
                raise BenchError(f"code {code} {edge} arrived at {arrival:.5g} s, "
                                 f"after the sweep ended at {sweep_end:.5g} s")
            table[edge][code] = delay
    path = workdir / "deskew_delays.txt"
    # the table goes to the log as well, so that the run's output holds it
    for line in write_table(path, table, command, conditions)[2:]:
        print(line, file=sys.stderr)
    log("delay_table", path)

    for code, running in ((0, low), (CODES - 1, high)):
        shift = max(abs(table[e][code] - running[e]) for e in OUTPUTS)
        log(f"code{code}_swept_against_held_ps", f"{shift * 1e12:.3f}")

    figures = sweep_figures(table)
    value, edge, code = figures["step_max"]
    log("step_max", f"{edge}, code {code - 1} to {code}")
    print(f"step_max_ps = {value * 1e12:.3f}")
    value, edge, code = figures["step_min"]
    log("step_min", f"{edge}, code {code - 1} to {code}")
    print(f"step_min_ps = {value * 1e12:.3f}")
    value, edge = figures["range"]
    log("range", edge)
    print(f"range_ps = {value * 1e12:.2f}")
    print(f"delay_code0_ps = {max(table[e][0] for e in OUTPUTS) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
