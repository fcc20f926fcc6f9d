# ----------------------------------------------------------------------------
# simulate.py    Icarus build and one cocotb run of the logic
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "benches" / "logic" / "tb_slice.sv"
TOP = "tb_slice"


def copy_of(runner):
    """A copy of a built runner for one simulation, because a runner keeps
    the state of its last test and cannot serve two threads."""
    return copy.copy(runner)


def build(workdir):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[*SOURCES, WRAPPER], hdl_toplevel=TOP,
                 build_dir=workdir / "sim", timescale=("1ps", "1ps"),
                 log_file=workdir / "build.log")
    return runner


def absolute_case(case):
    """The case with every parameter and trace file path made absolute,
    because the simulator's Python runs in the case's own folder."""
    case = dict(case)
    if "trace" in case:
        case["trace"] = str(Path(case["trace"]).resolve())
    if "trainings" in case:
        case["trainings"] = [{**spec, "params": str(Path(spec["params"]).resolve())}
                             if "params" in spec else spec
                             for spec in case["trainings"]]
    if "params" in case.get("drift", {}):
        case["drift"] = {**case["drift"],
                         "params": str(Path(case["drift"]["params"]).resolve())}
    return case


def run(runner, workdir, name, case):
    """Runs one case in its own simulation; returns its result or None."""
    workdir = Path(workdir).resolve()
    case = absolute_case(case)
    result = workdir / f"{name}.json"
    if result.exists():
        result.unlink()
    # the runner hands this process's sys.path to the simulator's Python
    environment = {"LOGIC_CASE": json.dumps(case), "LOGIC_RESULT": str(result)}
    runner.test(test_module="benches.logic.cocotb_slice", hdl_toplevel=TOP,
                build_dir=workdir / "sim", test_dir=workdir / name,
                extra_env=environment, results_xml=str(workdir / f"{name}.xml"),
                log_file=workdir / f"{name}.log", seed=1)
    if not result.exists():
        return None
    with open(result) as handle:
        return json.load(handle)
