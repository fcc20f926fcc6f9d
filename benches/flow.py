# ----------------------------------------------------------------------------
# flow.py    OpenROAD flow of the slice logic, timing and layout plot
# ----------------------------------------------------------------------------
"""Runs the kit's OpenROAD flow on the slice logic and times the routed block,
or with --tree the block with its clock tree before routing.

Figures go to stdout as `name = number`. Diagnostics go to stderr as
`name: value`.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "dq_slice"
CORNERS = ("slow", "fast")
# The sign-off starts this bench after the others, so it runs its last part
# alone and takes every core there is, up to eight.
CORES = max(1, min(8, os.cpu_count() or 1))
IMAGE_PIXELS = 900

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def log(name, value):
    print(f"{name}: {value}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

def time_unit_ps(text):
    """Picoseconds in one time unit of an OpenSTA report_units listing."""
    found = re.findall(r"^\s*time\s+1(ps|ns)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the timing report states no single time unit")
    return {"ps": 1.0, "ns": 1000.0}[found[0]]


def worst_slacks(text):
    """Worst setup and hold slack (ps) of one OpenSTA session's report."""
    scale = time_unit_ps(text)
    slacks = {}
    for side in ("max", "min"):
        lines = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"the timing report has {len(lines)} worst {side} slack lines")
        if not re.fullmatch(NUMBER, lines[0]):
            raise FlowError(f"worst {side} slack '{lines[0]}' is not a number")
        slacks[side] = float(lines[0]) * scale
    return slacks["max"], slacks["min"]


def corner_slack(text):
    """The smaller of setup and hold slack, so a corner is as good as its
    worse check."""
    setup, hold = worst_slacks(text)
    return min(setup, hold)


def unannotated_nets(text):
    """Drivers with loads that OpenSTA found without parasitics."""
    found = re.findall(r"^unannotated loaded drivers (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit():
        raise FlowError("the timing report has no parasitic annotation count")
    return int(found[0])


def route_violations(text):
    """Violations left by the detailed router's last iteration."""
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed route log reports no violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"violation count '{counts[-1]}' is not a number")
    if "Complete detail routing" not in text:
        raise FlowError("the detailed route log does not reach its end")
    return int(counts[-1])


def cell_count(text):
    """Logic cells of the routed netlist, which holds no tap or filler."""
    found = re.findall(r"^logic cells (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit() or int(found[0]) == 0:
        raise FlowError("the timing report has no cell count")
    return int(found[0])


def core_area(metrics):
    """Core area (um2) from the flow's final metrics."""
    key = "finish__design__core__area"
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise FlowError(f"the final metric {key} is '{value}'")
    return float(value)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def make_command(workdir, cores, *targets):
    return ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={workdir}", f"NUM_CORES={cores}", *targets]


def flow_paths(workdir):
    tail = Path("asap7") / DESIGN / "base"
    return {kind: workdir / kind / tail for kind in ("results", "logs", "reports")}


def run_flow(workdir, cores, target="finish"):
    """The stock flow up to the target, the final report by default. The
    flow's own LVS step is left out, because it fails as installed."""
    # signoff runs a bench command with OMP_NUM_THREADS at 1, so the flow's
    # thread count is passed to OpenMP again.
    environment = os.environ | {"OMP_NUM_THREADS": str(cores)}
    with open(workdir / "flow.log", "w") as output:
        status = subprocess.run(make_command(workdir, cores, target), env=environment,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}, see {workdir / 'flow.log'}")


def library_files(workdir, cores):
    """Liberty files of each corner, as the flow resolves them."""
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(workdir, cores, *names),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow could not list its Liberty files: {result.stderr.strip()}")
    files = {}
    for corner in CORNERS:
        match = re.search(rf"^{corner.upper()}_LIB_FILES:\s*(.+)$", result.stdout, re.MULTILINE)
        if not match or not match.group(1).split():
            raise FlowError(f"the flow lists no Liberty files for {corner}")
        files[corner] = match.group(1).split()
    return files


# ----------------------------------------------------------------------------
# Timing at one corner
# ----------------------------------------------------------------------------

# Outputs that drive nothing (an unused half-adder output, a tree's dummy
# load) have no wire in the SPEF, so only drivers with loads are counted.
ANNOTATION_CHECK = r"""
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set loaded 0
foreach line [lrange [split $annotation "\n"] 1 end] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set driver [get_pins -quiet $name]
    if {$driver eq ""} { set driver [get_ports -quiet $name] }
    set net [get_nets -quiet -of_objects $driver]
    if {$driver eq "" || ($net ne ""
            && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0)} {
        incr loaded
    }
}
puts "unannotated loaded drivers $loaded"
"""


REPORTS = ["report_checks -path_delay max -digits 2",
           "report_checks -path_delay min -digits 2",
           "report_worst_slack -max -digits 2",
           "report_worst_slack -min -digits 2"]


def timing_script(libraries, netlist, spef):
    lines = [f"read_liberty {path}" for path in libraries]
    lines += [f"read_verilog {netlist}",
              f"link_design {DESIGN}",
              f"read_sdc {SDC}",
              "set_propagated_clock [all_clocks]",
              f"read_spef {spef}",
              "report_units",
              'puts "logic cells [llength [get_cells *]]"',
              ANNOTATION_CHECK,
              *REPORTS]
    return "\n".join(lines) + "\n"


def tree_script(libraries, odb):
    """The clock tree propagated, and wires estimated from the placement
    with the kit's layer RC."""
    lines = [f"read_liberty {path}" for path in libraries]
    lines += [f"read_db {odb}",
              f"read_sdc {SDC}",
              "set_propagated_clock [all_clocks]",
              f"source {FLOW_HOME / 'platforms' / 'asap7' / 'setRC.tcl'}",
              "estimate_parasitics -placement",
              "report_units",
              *REPORTS]
    return "\n".join(lines) + "\n"


def run_timing(tool, name, text, workdir):
    """One timing session of OpenSTA or OpenROAD, logged in the workdir."""
    script = workdir / f"{name}.tcl"
    script.write_text(text)
    result = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    report = workdir / f"{name}.log"
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{tool} stopped in {name} with status {result.returncode}, see {report}")
    return result.stdout


def time_corner(corner, libraries, results, workdir):
    """OpenSTA with this corner's Liberty alone, the derated SDC and the
    flow's extracted parasitics."""
    text = timing_script(libraries, results / "6_final.v", results / "6_final.spef")
    return run_timing("sta", f"timing_{corner}", text, workdir)


def tree_misses(slacks):
    """One line naming every check with a negative worst slack, or None."""
    missed = [f"{check} at the {corner} corner ({slack:.2f} ps)"
              for (check, corner), slack in slacks.items() if slack < 0]
    return "block with its clock tree misses " + ", ".join(missed) if missed else None


# ----------------------------------------------------------------------------
# Layout plot
# ----------------------------------------------------------------------------

PLOT_SCRIPT = """
import sys
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(sys.argv[2])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[3], int(sys.argv[4]), int(sys.argv[4]))
"""

PLOT_LABEL = "Generated by `make flow` (benches/flow.py) from the routed dq_slice."


def draw_layout(gds, png, workdir):
    """Plot of the routed GDS, drawn by KLayout and saved with a palette
    to keep the file small."""
    python = os.environ.get("PYTHON_EXE", sys.executable)
    script = workdir / "plot_layout.py"
    script.write_text(PLOT_SCRIPT)
    layers = FLOW_HOME / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    drawn = workdir / "layout.png"
    drawn.unlink(missing_ok=True)
    result = subprocess.run([python, str(script), str(gds), str(layers), str(drawn),
                             str(IMAGE_PIXELS)], capture_output=True, text=True)
    if result.returncode != 0 or not drawn.is_file():
        raise FlowError(f"KLayout drew no layout: {result.stderr.strip()}")

    from PIL import Image, PngImagePlugin

    info = PngImagePlugin.PngInfo()
    info.add_text("Description", PLOT_LABEL)
    png.parent.mkdir(parents=True, exist_ok=True)
    with Image.open(drawn) as image:
        image.convert("RGB").quantize(colors=64).save(png, pnginfo=info, optimize=True)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def clear(workdir):
    """The flow's make skips steps whose outputs exist, so an earlier run's
    folders are cleared to avoid timing a stale layout."""
    workdir.mkdir(parents=True, exist_ok=True)
    for kind in ("objects", "results", "logs", "reports"):
        shutil.rmtree(workdir / kind, ignore_errors=True)
    return flow_paths(workdir)


def tree_bench(workdir, cores):
    """The flow up to the clock tree and its repair, timed before routing.
    Returns False when a worst slack is negative."""
    paths = clear(workdir)
    run_flow(workdir, cores, "cts")
    libraries = library_files(workdir, cores)
    odb = paths["results"] / "4_cts.odb"
    if not odb.is_file():
        raise FlowError("the flow wrote no 4_cts.odb")

    slacks = {}
    for corner in CORNERS:
        text = run_timing("openroad", f"tree_{corner}",
                          tree_script(libraries[corner], odb), workdir)
        slacks["setup", corner], slacks["hold", corner] = worst_slacks(text)
    for (check, corner), slack in slacks.items():
        print(f"tree_{check}_slack_{corner}_ps = {slack:.2f}")

    missed = tree_misses(slacks)
    if missed:
        print(missed)
    return missed is None


def bench(workdir, cores, png):
    paths = clear(workdir)
    run_flow(workdir, cores)
    libraries = library_files(workdir, cores)
    for name in ("6_final.v", "6_final.spef", "6_final.gds"):
        if not (paths["results"] / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    slacks = {}
    cells = set()
    for corner in CORNERS:
        text = time_corner(corner, libraries[corner], paths["results"], workdir)
        cells.add(cell_count(text))
        unannotated = unannotated_nets(text)
        if unannotated:
            raise FlowError(f"{unannotated} nets have no parasitics at {corner}")
        setup, hold = worst_slacks(text)
        log(f"setup_slack_{corner}_ps", f"{setup:.2f}")
        log(f"hold_slack_{corner}_ps", f"{hold:.2f}")
        slacks[corner] = corner_slack(text)

    route_log = paths["logs"] / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError("the flow wrote no detailed route log")
    violations = route_violations(route_log.read_text())

    metrics_file = paths["logs"] / "6_report.json"
    if not metrics_file.is_file():
        raise FlowError("the flow wrote no final metrics")
    area = core_area(json.loads(metrics_file.read_text()))

    if png is not None:
        draw_layout(paths["results"] / "6_final.gds", png, workdir)

    print(f"slack_slow_ps = {slacks['slow']:.2f}")
    print(f"slack_fast_ps = {slacks['fast']:.2f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells.pop()}")
    print(f"core_area_um2 = {area:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    parser.add_argument("--cores", type=int, default=CORES,
                        help="threads of each flow step")
    parser.add_argument("--png", help="write a plot of the routed block here")
    parser.add_argument("--tree", action="store_true",
                        help="stop after the clock tree and its repair, and time that block")
    args = parser.parse_args(argv)
    if args.tree and args.png:
        parser.error("--png needs the routed block, which --tree does not reach")
    workdir = Path(args.workdir).resolve()
    start = time.monotonic()
    try:
        if args.tree:
            status = 0 if tree_bench(workdir, args.cores) else 1
        else:
            bench(workdir, args.cores, Path(args.png).resolve() if args.png else None)
            status = 0
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        status = 1
    print(f"bench_cpu_minutes = {ngspice.cpu_seconds() / 60:.2f}")
    print(f"bench_wall_minutes = {(time.monotonic() - start) / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
