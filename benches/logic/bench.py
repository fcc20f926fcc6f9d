# ----------------------------------------------------------------------------
# bench.py    logic bench of dq_slice against the model, Icarus
# ----------------------------------------------------------------------------
"""Runs every logic case in Icarus under cocotb and prints `failures`,
`cases` and `unknown_outputs` as `name = number`.

Run from the repository root:
    python3 benches/logic/bench.py
Progress and the figures of each case go to stderr as `name: value`.
"""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.logic import condition, measure, simulate  # noqa: E402
from benches.logic.harness import error_code  # noqa: E402
from model.slice import LANE_BIT, UI, draw_skews, load_params  # noqa: E402

# Cases that fail for a reason recorded here stay in, are printed, and are
# not counted in failures.
KNOWN_MISSES = {}

MIN_PRBS_BITS = 8 * 127
MIN_FIFO_MARGIN_PS = 250
RETRAININGS = 8
STROBE_SHIFTS_PS = [-35.0 + 10.0 * k for k in range(RETRAININGS)]

# Skews spread over the whole 40 ps at ff_cold, so that the code-0 sample of
# some bits falls inside an eye that those bits must pass over. The case
# fails if no bit does.
FIRST_EYE_SKEWS_PS = [-20.0, 12.0, -6.0, 0.0, 18.0, -14.0, 6.0, -2.0]

# Strobe path made later after training, in 20 steps of 16 word clocks.
# Tracking must re-centre a shift under a quarter of the eye, and follow a
# whole supply or temperature step (about 45 ps) in several passes. A pin
# trained with its early edge near code 0 is driven below it and must be
# centred from its late edge and trained width. From about 0.55 UI a held
# code lies in the next bit's eye, where tracking locks without an error,
# so the aligned-word check must end it.
DRIFT_SHIFT_PS = 20.0
QUARTER_SHIFT_PS = 12.0
STEP_SHIFT_PS = 45.0
EARLY_EDGE_TRAINED_SHIFT_PS = 50.0
EARLY_EDGE_SHIFT_PS = 45.0
SLIP_SHIFT_PS = 75.0
NEXT_EYE_SHIFT_PS = 105.0
DRIFT_STEPS = 20
DRIFT_STEP_CLOCKS = 16
STEP_MIN_PASSES = 2
TRACKED_MARGIN_UI = 0.2

# Each case is its own Icarus process. Four at a time leave the other cores
# to the benches that sign-off runs beside this one.
JOBS = max(1, min(4, os.cpu_count() or 1))


def log(name, value):
    print(f"{name}: {value}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def retraining_specs(params):
    rng = np.random.default_rng(20)
    skews = [float(s) for s in rng.uniform(-20.0, 20.0, 8)]
    skews[3] = 0.0
    specs = []
    for k in range(RETRAININGS):
        specs.append({"params": params, "seed": 100 + k, "mismatch_seed": 100,
                      "skews_ps": skews,
                      "strobe_shift_ps": STROBE_SHIFTS_PS[k],
                      "preamble_ui": k % 4,
                      "start_codes": [int(c) for c in rng.integers(0, 256, 8)]})
    return specs


def drift_plan(shift_ps, **rules):
    """A strobe path made later by shift_ps after training, and what the
    tracking that follows must show."""
    return {"strobe_shift_ps": shift_ps, "steps": DRIFT_STEPS,
            "clocks_per_step": DRIFT_STEP_CLOCKS, **rules}


def slice_seed(spec):
    """Seed of the mismatch draws of the slice that a training ran on."""
    return spec.get("mismatch_seed", spec["seed"])


def case_list(params_dir):
    def params(corner):
        return str(params_dir / f"{corner}.json")

    zq_error = error_code("ZQ", "ZQ_AT_END")
    return [
        ("train_tt", {"kind": "training", "trainings": [{"params": params("tt"), "seed": 1}]}),
        ("train_ss_cold", {"kind": "training", "trainings": [{"params": params("ss_cold"), "seed": 2}]}),
        ("train_ff_cold", {"kind": "training", "trainings": [{"params": params("ff_cold"), "seed": 3}]}),
        ("train_ff_cold_first_eye", {"kind": "training", "expect_skipped": True,
                                     "trainings": [{"params": params("ff_cold"), "seed": 4,
                                                    "skews_ps": FIRST_EYE_SKEWS_PS}]}),
        ("zq_rzq_open", {"kind": "training", "expect_error": zq_error,
                         "trainings": [{"params": params("tt"), "seed": 5, "rzq": "open"}]}),
        ("zq_rzq_short", {"kind": "training", "expect_error": zq_error,
                          "trainings": [{"params": params("tt"), "seed": 6, "rzq": "short"}]}),
        ("retrain", {"kind": "training", "track": True,
                     "trainings": retraining_specs(params("tt"))}),
        ("drift_track", {"kind": "training",
                         "trainings": [{"params": params("tt"), "seed": 7}],
                         "drift": drift_plan(DRIFT_SHIFT_PS)}),
        ("drift_under_quarter", {"kind": "training",
                                 "trainings": [{"params": params("ss_cold"), "seed": 10}],
                                 "drift": drift_plan(QUARTER_SHIFT_PS)}),
        ("drift_beyond_window", {"kind": "training",
                                 "trainings": [{"params": params("tt"), "seed": 8}],
                                 "drift": drift_plan(STEP_SHIFT_PS,
                                                     min_passes=STEP_MIN_PASSES)}),
        ("drift_edge_below_zero", {"kind": "training",
                                   "trainings": [{"params": params("tt"), "seed": 11,
                                                  "strobe_shift_ps": EARLY_EDGE_TRAINED_SHIFT_PS}],
                                   "drift": drift_plan(EARLY_EDGE_SHIFT_PS,
                                                       edge_below_zero=True)}),
        ("drift_slip", {"kind": "training",
                        "trainings": [{"params": params("ss_cold"), "seed": 12}],
                        "drift": drift_plan(SLIP_SHIFT_PS,
                                            expect_error=error_code("TRACK", "ALIGN_LOST"))}),
        ("drift_next_eye", {"kind": "training",
                            "trainings": [{"params": params("tt"), "seed": 9}],
                            "drift": drift_plan(NEXT_EYE_SHIFT_PS,
                                                expect_error=error_code("TRACK", "ALIGN_LOST"))}),
        ("prbs_after_training", {"kind": "prbs_start", "when": "training",
                                 "trainings": [{"params": params("tt"), "seed": 13}]}),
        ("prbs_from_mission", {"kind": "prbs_start", "when": "mission",
                               "trainings": [{"params": params("ff_cold"), "seed": 14}]}),
        ("reset", {"kind": "reset"}),
    ]


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def ending_misses(record):
    """Reasons that a run did not end in done; empty when it did."""
    if record["hung"]:
        return ["training did not end"]
    if record["ignored"]:
        return ["the slice ignored the command"]
    if not record["done"] or record["failed"]:
        return [f"training failed with error code 0x{record['error_code']:02x}, "
                f"pins 0x{record['error_pins']:02x}"]
    return []


def training_misses(record):
    """Reasons that a successful training case fails; empty when it passes."""
    misses = ending_misses(record)
    if misses:
        return misses
    if record["prbs_errors"] != 0:
        misses.append(f"{record['prbs_errors']} PRBS errors")
    if record["prbs_bits"] < MIN_PRBS_BITS:
        misses.append(f"only {record['prbs_bits']} PRBS bits checked")
    if record.get("word_mismatches"):
        misses.append(f"{record['word_mismatches']} words wrong on rx_data")
    if "measure_error" in record:
        return misses + [f"measurement: {record['measure_error']}"]
    if record["latency_word_clocks"] != record["latency_stated"]:
        misses.append(f"latency {record['latency_word_clocks']} word clocks, "
                      f"design states {record['latency_stated']}")
    if record["fifo_margin_ps"] < MIN_FIFO_MARGIN_PS:
        misses.append(f"FIFO margin {record['fifo_margin_ps']} ps")
    return misses


def prbs_start_misses(record):
    """Reasons that a PRBS check read with no clear fails; empty when it
    passes.

    The first PRBS word leaves on the clk edge after the slice starts to
    send it, is on rx_data the stated latency later, and is counted on the
    edge after that, so by N word clocks at most N - latency - 1 words of
    64 bits can have been counted.
    """
    misses = ending_misses(record)
    if misses:
        return misses
    if "prbs_start_error" in record:
        return [record["prbs_start_error"]]
    absent = [key for key in ("prbs_read_after", "prbs_bits_at_read", "prbs_errors",
                              "prbs_bits", "latency_stated") if key not in record]
    if absent:
        return [f"not read: {', '.join(absent)}"]
    after = record["prbs_read_after"]
    if record["prbs_errors"] != 0:
        misses.append(f"{record['prbs_errors']} PRBS errors read {after} word clocks "
                      "after the first PRBS word, with no clear")
    if record["prbs_bits"] == 0:
        misses.append("no PRBS bit was counted")
    arrived = 64 * max(0, after - record["latency_stated"] - 1)
    if record["prbs_bits_at_read"] > arrived:
        misses.append(f"{record['prbs_bits_at_read']} PRBS bits counted {after} word clocks "
                      f"after the first PRBS word, where at most {arrived} can have "
                      "reached the checkers")
    return misses


def judge(name, case, result, reason="simulation gave no result"):
    """List of (case name, reasons) for every case inside one simulation."""
    if result is None:
        count = len(case.get("trainings", [None]))
        names = [name] if count == 1 else [f"{name}_{k + 1}" for k in range(count)]
        if case.get("track"):
            names.append("track")
        if case.get("drift"):
            names.append(f"{name}_tracking")
        return [(n, [reason]) for n in names]
    if case["kind"] == "reset":
        unknown = result["unknown_outputs"]
        return [(name, [f"{unknown} unknown output bits"] if unknown else [])]

    if case["kind"] == "prbs_start":
        return [(name, prbs_start_misses(result["trainings"][0]))]

    verdicts = []
    trainings = result["trainings"]
    for k, record in enumerate(trainings):
        label = name if len(trainings) == 1 else f"{name}_{k + 1}"
        if "expect_error" in case:
            misses = []
            if record["hung"]:
                misses.append("training did not end")
            elif record["ignored"]:
                misses.append("the slice ignored the command")
            elif not (record["failed"] and record["timed_out"]):
                misses.append("no failure with time-out was flagged")
            elif record["error_code"] != case["expect_error"]:
                misses.append(f"error code 0x{record['error_code']:02x}, "
                              f"expected 0x{case['expect_error']:02x}")
        else:
            misses = training_misses(record)
            if case.get("expect_skipped") and not misses and record["first_eye_skipped"] == 0:
                misses.append("no bit passed over a first eye below code 0")
        verdicts.append((label, misses))
    if "drift" in case:
        verdicts.append((f"{name}_tracking", drift_misses(case, result, trainings[-1])))
    if "track" in result and result["track"] is None:
        verdicts.append(("track", ["not run, the last training before it failed"]))
    elif "track" in result:
        record = result["track"]
        misses = training_misses(record)
        if not misses and record["slips"] != trainings[-1]["slips"]:
            misses.append("tracking changed the word alignment")
        verdicts.append(("track", misses))
    return verdicts


def drift_params(spec, plan):
    """The model's parameters at the end of a drift."""
    params = load_params(plan["params"] if plan.get("params") else spec["params"])
    shift = spec.get("strobe_shift_ps", 0.0) + plan.get("strobe_shift_ps", 0.0)
    return condition.shifted_strobe(params, shift)


def drift_misses(case, result, trained):
    """Reasons that the tracking after a drift fails; empty when it passes.

    Tracking must keep the word alignment, the FIFO offset and the latency,
    and either restore the timing margin or end with the expected error.
    A plan may also ask for a least number of passes, or for a pin whose
    early edge ended below code 0.
    """
    drift = result.get("drift")
    if drift is None:
        return ["not run, the training before it failed"]
    plan, spec = case["drift"], case["trainings"][-1]
    held, track = drift["held"], drift["track"]
    expected = plan.get("expect_error")
    misses = []
    if expected is None:
        misses += training_misses(track)
        if not misses and track["latency_word_clocks"] != trained["latency_word_clocks"]:
            misses.append(f"latency {track['latency_word_clocks']} word clocks after "
                          f"tracking, {trained['latency_word_clocks']} before")
    elif track["hung"] or not track["failed"] or track["error_code"] != expected:
        misses.append(f"tracking ended with error code 0x{track['error_code']:02x}, "
                      f"expected 0x{expected:02x}")
    if track["slips"] != trained["slips"]:
        misses.append("tracking changed the word alignment")
    if drift["fifo_after"] != drift["fifo_before"]:
        misses.append(f"FIFO offsets {drift['fifo_before']} became {drift['fifo_after']}")
    if any(drift["fifo_commands"].values()):
        misses.append(f"the FIFO was moved while tracking: {drift['fifo_commands']}")

    params = drift_params(spec, plan)
    skews = spec.get("skews_ps")
    skews = draw_skews(spec["seed"]) if skews is None else skews
    try:
        moves = measure.code_moves_ps(params["deskew"]["even_ps"],
                                      trained["deskew_codes"], track["deskew_codes"])
        codes = {"held": held["deskew_codes"], "tracked": track["deskew_codes"]}
        margins = {key: measure.timing_margins(params, trained["drv_pu"], trained["drv_pd"],
                                               trained["vref_code"], value, skews,
                                               seed=slice_seed(spec))
                   for key, value in codes.items()}
        worst = {key: measure.smallest(value) for key, value in margins.items()}
    except measure.MeasureError as error:
        return misses + [f"measurement: {error}"]
    drift["code_moves_ps"] = moves
    drift["timing_margin_ui"] = margins
    least = plan.get("min_passes", 1)
    if expected is None and track.get("track_passes") is None:
        misses.append("the tracking pass count was not read")
    elif expected is None and track["track_passes"] < least:
        misses.append(f"tracking took {track['track_passes']} passes, at least {least} expected")
    if expected is None and plan.get("edge_below_zero"):
        # a pin whose code 0 samples inside its eye has its early edge
        # below code 0
        try:
            at_zero = measure.timing_margins(params, trained["drv_pu"], trained["drv_pd"],
                                             trained["vref_code"], [0] * 8, skews,
                                             seed=slice_seed(spec))
        except measure.MeasureError as error:
            return misses + [f"measurement: {error}"]
        drift["edge_below_zero"] = [m > 0 for m in at_zero]
        if not any(drift["edge_below_zero"]):
            misses.append("no pin had its early edge below code 0 after the drift")
    if expected is None:
        if worst["tracked"][1] < TRACKED_MARGIN_UI:
            misses.append(f"timing margin {worst['tracked'][1]:.3f} UI after tracking "
                          f"(pin {worst['tracked'][0]})")
        if worst["tracked"][1] <= worst["held"][1]:
            misses.append(f"tracking did not raise the timing margin "
                          f"({worst['held'][1]:.3f} to {worst['tracked'][1]:.3f} UI)")
    return misses


def print_eye_centres(cases, results):
    """The model's eye centre against the sampling instant of every pin
    after each single training that ended in done."""
    for name, case in cases:
        result = results.get(name)
        if result is None or case["kind"] != "training" or len(case["trainings"]) != 1:
            continue
        spec, record = case["trainings"][0], result["trainings"][0]
        if not record["done"] or "expect_error" in case:
            continue
        skews = spec.get("skews_ps")
        if skews is None:
            skews = draw_skews(spec["seed"])
        try:
            params = condition.shifted_strobe(load_params(spec["params"]),
                                              spec.get("strobe_shift_ps", 0.0))
            centres = measure.eye_centres(params, record["drv_pu"],
                                          record["drv_pd"], record["vref_code"],
                                          record["deskew_codes"], skews,
                                          seed=slice_seed(spec))
        except measure.MeasureError as error:
            log(f"{name} eye centres", f"not measured: {error}")
            continue
        log(f"{name} eye centres", "ps after the sampling instant, pins 0 to 7: "
            + ", ".join(f"{c:+.2f}" for c in centres))
        log(f"{name} lane bit", f"pin {LANE_BIT} eye centre {centres[LANE_BIT]:+.2f} ps "
            "after the sampling instant (model, quiet neighbours)")


def report(verdicts, results):
    failures = 0
    for name, misses in verdicts:
        if not misses:
            log(name, "pass")
        elif name in KNOWN_MISSES:
            log(name, f"listed miss ({KNOWN_MISSES[name]}): {'; '.join(misses)}")
        else:
            failures += 1
            log(name, f"FAIL: {'; '.join(misses)}")
    return failures


def print_figures(results):
    for name, result in results.items():
        if result is None or "trainings" not in result:
            continue
        records = list(enumerate(result["trainings"]))
        if result.get("track"):
            records.append(("track", result["track"]))
        for k, record in records:
            label = (name if len(result["trainings"]) == 1 else f"{name}_{k + 1}"
                     if k != "track" else "track")
            fields = ["clocks", "cpu_s", "error_code", "track_passes", "drv_pu", "drv_pd",
                      "vref_code",
                      "deskew_codes", "slips", "first_eye_skipped", "prbs_errors",
                      "prbs_bits", "prbs_read_after", "prbs_bits_at_read",
                      "latency_word_clocks", "latency_ns",
                      "fifo_margin_ps"]
            text = ", ".join(f"{f} {record[f]}" for f in fields if f in record)
            log(label, text)
        log(f"{name} deskew", f"{result['deskew_changes']} changes while DQS ran, "
            f"{result['deskew_violation_count']} larger than one step")
        drift = result.get("drift")
        if drift:
            for key in ("held", "track"):
                record = drift[key]
                log(f"{name} {key}", ", ".join(
                    f"{f} {record[f]}" for f in ("error_code", "track_passes", "deskew_codes", "slips",
                                                 "prbs_errors", "prbs_bits",
                                                 "latency_word_clocks", "fifo_margin_ps")
                    if f in record))
            log(f"{name} FIFO offsets", f"{drift['fifo_before']} before, "
                f"{drift['fifo_after']} after, commands while tracking "
                f"{drift['fifo_commands']}")
            if "code_moves_ps" in drift:
                log(f"{name} code moves", "ps, pins 0 to 7: "
                    + ", ".join(f"{m:+.1f}" for m in drift["code_moves_ps"]))
                for key, values in drift["timing_margin_ui"].items():
                    log(f"{name} timing margin {key}", "UI, pins 0 to 7: "
                        + ", ".join(f"{m:.3f}" for m in values))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params-dir", default=str(ROOT / "model" / "params"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help="cases simulated at a time")
    args = parser.parse_args(argv)

    start = time.time()
    workdir = Path(args.workdir)
    cases = case_list(Path(args.params_dir))
    if args.case:
        cases = [(n, c) for n, c in cases if n in args.case]
    runner = simulate.build(workdir)

    absent = {}
    for name, case in cases:
        missing = sorted({spec["params"] for spec in case.get("trainings", [])
                          if not Path(spec["params"]).is_file()})
        if missing:
            absent[name] = f"no parameter file {', '.join(missing)}"
            log("case", f"{name} not run, {absent[name]}")
    runnable = [(name, case) for name, case in cases if name not in absent]

    def run_case(item):
        name, case = item
        log("case", name)
        return simulate.run(simulate.copy_of(runner), workdir, name, case)

    results = dict.fromkeys(absent)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (name, _), result in zip(runnable, pool.map(run_case, runnable)):
            results[name] = result

    verdicts = []
    for name, case in cases:
        reason = absent.get(name, f"simulation gave no result, see {workdir / (name + '.log')}")
        verdicts += judge(name, case, results[name], reason)

    deskew_changes = sum(r["deskew_changes"] for r in results.values()
                         if r is not None and "trainings" in r)
    deskew_violations = sum(r["deskew_violation_count"] for r in results.values()
                            if r is not None and "trainings" in r)
    misses = []
    if deskew_violations:
        misses.append(f"{deskew_violations} deskew code changes larger than one step")
    if deskew_changes == 0:
        misses.append("no deskew code change was checked")
    verdicts.append(("deskew_steps", misses))

    print_figures(results)
    print_eye_centres(cases, results)
    failures = report(verdicts, results)
    for name, reason in KNOWN_MISSES.items():
        log("listed miss", f"{name}: {reason}")
    cpu = sum(u.ru_utime + u.ru_stime for u in (resource.getrusage(resource.RUSAGE_SELF),
                                                   resource.getrusage(resource.RUSAGE_CHILDREN)))
    log("cpu_s", f"{cpu:.1f}")
    log("wall_s", f"{time.time() - start:.1f}")

    print(f"failures = {failures}")
    print(f"cases = {len(verdicts)}")
    reset = results.get("reset")
    if reset is not None:
        print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 1 if any(r is None for r in results.values()) or reset is None else 0


if __name__ == "__main__":
    sys.exit(main())
