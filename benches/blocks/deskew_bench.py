# ----------------------------------------------------------------------------
# deskew_bench.py    code sweep and stepping under a running clock
# ----------------------------------------------------------------------------
"""Transient bench of the deskew line at one corner.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/deskew_bench.py --corner tt
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import ngspice
from benches.blocks.strobe_rx_bench import crossings

PERIOD = 250e-12            # 4 GHz DQS
FIRST_RISE = 200e-12        # first rising input edge
SETTLE = 300e-12            # settling after a code step before an edge counts
GUARD = 30e-12              # margin after the last measured edge leaves
FLIGHT_MARGIN = 1.15        # on the interpolated flight time
PHASE_STEP = 13e-12         # keeps code changes off a fixed clock phase
BITS = 7
CODES = 2 ** BITS
DOWN_TO = 111               # the down sweep crosses one segment boundary
CODE_EDGE = 20e-12          # code bit edges
CODE_SOURCE_OHM = 1000      # code bits come from static CMOS
CLOCK_SOURCE_OHM = 200
SLICER_CLK_NFIN = (48, 28)  # nmos, pmos fins on a slicer's clock pin
TAIL = 50e-12               # end of a record where an edge may be cut off
PROBE_SWITCH = 1.6e-9       # the probe run moves from code 127 to code 0 here
PROBE_STOP = 2.4e-9
PROBE_SETTLED = 0.25e-9     # edges launched later may still be in flight
RAMP = 50e-12              # supply and code levels rise from zero
POWER_UP = 150e-12          # edges before this belong to the supply ramp
OPTIONS = ".option rshunt=1e9"


# ----------------------------------------------------------------------------
# Edge measurement
# ----------------------------------------------------------------------------

def paired_delays(launch, arrive):
    """Delay of the k-th arriving edge from the k-th launched edge.

    The line is a first-in first-out chain of edges that starts at rest, so
    edges pair by their index. Launched edges still in flight at the end may
    have no partner. An arriving edge without a launch, or one that comes
    before its launch, fails.
    """
    launch = np.asarray(launch, dtype=float)
    arrive = np.asarray(arrive, dtype=float)
    if launch.size == 0:
        raise ValueError("paired_delays: no launched edges")
    if arrive.size > launch.size:
        raise ValueError(f"paired_delays: {arrive.size} edges arrived for "
                         f"{launch.size} launched")
    delays = arrive - launch[:arrive.size]
    if np.any(delays <= 0):
        first = int(np.nonzero(delays <= 0)[0][0])
        raise ValueError(f"paired_delays: edge {first} arrives before it leaves")
    return delays


def schmitt_edges(time, wave, low, high):
    """Rising and falling edges of a waveform with hysteresis.

    An edge counts only when the wave swings from below `low` to above
    `high` or back. Each edge is timed where it last passed the middle of
    the two levels. Returns (rise_times, fall_times).
    """
    if not low < high:
        raise ValueError("schmitt_edges: low must be below high")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    middle = (low + high) / 2
    rise_mid = crossings(time, wave, middle, True)
    fall_mid = crossings(time, wave, middle, False)
    rises, falls = [], []
    state = None
    for i in np.nonzero((wave > high) | (wave < low))[0]:
        level = wave[i] > high
        if level == state:
            continue
        if state is not None:
            pool = rise_mid if level else fall_mid
            before = pool[pool <= time[i]]
            (rises if level else falls).append(before[-1])
        state = level
    return np.array(rises), np.array(falls)


def edge_count_error(launch, arrive, settled_before):
    """Edges lost or added by the line.

    Every edge launched before `settled_before` must have arrived, and no
    more edges may arrive than were launched.
    """
    launch = np.asarray(launch, dtype=float)
    arrived = np.asarray(arrive, dtype=float).size
    due = int(np.sum(launch < settled_before))
    return max(0, due - arrived) + max(0, arrived - launch.size)


def runt_count(time, wave, vdd):
    """Partial pulses: crossings of vdd/2 that are not full swings.

    Crossings in the last TAIL of the record are left out, because an edge
    cut off by the end of the run has not finished its swing.
    """
    last = time[-1] - TAIL
    rise_half = crossings(time, wave, vdd / 2, True)
    fall_half = crossings(time, wave, vdd / 2, False)
    rises, falls = schmitt_edges(time, wave, 0.2 * vdd, 0.8 * vdd)
    half = np.sum(rise_half < last) + np.sum(fall_half < last)
    full = np.sum(rises < last) + np.sum(falls < last)
    return int(half - full)


def shortest_phases(rises, falls):
    """Shortest high phase and shortest low phase between full edges."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    highs, lows = [], []
    for r in rises:
        after = falls[falls > r]
        if after.size:
            highs.append(after[0] - r)
    for f in falls:
        after = rises[rises > f]
        if after.size:
            lows.append(after[0] - f)
    if not highs or not lows:
        raise ValueError("shortest_phases: no complete pulse")
    return min(highs), min(lows)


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


def sweep_figures(even, odd):
    """Step, range and even/odd skew from the delays of codes 0..N-1.

    even and odd map code to delay. Steps are taken between adjacent codes
    of each edge, and the worst of the two edges is kept.
    """
    codes = sorted(even)
    if codes != sorted(odd) or codes != list(range(len(codes))) or len(codes) < 2:
        raise ValueError("sweep_figures: even and odd must hold the same codes 0..N-1")
    d_even = np.array([even[c] for c in codes])
    d_odd = np.array([odd[c] for c in codes])
    steps = np.concatenate([np.diff(d_even), np.diff(d_odd)])
    return {
        "step_max": float(np.max(steps)),
        "step_min": float(np.min(steps)),
        "range": float(min(d_even[-1] - d_even[0], d_odd[-1] - d_odd[0])),
        "skew_max": float(np.max(np.abs(d_even - d_odd))),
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

def code_sources(schedule):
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
        lines.append(f"vc{bit}  cs{bit}  0  pwl({text})")
        lines.append(f"rc{bit}  cs{bit}  c{bit}  {CODE_SOURCE_OHM}")
    return "\n".join(lines)


def deck_text(corner, schedule, stop, data_path, overrides=None):
    header, cells = ngspice.environment_inputs(corner, overrides, cells=["deskew"])
    n_fins, p_fins = SLICER_CLK_NFIN
    high = PERIOD / 2 - 20e-12
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
{OPTIONS}

* supply ramp, so that the operating point is the unpowered state
vsup   sup   0  pwl(0 0 {RAMP:.6g} {{vdd}})
vi     sup   vdd_line  0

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

{code_sources(schedule)}

xline  in c0 c1 c2 c3 c4 c5 c6 ck_even ck_odd vdd_line 0 deskew

* slicer clock pins, even and odd
nlen   le  ck_even  0    0    nmos_lvt l=20n nfin={n_fins}
nlep   le  ck_even  sup  sup  pmos_lvt l=20n nfin={p_fins}
cle    le  0  {{wire*0.15f}}
nlon   lo  ck_odd   0    0    nmos_lvt l=20n nfin={n_fins}
nlop   lo  ck_odd   sup  sup  pmos_lvt l=20n nfin={p_fins}
clo    lo  0  {{wire*0.15f}}
cwe    ck_even  0  {{wire*0.5f}}
cwo    ck_odd   0  {{wire*0.5f}}

.save v(in) v(ck_even) v(ck_odd) i(vi)
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 1p
wrdata {data_path} v(in) v(ck_even) v(ck_odd) i(vi)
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

vsup  sup  0  {{vdd}}
vin   in   0  dc 0 ac 1
xline in 0 0 0 0 0 0 0 ck_even ck_odd sup 0 deskew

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
    one clean fall, with the flight time interpolated between codes 0 and
    127.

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


def run_sweep(corner, workdir, name, schedule, stop, overrides):
    data = Path(workdir) / f"{name}.dat"
    if data.exists():
        data.unlink()
    deck = deck_text(corner, schedule, stop, data.name, overrides)
    ngspice.run(deck, workdir, name)
    return ngspice.read_wrdata(data, ["time", "in", "even", "odd", "supply"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default="/tmp/work_deskew")
    parser.add_argument("--wire", type=float, default=None,
                        help="wire load factor, when not set by signoff")
    args = parser.parse_args(argv)

    overrides = {"wire": args.wire} if args.wire is not None else None
    run_name = args.corner if args.wire is None else f"{args.corner}_wire{args.wire:g}"
    workdir = Path(args.workdir) / run_name
    vdd = ngspice.corner_params(args.corner)["vdd"]
    figures = {}

    # probe: flight time at the two ends of the code range, the longest
    # first, so that its first pulse also crosses a line at rest
    probe_schedule = [(CODES - 1, 0.0, PROBE_SWITCH), (0, PROBE_SWITCH, PROBE_STOP)]
    wave = run_sweep(args.corner, workdir, "deskew_probe", probe_schedule,
                     PROBE_STOP, overrides)
    t = wave["time"]
    in_rise, in_fall = edges(t, wave["in"], vdd)
    even_rise, _ = edges(t, wave["even"], vdd)
    odd_rise, _ = edges(t, wave["odd"], vdd)
    lost = (edge_count_error(in_rise, even_rise, PROBE_STOP - PROBE_SETTLED)
            + edge_count_error(in_fall, odd_rise, PROBE_STOP - PROBE_SETTLED))
    if lost:
        print(f"probe_edge_count_error = {lost}")
        raise ngspice.SimulationError("the probe run lost or added edges at code 127")
    ends = {}
    for label, launch, arrive in (("even", in_rise, even_rise), ("odd", in_fall, odd_rise)):
        delays = paired_delays(launch, arrive)
        ends[label] = code_delays(probe_schedule, launch, delays, SETTLE)
    flight_low = max(ends["even"][0], ends["odd"][0])
    flight_high = max(ends["even"][CODES - 1], ends["odd"][CODES - 1])
    high_window = (t > 0.4e-9) & (t < PROBE_SWITCH)
    low_window = (t > PROBE_SWITCH + 0.4e-9) & (t < PROBE_STOP)
    figures["supply_code0_ua"] = float(np.mean(wave["supply"][low_window])) * 1e6
    figures["supply_code127_ua"] = float(np.mean(wave["supply"][high_window])) * 1e6

    # Sweep up through every code under the running clock, then down across
    # one segment boundary. The last edges of each code give its delay, and
    # every edge checks that no step adds, drops or cuts a pulse.
    codes = list(range(CODES)) + list(range(CODES - 2, DOWN_TO - 1, -1))
    schedule = make_schedule(codes, flight_low, flight_high, FIRST_RISE - PERIOD / 2)
    schedule[0] = (0, 0.0, schedule[0][2])
    stop = schedule[-1][2]
    wave = run_sweep(args.corner, workdir, "deskew_sweep", schedule, stop, overrides)
    t = wave["time"]
    in_rise, in_fall = edges(t, wave["in"], vdd)
    even_rise, even_fall = edges(t, wave["even"], vdd)
    odd_rise, odd_fall = edges(t, wave["odd"], vdd)

    settled = stop - FLIGHT_MARGIN * flight_high - GUARD
    count_error = (edge_count_error(in_rise, even_rise, settled)
                   + edge_count_error(in_fall, even_fall, settled)
                   + edge_count_error(in_fall, odd_rise, settled)
                   + edge_count_error(in_rise, odd_fall, settled))
    if count_error:
        print(f"edge_count_error = {count_error}")
        raise ngspice.SimulationError("the line added or dropped clock edges, "
                                      "so no code delay can be paired")
    figures["edge_count_error"] = count_error

    up = schedule[:CODES]
    pairs = {
        "even": (in_rise, paired_delays(in_rise, even_rise)),
        "odd": (in_fall, paired_delays(in_fall, odd_rise)),
    }
    static = {label: code_delays(up, launch, delays, SETTLE)
              for label, (launch, delays) in pairs.items()}
    sweep = sweep_figures(static["even"], static["odd"])
    figures["delay_code0_ps"] = max(static["even"][0], static["odd"][0]) * 1e12
    figures["delay_code127_ps"] = max(static["even"][CODES - 1],
                                      static["odd"][CODES - 1]) * 1e12
    figures["step_max_ps"] = sweep["step_max"] * 1e12
    figures["step_min_ps"] = sweep["step_min"] * 1e12
    figures["range_ps"] = sweep["range"] * 1e12
    figures["skew_max_ps"] = sweep["skew_max"] * 1e12

    # stepping under the running clock
    figures["simulated_ns"] = stop * 1e9
    figures["input_edges"] = int(in_rise.size + in_fall.size)
    awake = t > POWER_UP
    figures["runt_pulses"] = (runt_count(t[awake], wave["even"][awake], vdd)
                              + runt_count(t[awake], wave["odd"][awake], vdd))
    high_even, low_even = shortest_phases(even_rise, even_fall)
    high_odd, low_odd = shortest_phases(odd_rise, odd_fall)
    figures["phase_min_ps"] = min(high_even, low_even, high_odd, low_odd) * 1e12
    down = schedule[CODES - 1:]
    worst = 0.0
    for label, (launch, delays) in pairs.items():
        worst = max(worst, excursion(up, launch, delays, static[label]))
        down_static = code_delays(down, launch, delays, SETTLE)
        worst = max(worst, excursion(down, launch, delays, down_static))
    figures["step_excursion_ps"] = worst * 1e12

    log = ngspice.run(input_cap_deck(args.corner, overrides), workdir, "deskew_cin")
    cin = ngspice.measures(log).get("cin")
    if cin is None or not cin > 0:
        raise ngspice.SimulationError(f"input capacitance not measured ({cin})")
    figures["cin_in_ff"] = cin * 1e15

    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    if figures["runt_pulses"]:
        print("deskew_bench: the line passed a partial pulse", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"deskew_bench: {error}", file=sys.stderr)
        sys.exit(1)
