# ----------------------------------------------------------------------------
# ngspice.py    corners, deck runs, results and bench command lines
# ----------------------------------------------------------------------------
"""Runs ngspice decks for the slice's benches.

Inside a signoff run the corner header and the cell netlists come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside it (block design, tests) the
same header is written from the corner table of signoff/lane.limits.toml and
the cells are read from spice/.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CELLS = ["serialiser", "driver", "zq_replica", "termination", "vref_dac",
         "ctle", "strobe_rx", "deskew", "slicer", "demux"]

DONE_MARK = "deck_finished_ok"
LOG_FAULTS = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"singular matrix|no such vector|could not find|unknown subckt|"
    r"unable to find definition|too few nodes|doAnalyses",
    re.IGNORECASE)
# ngspice prints these for the kit's model cards; they are harmless
LOG_BENIGN = re.compile(r"Model issue on line|model issue|binning|"
                        r"Note: Simulation executed", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners and cells
# ----------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, "asap7").is_dir():
        raise SimulationError(f"ASAP7 not found under PDK_ROOT={root}")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def corner_params(name):
    """Corner as a flat dict: process, vdd, temp and the deck parameters."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}")
    entry = table[name]
    out = {"name": name, "process": entry["process"], "vdd": entry["vdd"],
           "temp": entry["temp"]}
    out.update(entry.get("params", {}))
    out.update(crossing)
    return out


def header_text(name, overrides=None, seed=1):
    c = corner_params(name)
    c.update(overrides or {})
    model = pdk_root() / "asap7/models/ngspice" / f"7nm_{c['process'].upper()}.pm"
    lines = [f"* {name}", f".include {model}", f".option seed={seed}",
             f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    for key in ("rscale", "cscale", "wire"):
        lines.append(f".param {key}={c[key]}")
    return "\n".join(lines) + "\n"


def cell_text(cells=None, folder=None):
    folder = Path(folder) if folder else ROOT / "spice"
    parts = []
    for cell in CELLS if cells is None else cells:
        path = folder / f"{cell}.sp"
        if not path.is_file():
            raise SimulationError(f"cell netlist missing: {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def environment_inputs(corner=None, overrides=None, cells=None):
    """Header and netlist text, from signoff when it runs us, else built here."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist and crossing:
        raise SimulationError("--at builds its own header and cannot run under signoff")
    if header and netlist:
        text_h = Path(header).read_text()
        if overrides:
            text_h += "".join(f".param {k}={v}\n" for k, v in overrides.items())
        return text_h, Path(netlist).read_text()
    name = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    return header_text(name, overrides), cell_text(cells)


# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
# A bench given --at runs its named corner with some of these replaced, for
# example ss transistors at the high supply. The named corners are untouched
# while the option is absent.

CROSSING_KEYS = ("process", "vdd", "temp", "rscale", "cscale")
PROCESSES = ("tt", "ss", "ff")
crossing = {}


def parse_crossing(text):
    """`key=value,...` into corner overrides; an empty text gives none."""
    out = {}
    for item in filter(None, (part.strip() for part in text.split(","))):
        key, equals, value = (s.strip() for s in item.partition("="))
        if not equals or not value:
            raise ValueError(f"{item!r} is not key=value")
        if key not in CROSSING_KEYS:
            raise ValueError(f"{key!r} is not one of {', '.join(CROSSING_KEYS)}")
        if key in out:
            raise ValueError(f"{key} given twice")
        if key == "process":
            if value.lower() not in PROCESSES:
                raise ValueError(f"process {value!r} is not one of "
                                 f"{', '.join(PROCESSES)}")
            out[key] = value.lower()
            continue
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{key}={value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{key}={value!r} is not finite")
        if key != "temp" and number <= 0:
            raise ValueError(f"{key}={value!r} must be positive")
        out[key] = number
    return out


def add_crossing_option(parser):
    def crossing_type(text):
        try:
            return parse_crossing(text)
        except ValueError as error:
            raise argparse.ArgumentTypeError(str(error)) from None

    parser.add_argument("--at", type=crossing_type, default={},
                        metavar="KEY=VALUE,...",
                        help="replace the corner's " + ", ".join(CROSSING_KEYS)
                        + " for a crossed-corner run outside signoff")


def use_crossing(overrides):
    """Applies overrides to every later corner of this process."""
    crossing.clear()
    crossing.update(overrides or {})


# ----------------------------------------------------------------------------
# Bench command line
# ----------------------------------------------------------------------------

def bench_parser(description, workdir, corner="tt"):
    """Options of a block bench: corner, run folder and crossing."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=corner)
    parser.add_argument("--workdir", default=workdir)
    add_crossing_option(parser)
    return parser


def bench_arguments(parser, argv=None):
    args = parser.parse_args(argv)
    use_crossing(args.at)
    return args


def print_figures(figures, digits=4):
    """Prints `name = value` lines, the form that the sign-off reads."""
    for key, value in figures.items():
        print(f"{key} = {value:.{digits}g}")


def report_figures(measure, args, name):
    """Prints the figures of measure(corner, workdir) and returns 0, or
    prints the fault and returns 1."""
    try:
        figures = measure(args.corner, Path(args.workdir))
    except (SimulationError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures, 6)
    return 0


def run_main(main, name, failure):
    """Exits with the code of main, or prints the fault and exits with
    `failure` when a simulation or a measurement fails."""
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(failure)


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------

def spiceinit():
    osdi = pdk_root() / "asap7/models/osdi/bsimcmg.osdi"
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            f"set numdgt=10\nosdi {osdi}\n")


def run(deck, workdir, name="deck"):
    """Runs one deck in batch mode and returns its log.

    The deck's control block must end with `echo deck_finished_ok`, because
    an aborted ngspice run can still exit with code 0.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    check_log(log, proc.returncode, workdir / f"{name}.log")
    return log


def check_log(log, returncode, where="log"):
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode}, see {where}")
    for line in log.splitlines():
        if LOG_BENIGN.search(line):
            continue
        if LOG_FAULTS.search(line):
            raise SimulationError(f"ngspice: {line.strip()} (see {where})")
    if DONE_MARK not in log:
        raise SimulationError(f"ngspice did not finish its analysis, see {where}")


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def measures(log):
    """`name = value` lines of .meas and print, as floats."""
    out = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.\[\]()#]*)\s*=\s*([-+0-9.eE]+)\b", line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def require(values, names, where):
    """Values of the named measures, every one of which must exist."""
    missing = [n for n in names if n not in values]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing[:5])}"
                              + (" ..." if len(missing) > 5 else ""))
    return [values[n] for n in names]


def printed(log, name):
    """Value of a `name = value` line of an ngspice print, which must exist."""
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name.lower():
            try:
                return float(parts[1].split()[0])
            except (ValueError, IndexError):
                break
    raise SimulationError(f"{name} missing from the log")


def input_capacitance(log, name="cin"):
    """A capacitance that the deck printed, which must be positive."""
    value = measures(log).get(name)
    if value is None or not value > 0:
        raise SimulationError(f"input capacitance not measured ({value})")
    return value


def wrdata_text(path, vectors):
    """Control lines that write vectors in the form read_wrdata reads."""
    if not isinstance(vectors, str):
        vectors = " ".join(vectors)
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {path} {vectors}"


def read_wrdata(path, names):
    """Reads a `wrdata` file written with `set wr_singlescale` and
    `set wr_vecnames`; returns a dict of arrays keyed by `names` (time first).
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file missing: {path}")
    with open(path) as handle:
        first = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"waveform file empty: {path}")
    if data.shape[1] != len(names):
        raise SimulationError(
            f"{path}: {data.shape[1]} columns, expected {len(names)} ({first})")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: waveform holds NaN or inf")
    return {n: data[:, i] for i, n in enumerate(names)}


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

SOLVER_COUNTS = {"time_points": "Transient timepoints",
                 "rejected_points": "Rejected timepoints",
                 "newton_iterations": "Transient iterations",
                 "device_load_seconds": "Transient load time"}


def solver_counts(log_text):
    """Time points, Newton iterations and device load time of the transient
    from ngspice's `rusage all` report."""
    counts = {}
    for key, label in SOLVER_COUNTS.items():
        found = re.findall(rf"^{label}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M)
        if len(found) != 1:
            raise SimulationError(f"the log holds {len(found)} lines of {label!r}, "
                                  "one is needed")
        counts[key] = float(found[0])
    return counts


def solver_text(counts):
    return (f"{counts['time_points']:.0f} time points "
            f"({counts['rejected_points']:.0f} rejected), "
            f"{counts['newton_iterations']:.0f} Newton iterations, "
            f"{counts['device_load_seconds']:.0f} s of device load")


def cpu_seconds():
    """CPU seconds of this process and of the simulations it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
