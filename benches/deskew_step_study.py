# ----------------------------------------------------------------------------
# deskew_step_study.py    step-ceiling study of the deskew bench
# ----------------------------------------------------------------------------
"""Step-ceiling study of the deskew sign-off bench.

`schedule` probes codes 0 and 255 at the bench's ceiling once a corner.
`sweep` then runs the bench's deck and schedule cut to codes 0 to 31 at one
ceiling, and `held` runs code 0 from rest with the clock period set off the
step grid. `compare` and `nodes` set runs of other ceilings against a
finer one, with crossings interpolated linearly and by a cubic.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import deskew_line as bench  # noqa: E402
from benches import measure, ngspice  # noqa: E402
from model import characterise  # noqa: E402

CODES = 32
HELD_CODE = 0
HELD_PERIOD = 250.37e-12    # moves each edge 0.37 ps along the step grid
HELD_PERIODS = 24
HELD_SKIP = 2               # periods before the delays are steady
LINE_NODES = range(bench.LAST_NODE + 1)
NODE_ROWS = ["in", "n0", "n1", "n2", "n4", "n8", "n16", "n24", "n32", "n33",
             "ck_even", "ck_odd"]
WINDOW = 10e-12             # about a crossing, to find the same edge


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def linear_crossings(time, wave, level, rising):
    """Crossings as .meas takes them, linear between the two points about
    each; returns the times and the index of the point before each."""
    time, (wave,) = measure.waveform(time, wave)
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), index


def cubic_crossings(time, wave, level, rising):
    """Crossings of the cubic through the four points about each crossing.

    The cubic passes through the two points that bracket the level, so it
    crosses between them, and exactly once is required. A crossing in the
    first or last interval of the record has no four points and fails.
    """
    time, (wave,) = measure.waveform(time, wave)
    _, index = linear_crossings(time, wave, level, rising)
    out = []
    for i in index:
        if i < 1 or i + 2 >= time.size:
            raise measure.MeasureError(f"cubic_crossings: crossing at {time[i]:.6g} s "
                                       "has no point on one side")
        scale = time[i + 1] - time[i]
        x = (time[i - 1:i + 3] - time[i]) / scale
        coefficients = np.polyfit(x, wave[i - 1:i + 3] - level, 3)
        roots = np.roots(coefficients)
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[(real >= -1e-9) & (real <= 1 + 1e-9)]
        if inside.size != 1:
            raise measure.MeasureError(f"cubic_crossings: {inside.size} crossings of the "
                                       f"cubic at {time[i]:.6g} s")
        out.append(time[i] + scale * float(np.clip(inside[0], 0.0, 1.0)))
    return np.array(out), index


METHODS = {"linear": linear_crossings, "cubic": cubic_crossings}


def awake_edges(wave, keys, level, method):
    """{key: {rise, fall}} crossings after the supply ramp."""
    find = METHODS[method]
    out = {}
    for key in keys:
        out[key] = {}
        for name, rising in (("rise", True), ("fall", False)):
            times, _ = find(wave["time"], wave[key], level, rising)
            out[key][name] = times[times > bench.POWER_UP]
    return out


def window_delays(wave, windows, level, method):
    """{output edge: delays} of the windows, paired as the bench's .meas
    lines pair them."""
    edges = awake_edges(wave, ("in", "ck_even", "ck_odd"), level, method)
    table = {edge: [] for edge in bench.OUTPUTS}
    for _, _, index, _, _ in windows:
        rise, fall = bench.edge_numbers(index)
        numbers = {"rise": rise, "fall": fall}
        for edge, (launch, output, direction) in bench.OUTPUTS.items():
            k = numbers[launch] - 1
            launched, arrived = edges["in"][launch], edges[output][direction]
            if k >= min(launched.size, arrived.size):
                raise StudyError(f"{edge} has no edge {k + 1}")
            table[edge].append(arrived[k] - launched[k])
    return {edge: np.array(values) for edge, values in table.items()}


def point_lateness(wave, reference, key, level, rising, start):
    """Time by which the two points about each crossing of `wave` after
    `start` lag the reference edge at their own voltages, and the number
    of points left out because the reference crossed their voltage other
    than once near the crossing."""
    crossing, index = linear_crossings(wave["time"], wave[key], level, rising)
    keep = crossing > start
    out, left_out = [], 0
    for t, i in zip(crossing[keep], index[keep]):
        near = (reference["time"] > t - WINDOW) & (reference["time"] < t + WINDOW)
        late = []
        for k in (i, i + 1):
            found = measure.crossings(reference["time"][near], reference[key][near],
                                      wave[key][k], rising)
            if found.size == 1:
                late.append(wave["time"][k] - found[0])
            else:
                left_out += 1
        out.append(np.mean(late) if late else np.nan)
    return np.array(out), left_out


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_variant(workdir, period=None, reltol=None):
    """Copy of the bench's deck with the clock period or reltol replaced."""
    text = bench.DECK.read_text()
    changes = []
    if period is not None:
        changes.append(("250p", f"{period * 1e12:.6g}p", 4))
    if reltol is not None:
        changes.append(("reltol=3e-3", f"reltol={reltol}", 1))
    for old, new, count in changes:
        if text.count(old) != count:
            raise StudyError(f"{bench.DECK.name} holds {text.count(old)} of {old!r}, "
                             f"not {count}")
        text = text.replace(old, new)
    path = Path(workdir) / "study_deck.sp"
    path.write_text(text)
    return path


def tag_of(ceiling, reltol):
    return f"{ceiling * 1e12:g}" + (f"_reltol{reltol}" if reltol else "")


def run_schedule(args, workdir):
    """Flight and lag of the probes at the bench's own ceiling, kept in the
    study folder so that every ceiling runs the same schedule."""
    header, netlist = ngspice.environment_inputs(args.corner, None, cells=bench.CELLS)
    vdd = characterise.header_conditions(header)["vdd"]
    low, _, lag = bench.probe(header, netlist, 0, vdd, workdir / "probes")
    high, _, _ = bench.probe(header, netlist, bench.CODES - 1, vdd, workdir / "probes")
    (workdir / "schedule.json").write_text(json.dumps(
        {"corner": args.corner, "low": max(low.values()), "high": max(high.values()),
         "lag": lag}))


def run_folder(workdir, name):
    """Own folder for each run, because ngspice.run writes .spiceinit."""
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_sweep(args, workdir):
    header, netlist = ngspice.environment_inputs(args.corner, None, cells=bench.CELLS)
    vdd = characterise.header_conditions(header)["vdd"]
    half = vdd / 2
    path = workdir / "schedule.json"
    if not path.exists():
        raise StudyError(f"{path} missing, run the schedule action first")
    schedule = json.loads(path.read_text())
    if schedule["corner"] != args.corner:
        raise StudyError(f"{path} belongs to {schedule['corner']}")

    def flight(code):
        return schedule["low"] + (schedule["high"] - schedule["low"]) * code / (bench.CODES - 1)

    codes = bench.gray_codes()[:CODES]
    windows = bench.sweep_schedule(codes, bench.plate_nodes(netlist), flight, schedule["lag"])
    last_code, _, last_index, _, _ = windows[-1]
    stop = (bench.edge_time(last_index + 1) + schedule["lag"]
            + bench.MARGIN * flight(last_code) + bench.GUARD)
    measures = []
    for code, _, index, _, _ in windows:
        measures += bench.measure_lines(f"k{code}", *bench.edge_numbers(index), half)

    name = f"sweep_{tag_of(args.ceiling, args.reltol)}"
    folder = run_folder(workdir, name)
    bench.CEILING = args.ceiling
    if args.reltol:
        bench.DECK = deck_variant(folder, reltol=args.reltol)
    text, _ = bench.run_deck(name, header, netlist, [(w[0], w[1]) for w in windows],
                             measures, stop, folder)
    found = bench.read_measures(text, [f"k{c}_{e}" for c in codes for e in bench.OUTPUTS])
    record = {"windows": windows, "vdd": vdd, "stop": stop,
              "solver": ngspice.solver_counts(text),
              "measures": {k: v[0] for k, v in found.items()}}
    (folder / f"{name}.json").write_text(json.dumps(record))


def run_held(args, workdir):
    header, netlist = ngspice.environment_inputs(args.corner, None, cells=bench.CELLS)
    vdd = characterise.header_conditions(header)["vdd"]
    name = f"held_{tag_of(args.ceiling, None)}"
    folder = run_folder(workdir, name)
    bench.CEILING = args.ceiling
    bench.DECK = deck_variant(folder, period=HELD_PERIOD)
    stop = bench.FIRST_RISE + HELD_PERIODS * HELD_PERIOD
    text, _ = bench.run_deck(name, header, netlist, [(HELD_CODE, 0.0)], [], stop,
                             folder, LINE_NODES)
    (folder / f"{name}.json").write_text(json.dumps(
        {"vdd": vdd, "stop": stop, "solver": ngspice.solver_counts(text)}))


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def load_run(workdir, name, keys):
    folder = workdir / name
    record = json.loads((folder / f"{name}.json").read_text())
    wave = bench.distinct_times(ngspice.read_wrdata(folder / f"{name}.txt", keys))
    return record, wave


def compare(args, workdir):
    keys = ["time", "in", "ck_even", "ck_odd"]
    reference, reference_wave = load_run(workdir, f"sweep_{args.reference}", keys)
    half = reference["vdd"] / 2
    truth = window_delays(reference_wave, reference["windows"], half, "cubic")
    print("ceiling   crossing  step difference rms / largest (ps)  "
          "delay offset mean [least, most] (ps)  iterations a ps  .meas agreement (fs)")
    for name in args.runs:
        record, wave = load_run(workdir, f"sweep_{name}", keys)
        if record["windows"] != reference["windows"]:
            raise StudyError(f"sweep_{name} ran another schedule than the reference")
        codes = [w[0] for w in record["windows"]]
        per_ps = record["solver"]["newton_iterations"] / (record["stop"] * 1e12)
        for method in METHODS:
            delays = window_delays(wave, record["windows"], half, method)
            steps = np.concatenate([np.diff(delays[e]) - np.diff(truth[e])
                                    for e in bench.OUTPUTS]) * 1e12
            offset = np.concatenate([delays[e] - truth[e] for e in bench.OUTPUTS]) * 1e12
            agreement = ""
            if method == "linear":
                meas = np.array([[record["measures"][f"k{c}_{e}"] for c in codes]
                                 for e in bench.OUTPUTS])
                ours = np.array([delays[e] for e in bench.OUTPUTS])
                agreement = f"{np.abs(meas - ours).max() * 1e15:.3f}"
            print(f"{name:>9s} {method:>9s}  {math.sqrt(np.mean(steps ** 2)):8.4f} / "
                  f"{np.abs(steps).max():.4f}{'':19s}{offset.mean():7.3f} "
                  f"[{offset.min():.3f}, {offset.max():.3f}]{'':14s}{per_ps:5.2f}"
                  f"{'':12s}{agreement}")


def edge_time_20_80(wave, key, vdd, rising):
    """20-80 % time of the first edge after the supply ramp."""
    low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    start = measure.crossings(wave["time"], wave[key], low, rising)
    start = start[start > bench.POWER_UP][0]
    end = measure.crossings(wave["time"], wave[key], high, rising)
    return end[end > start][0] - start


def nodes(args, workdir):
    keys = ["time", "in", "ck_even", "ck_odd"] + [f"n{n}" for n in LINE_NODES]
    reference, reference_wave = load_run(workdir, f"held_{args.reference}", keys)
    vdd = reference["vdd"]
    half = vdd / 2
    first = bench.FIRST_RISE + HELD_SKIP * HELD_PERIOD
    print("Crossing errors against the reference, over the edges after "
          f"{first * 1e9:.2f} ns (ps)")
    print("ceiling  node     edge  20-80 %  cubic mean    sd  pp | linear sd    pp | "
          "linear-cubic sd | points late mean    sd | cubic-points sd  (left out)")
    for name in args.runs:
        _, wave = load_run(workdir, f"held_{name}", keys)
        for key in NODE_ROWS:
            for direction, rising in (("rise", True), ("fall", False)):
                truth, _ = cubic_crossings(reference_wave["time"], reference_wave[key],
                                           half, rising)
                truth = truth[truth > first]
                found = {}
                for method, find in METHODS.items():
                    times, _ = find(wave["time"], wave[key], half, rising)
                    found[method] = times[times > first]
                late, left_out = point_lateness(wave, reference_wave, key, half, rising,
                                                first)
                count = min(truth.size, found["linear"].size)
                if count < HELD_PERIODS - HELD_SKIP - 2:
                    raise StudyError(f"held_{name} {key} {direction}: {count} edges")
                cubic = (found["cubic"][:count] - truth[:count]) * 1e12
                linear = (found["linear"][:count] - truth[:count]) * 1e12
                late = late[:count] * 1e12
                print(f"{name:>7s}  {key:7s}  {direction:4s}  "
                      f"{edge_time_20_80(reference_wave, key, vdd, rising) * 1e12:6.1f}  "
                      f"{cubic.mean():9.3f} {cubic.std():6.4f} {np.ptp(cubic):.3f} | "
                      f"{linear.std():9.4f} {np.ptp(linear):.3f} | "
                      f"{(linear - cubic).std():15.4f} | "
                      f"{np.nanmean(late):16.3f} {np.nanstd(late):6.4f} | "
                      f"{np.nanstd(cubic - late):15.4f}  ({left_out})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["schedule", "sweep", "held", "compare", "nodes"])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--ceiling", type=float, default=1.25, help="ps")
    parser.add_argument("--reltol", default=None, help="in place of the deck's 3e-3")
    parser.add_argument("--reference", default="0.5", help="run tag, for example 0.5")
    parser.add_argument("runs", nargs="*", help="run tags to compare")
    args = parser.parse_intermixed_args(argv)
    args.ceiling *= 1e-12
    workdir = Path(args.workdir or f"build/deskew_step_study/{args.corner}")
    workdir.mkdir(parents=True, exist_ok=True)
    actions = {"schedule": run_schedule, "sweep": run_sweep, "held": run_held, "compare": compare, "nodes": nodes}
    try:
        actions[args.action](args, workdir)
    except (StudyError, bench.BenchError, ngspice.SimulationError,
            measure.MeasureError) as error:
        print(f"deskew step study failed: {error}", file=sys.stderr)
        return 1
    print(f"study_cpu_minutes = {ngspice.cpu_seconds() / 60:.2f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
