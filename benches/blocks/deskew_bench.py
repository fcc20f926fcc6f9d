# ----------------------------------------------------------------------------
# deskew_bench.py    code sweep and stepping under a running clock
# ----------------------------------------------------------------------------
"""Transient bench of the deskew line at one corner.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/deskew_bench.py --corner tt
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import ngspice
from benches.measure import (crossings, edge_count_error, paired_delays,
                             runt_count, shortest_phases)

PERIOD = 250e-12            # 4 GHz DQS
FIRST_RISE = 1.0e-9         # first rising input edge
SETTLE = 300e-12            # settling after a code step before an edge counts
GUARD = 30e-12              # margin after the last measured edge leaves
FLIGHT_MARGIN = 1.15        # on the interpolated flight time
PHASE_STEP = 13e-12         # keeps code changes off a fixed clock phase
BITS = 8
CODES = 2 ** BITS
DOWN_FROM = 131             # the down run crosses the boundary of the top bit
DOWN_TO = 124
CODE_EDGE = 20e-12          # code bit edges
CODE_SOURCE_OHM = 1000      # code bits come from static CMOS
CLOCK_SOURCE_OHM = 200
SLICER_CLK_NFIN = (48, 28)  # nmos, pmos fins on a slicer's clock pin
TAIL = 50e-12               # end of a record where an edge may be cut off
PROBE_STOP = FIRST_RISE + 1.6e-9
PROBE_SETTLED = 0.9e-9      # probe edges launched later may still be in flight
RAMP = 50e-12               # supply and code levels rise from zero
POWER_UP = 0.8e-9           # edges before this belong to the supply ramp
OPTIONS = ".option rshunt=1e9"
OUTPUTS = ("even_rise", "even_fall", "odd_rise", "odd_fall")


# ----------------------------------------------------------------------------
# Code delays
# ----------------------------------------------------------------------------

def code_delays(schedule, launch, delays, flight):
    """Delay of each code from the last edge that saw only that code.

    schedule is a list of (code, start, end) windows, launch and delays the
    launched edges and their paired delays, flight the settling time the
    code needs before an edge counts. An edge counts for a window when it
    leaves at least `flight` after the window starts and arrives before the
    window ends. Returns {code: delay}; a window with no such edge fails.
    """
    launch = np.asarray(launch, dtype=float)[:len(delays)]
    delays = np.asarray(delays, dtype=float)
    result = {}
    for code, start, end in schedule:
        clean = (launch >= start + flight) & (launch + delays <= end)
        if not np.any(clean):
            raise ValueError(f"code_delays: no clean edge for code {code} "
                             f"in {start:.4g}..{end:.4g} s")
        result[code] = float(delays[clean][-1])
    return result


def sweep_figures(delays):
    """Steps, range and even/odd skew from the delays of codes 0..N-1.

    delays maps each output edge of OUTPUTS to {code: delay}. Steps are
    taken between adjacent codes of every output edge and the worst is
    kept. The range is the smallest of the four, and the skew compares the
    two rising edges, on which the slicers sample.
    """
    if sorted(delays) != sorted(OUTPUTS):
        raise ValueError(f"sweep_figures: need the output edges {OUTPUTS}")
    codes = sorted(delays[OUTPUTS[0]])
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise ValueError("sweep_figures: every output edge must hold codes 0..N-1")
    if any(sorted(delays[name]) != codes for name in OUTPUTS):
        raise ValueError("sweep_figures: every output edge must hold codes 0..N-1")
    table = {name: np.array([delays[name][c] for c in codes]) for name in OUTPUTS}
    steps = np.concatenate([np.diff(table[name]) for name in OUTPUTS])
    return {
        "step_max": float(np.max(steps)),
        "step_min": float(np.min(steps)),
        "range": float(min(table[name][-1] - table[name][0] for name in OUTPUTS)),
        "skew_max": float(np.max(np.abs(table["even_rise"] - table["odd_rise"]))),
    }


def excursion(schedule, launch, delays, static):
    """Worst delay, outside the span of the two codes, of an edge that was
    in flight at a code step or left before the new code had settled.
    """
    launch = np.asarray(launch, dtype=float)[:len(delays)]
    delays = np.asarray(delays, dtype=float)
    worst = 0.0
    for (old, _, change), (new, _, _) in zip(schedule[:-1], schedule[1:]):
        low = min(static[old], static[new])
        high = max(static[old], static[new])
        caught = (launch + delays > change) & (launch < change + SETTLE)
        for d in delays[caught]:
            worst = max(worst, low - d, d - high)
    return worst


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_sources(schedule, prefix="", ramp=True):
    """PWL source for every code bit, through a static CMOS-like impedance."""
    lines = []
    for bit in range(BITS):
        level = (schedule[0][0] >> bit) & 1
        points = [(0.0, 0), (RAMP, level)]
        for code, start, _ in schedule[1:]:
            new = (code >> bit) & 1
            if new != level:
                points += [(start, level), (start + CODE_EDGE, new)]
                level = new
        text = " ".join(f"{t:.6g} {{{'vdd' if v else 0}}}" for t, v in points)
        lines.append(f"vc{prefix}{bit}  cs{prefix}{bit}  0  pwl({text})")
        lines.append(f"rc{prefix}{bit}  cs{prefix}{bit}  c{prefix}{bit}  {CODE_SOURCE_OHM}")
    return "\n".join(lines)


def line_and_load(name, schedule):
    """One deskew line on its own supply probe, with both slicer clock pins."""
    n_fins, p_fins = SLICER_CLK_NFIN
    bits = " ".join(f"c{name}{bit}" for bit in range(BITS))
    return f"""
{code_sources(schedule, name)}
vi{name}    sup   vdd_{name}  0
x{name}     in {bits} ck_even_{name} ck_odd_{name} vdd_{name} 0 deskew
nle{name}n  le{name}  ck_even_{name}  0    0    nmos_lvt l=20n nfin={n_fins}
nle{name}p  le{name}  ck_even_{name}  sup  sup  pmos_lvt l=20n nfin={p_fins}
cle{name}   le{name}  0  {{wire*0.15f}}
nlo{name}n  lo{name}  ck_odd_{name}   0    0    nmos_lvt l=20n nfin={n_fins}
nlo{name}p  lo{name}  ck_odd_{name}   sup  sup  pmos_lvt l=20n nfin={p_fins}
clo{name}   lo{name}  0  {{wire*0.15f}}
cwe{name}   ck_even_{name}  0  {{wire*0.5f}}
cwo{name}   ck_odd_{name}   0  {{wire*0.5f}}
"""


def deck_text(corner, lines, stop, data_path, overrides=None):
    """Bench deck for one or more lines, each given as (name, schedule)."""
    header, cells = ngspice.environment_inputs(corner, overrides, cells=["deskew"])
    high = PERIOD / 2 - 20e-12
    vectors = ["v(in)"]
    for name, _ in lines:
        vectors += [f"v(ck_even_{name})", f"v(ck_odd_{name})", f"i(vi{name})"]
    vectors = " ".join(vectors)
    instances = "".join(line_and_load(name, schedule) for name, schedule in lines)
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
{OPTIONS}

* supply ramp, so that the operating point is the unpowered state
vsup   sup   0  pwl(0 0 {RAMP:.6g} {{vdd}})

* 4 GHz clock through a bench inverter pair
vck    ck_src  0  pulse(0 {{vdd}} {FIRST_RISE - 30e-12:.6g} 20p 20p {high:.6g} {PERIOD:.6g})
rck    ck_src  ck_g  {CLOCK_SOURCE_OHM}
nck1n  ck_b  ck_g  0    0    nmos_lvt l=20n nfin=8
nck1p  ck_b  ck_g  sup  sup  pmos_lvt l=20n nfin=8
nck2n  in    ck_b  0    0    nmos_lvt l=20n nfin=8
nck2p  in    ck_b  sup  sup  pmos_lvt l=20n nfin=8
cckg   ck_g  0  {{wire*0.15f}}
cckb   ck_b  0  {{wire*0.15f}}
cin    in    0  {{wire*0.15f}}
{instances}
.save {vectors}
.control
tran 1p {stop:.6g} 0 1p
{ngspice.wrdata_text(data_path, vectors)}
echo deck_finished_ok
.endc
.end
"""


def input_cap_deck(corner, overrides=None):
    header, cells = ngspice.environment_inputs(corner, overrides, cells=["deskew"])
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Input capacitance at code 0, in held low
* ----------------------------------------------------------------------------
{OPTIONS}

* The operating point goes straight to source stepping. At tt, gmin stepping
* met a singular matrix on the line's floating nodes before source stepping
* converged, and the log check stopped the bench on that warning.
.option noopiter gminsteps=0

vsup  sup  0  {{vdd}}
vin   in   0  dc 0 ac 1
xline in {" ".join(["0"] * BITS)} ck_even ck_odd sup 0 deskew

.control
ac lin 1 4g 4g
let cin = -imag(i(vin)) / (2 * pi * 4e9)
print cin
echo deck_finished_ok
.endc
.end
"""


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def make_schedule(codes, flight_low, flight_high, start):
    """Windows (code, start, end), each long enough for one clean rise and
    one clean fall, with the flight time interpolated between the first and
    the last code.

    An edge that leaves within about 250 ps of a code step is up to 3 ps
    slower than either code, while the plates that the step switched settle,
    so SETTLE is 300 ps.
    """
    schedule = []
    t = start
    for code in codes:
        flight = flight_low + (flight_high - flight_low) * code / (CODES - 1)
        length = SETTLE + PERIOD + FLIGHT_MARGIN * flight + GUARD
        length = math.ceil(length / 10e-12) * 10e-12 + PHASE_STEP
        schedule.append((code, t, t + length))
        t += length
    return schedule


def edges(time, wave, vdd):
    """Crossings of vdd/2 once the supply ramp has settled."""
    awake = time > POWER_UP
    rises = crossings(time[awake], wave[awake], vdd / 2, True)
    falls = crossings(time[awake], wave[awake], vdd / 2, False)
    return rises, falls


def run_lines(corner, workdir, deck_name, lines, stop, overrides):
    """Runs a deck of lines; returns time, in and each line's waveforms."""
    data = Path(workdir) / f"{deck_name}.dat"
    if data.exists():
        data.unlink()
    deck = deck_text(corner, lines, stop, data.name, overrides)
    ngspice.run(deck, workdir, deck_name)
    names = ["time", "in"]
    for name, _ in lines:
        names += [f"even_{name}", f"odd_{name}", f"supply_{name}"]
    return distinct_times(ngspice.read_wrdata(data, names))


def distinct_times(wave):
    """Drops samples that repeat the time of the sample before.

    After some breakpoints ngspice takes steps of about 1e-18 s, which
    wrdata prints with one time stamp. Time that runs backwards fails.
    """
    step = np.diff(wave["time"])
    if np.any(step < 0):
        raise ngspice.SimulationError("waveform time runs backwards")
    keep = np.concatenate([[True], step > 0])
    return {key: values[keep] for key, values in wave.items()}


def line_edges(wave, name, vdd):
    """Input edges and the four output edges of one line."""
    t = wave["time"]
    in_rise, in_fall = edges(t, wave["in"], vdd)
    even_rise, even_fall = edges(t, wave[f"even_{name}"], vdd)
    odd_rise, odd_fall = edges(t, wave[f"odd_{name}"], vdd)
    return {
        "even_rise": (in_rise, even_rise),
        "even_fall": (in_fall, even_fall),
        "odd_rise": (in_fall, odd_rise),
        "odd_fall": (in_rise, odd_fall),
    }


def check_counts(pairs, settled, label):
    error = sum(edge_count_error(launch, arrive, settled)
                for launch, arrive in pairs.values())
    if error:
        print(f"{label}_edge_count_error = {error}")
        raise ngspice.SimulationError(f"the {label} run lost or added clock edges, "
                                      "so no code delay can be paired")


def pulse_checks(wave, names, vdd):
    """Runts and the shortest phase over the outputs of the named lines."""
    t = wave["time"]
    awake = t > POWER_UP
    runts = 0
    phase = math.inf
    for name in names:
        for side in ("even", "odd"):
            trace = wave[f"{side}_{name}"]
            runts += runt_count(t[awake], trace[awake], vdd, TAIL)
            rises, falls = edges(t, trace, vdd)
            phase = min(phase, *shortest_phases(rises, falls))
    return runts, phase


def mean_supply(wave, name, flight):
    """Mean supply current of a line over whole periods after its first
    edge has crossed it."""
    t = wave["time"]
    periods = math.floor((t[-1] - FIRST_RISE - flight) / PERIOD)
    if periods < 1:
        raise ValueError(f"mean_supply: no whole period after the flight of {name}")
    window = t >= t[-1] - periods * PERIOD
    return float(np.mean(wave[f"supply_{name}"][window]))


def main(argv=None):
    parser = ngspice.bench_parser(__doc__, "/tmp/work_deskew",
                                  os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wire", type=float, default=None,
                        help="wire load factor, when not set by signoff")
    args = ngspice.bench_arguments(parser, argv)

    overrides = {"wire": args.wire} if args.wire is not None else None
    run_name = args.corner if args.wire is None else f"{args.corner}_wire{args.wire:g}"
    workdir = Path(args.workdir) / run_name
    vdd = ngspice.corner_params(args.corner)["vdd"]
    figures = {}

    # Probe: a line at the last code and one at code 0, both from rest, so
    # that the first pulse of a burst crosses the longest line after a
    # static strobe. Their flight times size the sweep windows.
    probe = [("long", [(CODES - 1, 0.0, PROBE_STOP)]), ("short", [(0, 0.0, PROBE_STOP)])]
    wave = run_lines(args.corner, workdir, "deskew_probe", probe, PROBE_STOP, overrides)
    flights = {}
    for name, schedule in probe:
        pairs = line_edges(wave, name, vdd)
        check_counts(pairs, PROBE_STOP - PROBE_SETTLED, f"probe_{name}")
        flights[name] = max(code_delays(schedule, launch, paired_delays(launch, arrive), 0.0)
                            [schedule[0][0]] for launch, arrive in pairs.values())
    probe_runts, probe_phase = pulse_checks(wave, ["long", "short"], vdd)
    figures["probe_runt_pulses"] = probe_runts
    figures["probe_phase_min_ps"] = probe_phase * 1e12
    for name, code in (("short", 0), ("long", CODES - 1)):
        figures[f"supply_code{code}_ua"] = mean_supply(wave, name, flights[name]) * 1e6

    # Sweep up through every code under the running clock. The last edges of
    # each code give its delay, and every edge checks that no step adds,
    # drops or cuts a pulse.
    up = make_schedule(range(CODES), flights["short"], flights["long"],
                       FIRST_RISE - PERIOD / 2)
    up[0] = (0, 0.0, up[0][2])
    stop = up[-1][2]
    wave = run_lines(args.corner, workdir, "deskew_sweep", [("sweep", up)], stop, overrides)
    pairs = line_edges(wave, "sweep", vdd)
    check_counts(pairs, stop - FLIGHT_MARGIN * flights["long"] - GUARD, "sweep")
    figures["edge_count_error"] = 0
    paired = {key: (launch, paired_delays(launch, arrive))
              for key, (launch, arrive) in pairs.items()}
    static = {key: code_delays(up, launch, delays, SETTLE)
              for key, (launch, delays) in paired.items()}
    sweep = sweep_figures(static)
    figures["delay_code0_ps"] = max(static[key][0] for key in OUTPUTS) * 1e12
    figures["delay_code255_ps"] = max(static[key][CODES - 1] for key in OUTPUTS) * 1e12
    figures["step_max_ps"] = sweep["step_max"] * 1e12
    figures["step_min_ps"] = sweep["step_min"] * 1e12
    figures["range_ps"] = sweep["range"] * 1e12
    figures["skew_max_ps"] = sweep["skew_max"] * 1e12
    runts, phase = pulse_checks(wave, ["sweep"], vdd)
    worst = max(excursion(up, launch, delays, static[key])
                for key, (launch, delays) in paired.items())
    figures["simulated_ns"] = stop * 1e9
    figures["input_edges"] = int(pairs["even_rise"][0].size + pairs["even_fall"][0].size)

    # Step down across the boundary of the top bit, where every bit changes,
    # from a line that starts at rest.
    codes = range(DOWN_FROM, DOWN_TO - 1, -1)
    down = make_schedule(codes, flights["short"], flights["long"], FIRST_RISE - PERIOD / 2)
    down[0] = (DOWN_FROM, 0.0, down[0][2])
    stop = down[-1][2]
    wave = run_lines(args.corner, workdir, "deskew_down", [("down", down)], stop, overrides)
    pairs = line_edges(wave, "down", vdd)
    check_counts(pairs, stop - FLIGHT_MARGIN * flights["long"] - GUARD, "down")
    for key, (launch, arrive) in pairs.items():
        delays = paired_delays(launch, arrive)
        down_static = code_delays(down, launch, delays, SETTLE)
        worst = max(worst, excursion(down, launch, delays, down_static))
    down_runts, down_phase = pulse_checks(wave, ["down"], vdd)
    figures["simulated_ns"] += stop * 1e9
    figures["runt_pulses"] = runts + down_runts
    figures["phase_min_ps"] = min(phase, down_phase) * 1e12
    figures["step_excursion_ps"] = worst * 1e12

    log = ngspice.run(input_cap_deck(args.corner, overrides), workdir, "deskew_cin")
    figures["cin_in_ff"] = ngspice.input_capacitance(log) * 1e15

    print("code  " + "  ".join(f"{key}_ps" for key in OUTPUTS))
    for code in range(CODES):
        print(f"{code:4d}  " + "  ".join(f"{static[key][code] * 1e12:12.2f}"
                                        for key in OUTPUTS))
    ngspice.print_figures(figures)
    if figures["runt_pulses"] or figures["probe_runt_pulses"]:
        print("deskew_bench: the line passed a partial pulse", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    ngspice.run_main(main, "deskew_bench", 1)
