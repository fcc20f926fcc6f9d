# ----------------------------------------------------------------------------
# crossed.py    block benches at crossed corners
# ----------------------------------------------------------------------------
"""Runs each block's bench at the crossed corners and holds its figures to
the block budgets.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/crossed.py --workdir /tmp/crossed
"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import ngspice

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["serialiser", "driver", "zq_replica", "termination", "vref_dac",
          "strobe_rx", "demux", "ctle", "slicer", "deskew"]
CROSSINGS = ["ss_cold_high", "ff_hot_low", "ss_fast_rc", "ff_slow_rc"]

# Passive crossings, chosen per block
# Each names the corner whose process and temperature it keeps and the
# supply it runs at. The passives are always those of the opposite process.
PASSIVE_CROSSINGS = {
    "serialiser":  {"ss_fast_rc": ("ss_cold", "low"),  "ff_slow_rc": ("ff_cold", "high")},
    "driver":      {"ss_fast_rc": ("ss_hot", "low"),   "ff_slow_rc": ("ff_hot", "low")},
    "zq_replica":  {"ss_fast_rc": ("ss_cold", "low"),  "ff_slow_rc": ("ff_hot", "low")},
    "termination": {"ss_fast_rc": ("ss_hot", "low"),   "ff_slow_rc": ("ff_hot", "low")},
    "vref_dac":    {"ss_fast_rc": ("ss_cold", "low"),  "ff_slow_rc": ("ff_cold", "low")},
    "strobe_rx":   {"ss_fast_rc": ("ss_hot", "low"),   "ff_slow_rc": ("ff_hot", "low")},
    "demux":       {"ss_fast_rc": ("ss_cold", "low"),  "ff_slow_rc": ("ff_cold", "high")},
    "ctle":        {"ss_fast_rc": ("ss_cold", "low"),  "ff_slow_rc": ("ff_hot", "high")},
    "slicer":      {"ss_fast_rc": ("ss_cold", "low"),  "ff_slow_rc": ("ff_hot", "low")},
    "deskew":      {"ss_fast_rc": ("ss_hot", "low"),   "ff_slow_rc": ("ff_cold", "high")},
}

# The CTLE is crossed in its loaded bench, where both slicers kick it
BENCHES = {"ctle": "ctle_load"}

# Benches that print a table of rows ahead of their figures
TABLES = {"deskew"}

# Block budgets
# Each entry is (figure, lowest, highest), and None leaves a side open.
VREF_HALF_STEP = 0.5 * 0.40 / 63
BUDGETS = {
    "serialiser": [
        ("serialiser_bit_errors",          None,  0),
        ("serialiser_ddj_ps",              None,  3.0),
        ("serialiser_crowbar_margin_mv",   0.0,   None),
        ("serialiser_overlap_ps",          None,  0.0),
        ("serialiser_window_ps",           400.0, None),
    ],
    "driver": [
        entry for side in ("pullup", "pulldown") for entry in (
            (f"driver_{side}_code",                1,     62),
            (f"driver_{side}_error_pct",           -1.1,  1.1),
            (f"driver_{side}_step_pct",            None,  2.2),
            (f"driver_{side}_resistor_share_pct",  80.0,  None),
            (f"driver_{side}_monotonic",           1,     1),
        )
    ],
    "zq_replica": [
        ("pu_chopped_residual_codes",      -0.5,  0.5),
        ("pd_chopped_residual_codes",      -0.5,  0.5),
        ("code_at_limit",                  None,  0),
    ],
    "termination": [
        ("switch_share_pct",               None,  10.0),
    ],
    "vref_dac": [
        ("vref_code0_frac",                0.30 - VREF_HALF_STEP, 0.30 + VREF_HALF_STEP),
        ("vref_code63_frac",               0.70 - VREF_HALF_STEP, 0.70 + VREF_HALF_STEP),
        ("monotonic",                      1,     1),
        ("ladder_current_ua",              None,  50.0),
        ("settle_worst_ns",                None,  300.0),
    ],
    "strobe_rx": [
        ("delay_ps",                       None,  40.0),
        ("cm_low_delay_ps",                None,  40.0),
        ("cm_high_delay_ps",               None,  40.0),
        ("duty_shift_ps_per_mv",           -0.75, 0.75),
    ],
    "demux": [
        ("bit_errors",                     None,  0),
        ("misplaced_groups",               None,  0),
        ("setup_min_ps",                   150.0, None),
        ("reset_rx_clk2_edges",            None,  0),
        ("first_rx_clk2_launch_ck_low",    2,     2),
        ("first_rx_clk2_launch_ck_high",   2,     2),
    ],
    "ctle": [
        ("kickback_even_mv",               None,  10.0),
        ("kickback_odd_mv",                None,  10.0),
        ("decision_errors",                None,  0),
    ],
    "slicer": [
        ("decision_2mv_ps",                None,  60.0),
        ("decision_2mv_ps_half_vdd",       None,  60.0),
        ("sign_errors",                    None,  0),
        ("sign_errors_half_vdd",           None,  0),
    ],
    "deskew": [
        ("step_max_ps",                    None,  3.5),
        ("step_min_ps",                    0.0,   None),
        ("range_ps",                       250.0, None),
        ("skew_max_ps",                    None,  3.0),
        ("edge_count_error",               None,  0),
        ("runt_pulses",                    None,  0),
        ("probe_runt_pulses",              None,  0),
    ],
}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def case(block, name):
    """Named corner and --at overrides of one crossing of one block.

    A named corner of the corner table is a case of its own with no
    overrides, for reruns after a block is mended.
    """
    table = ngspice.corners()
    if name in table:
        return name, {}
    low = table["ss_cold"]["vdd"]
    high = table["ff_cold"]["vdd"]
    passives = {"ss": table["ff_cold"]["params"], "ff": table["ss_cold"]["params"]}
    if name == "ss_cold_high":
        return "ss_cold", {"vdd": high}
    if name == "ff_hot_low":
        return "ff_hot", {"vdd": low}
    if name not in ("ss_fast_rc", "ff_slow_rc"):
        raise ValueError(f"unknown crossing {name!r}")
    base, supply = PASSIVE_CROSSINGS[block][name]
    entry = table[base]
    overrides = {"rscale": passives[entry["process"]]["rscale"],
                 "cscale": passives[entry["process"]]["cscale"]}
    vdd = {"low": low, "high": high}[supply]
    if vdd != entry["vdd"]:
        overrides["vdd"] = vdd
    return base, overrides


def at_text(overrides):
    return ",".join(f"{key}={value:g}" if not isinstance(value, str)
                    else f"{key}={value}" for key, value in overrides.items())


def command(block, corner, overrides, workdir):
    bench = BENCHES.get(block, block)
    argv = [sys.executable, str(ROOT / "benches" / "blocks" / f"{bench}_bench.py"),
            "--corner", corner, "--workdir", str(workdir)]
    if overrides:
        argv += ["--at", at_text(overrides)]
    return argv


# ----------------------------------------------------------------------------
# Figures and budgets
# ----------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TABLE_HEAD = re.compile(r"^\s*code(\s+[A-Za-z_]\w*)+\s*$")
TABLE_ROW = re.compile(r"^\s*\d+(\s+[-+]?[0-9.]+(e[-+]?\d+)?)+\s*$", re.IGNORECASE)


def parse_figures(text, table=False):
    """`name = value` lines of a bench's output as floats.

    Every non-blank line must be a figure, because a bench prints nothing
    else on its standard output. With table set, one table of rows under a
    `code ...` heading may come ahead of the figures, and is skipped once
    each of its rows has been checked against the heading.
    """
    figures = {}
    lines = text.splitlines()
    if table:
        lines = skip_table(lines)
    for line in lines:
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ValueError(f"not a figure line: {line.strip()!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name}: {value!r} is not finite")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = number
    return figures


def skip_table(lines):
    """Lines after a leading table; a row that does not fit its heading fails."""
    index = 0
    while index < len(lines) and not lines[index].strip():
        index += 1
    if index == len(lines) or not TABLE_HEAD.match(lines[index]):
        raise ValueError("no table heading ahead of the figures")
    columns = len(lines[index].split())
    index += 1
    rows = 0
    while index < len(lines) and not FIGURE_LINE.match(lines[index]):
        line = lines[index]
        if line.strip():
            if not TABLE_ROW.match(line) or len(line.split()) != columns:
                raise ValueError(f"not a table row: {line.strip()!r}")
            rows += 1
        index += 1
    if not rows:
        raise ValueError("the table has no rows")
    return lines[index:]


def relative_margin(value, low, high):
    """Distance to the nearer limit, as a fraction.

    A window is measured against its half width and a one-sided limit
    against its own size. A limit at zero and a window closed to one value
    give no relative margin and return None.
    """
    if low is not None and high is not None:
        if low == high:
            return None
        return min(value - low, high - value) / ((high - low) / 2)
    limit, sign = (low, 1) if low is not None else (high, -1)
    if limit == 0:
        return None
    return (value - limit) / abs(limit) * sign


def judge(figures, budgets):
    """Verdict of every budget, and the budget that decides the block.

    A missing figure fails its budget. The deciding budget is the first
    that fails or, when all hold, the one nearest its limit.
    """
    if not budgets:
        raise ValueError("no budgets to judge")
    rows = []
    for figure, low, high in budgets:
        value = figures.get(figure)
        held = (value is not None
                and (low is None or value >= low)
                and (high is None or value <= high))
        margin = None if value is None else relative_margin(value, low, high)
        rows.append({"figure": figure, "value": value, "low": low, "high": high,
                     "held": held, "margin": margin})
    failed = [row for row in rows if not row["held"]]
    if failed:
        return rows, failed[0]
    ranked = [row for row in rows if row["margin"] is not None]
    return rows, min(ranked, key=lambda row: row["margin"]) if ranked else rows[0]


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != high else f"= {low:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(block, name, workdir):
    corner, overrides = case(block, name)
    folder = Path(workdir) / block / name
    folder.mkdir(parents=True, exist_ok=True)
    argv = command(block, corner, overrides, folder)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    with open(folder / "bench.out", "w") as out, open(folder / "bench.err", "w") as err:
        process = subprocess.Popen(argv, cwd=ROOT, stdout=out, stderr=err,
                                   env=environment)
        # wait4 gives the CPU time of the bench and of every ngspice it ran
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "bench.out").read_text()
    result = {"block": block, "case": name, "corner": corner, "at": at_text(overrides),
              "exit": process.returncode, "cpu_s": usage.ru_utime + usage.ru_stime,
              "stderr": (folder / "bench.err").read_text().strip(), "figures": {},
              "output": output}
    try:
        result["figures"] = parse_figures(output, table=block in TABLES)
    except ValueError as error:
        result["stderr"] += f"\noutput not read: {error}"
        result["exit"] = result["exit"] or 1
    rows, deciding = judge(result["figures"], BUDGETS[block])
    result["rows"] = rows
    result["deciding"] = deciding
    result["held"] = result["exit"] == 0 and all(row["held"] for row in rows)
    return result


def report(result, lock):
    with lock:
        at = f" --at {result['at']}" if result["at"] else ""
        verdict = "held" if result["held"] else "MISSED"
        print(f"\n{result['block']} at {result['case']} ({result['corner']}{at}): "
              f"{verdict}, exit {result['exit']}, {result['cpu_s']:.1f} CPU s")
        for line in result["output"].splitlines():
            if FIGURE_LINE.match(line):
                print(f"    {line.strip()}")
        for row in result["rows"]:
            value = "missing" if row["value"] is None else f"{row['value']:.6g}"
            mark = "held" if row["held"] else "MISSED"
            print(f"  budget {row['figure']:34s} {value:>10s}  "
                  f"{limit_text(row['low'], row['high']):>16s}  {mark}")
        if result["exit"]:
            for line in result["stderr"].splitlines()[-5:]:
                print(f"  error: {line}")
        sys.stdout.flush()


def summary(results):
    lines = ["", f"{'block':12s} {'case':14s} {'verdict':8s} {'deciding figure':34s} "
             f"{'value':>10s} {'budget':>16s} {'CPU s':>8s}"]
    for result in results:
        row = result["deciding"]
        value = "missing" if row["value"] is None else f"{row['value']:.4g}"
        lines.append(f"{result['block']:12s} {result['case']:14s} "
                     f"{'held' if result['held'] else 'MISSED':8s} {row['figure']:34s} "
                     f"{value:>10s} {limit_text(row['low'], row['high']):>16s} "
                     f"{result['cpu_s']:8.1f}")
    total = sum(result["cpu_s"] for result in results)
    lines.append(f"total CPU time {total:.1f} s ({total / 60:.1f} min), "
                 f"{len(results)} bench runs")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--cases", default=",".join(CROSSINGS),
                        help="crossings, or named corners for a rerun")
    parser.add_argument("--workdir", default="/tmp/work_crossed")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1)
    args = parser.parse_args(argv)
    blocks = [b for b in args.blocks.split(",") if b]
    names = [c for c in args.cases.split(",") if c]
    unknown = [b for b in blocks if b not in BUDGETS]
    if unknown or not blocks or not names:
        parser.error(f"blocks must be among {', '.join(BLOCKS)}; got {args.blocks!r}")
    for block in blocks:
        for name in names:
            try:
                case(block, name)
            except ValueError as error:
                parser.error(str(error))

    lock = threading.Lock()

    def one(job):
        result = run_bench(*job, args.workdir)
        report(result, lock)
        return result

    jobs = [(block, name) for block in blocks for name in names]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))
    print(summary(results))
    return 0 if all(result["held"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
