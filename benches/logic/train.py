# ----------------------------------------------------------------------------
# train.py    one training of the logic on the model
# ----------------------------------------------------------------------------
"""Trains dq_slice once on the model in Icarus and writes the trained codes,
the latency, the FIFO margin and the PRBS result as JSON.

Run from the repository root:
    python3 benches/logic/train.py --params model/params/tt.json --seed 1 \\
        --json build/train_tt.json
"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.logic import simulate  # noqa: E402

OUTPUT = {"drv_pu": "drv_pu", "drv_pd": "drv_pd", "vref_code": "vref_code",
          "deskew_codes": "deskew_codes", "latency_word_clocks": "latency_word_clocks",
          "latency_ns": "latency_ns", "fifo_margin_ps": "fifo_margin_ps",
          "prbs_errors": "prbs_errors", "prbs_bits": "prbs_bits",
          "word_mismatches": "word_mismatches",
          "training_word_clocks": "clocks", "training_cpu_s": "cpu_s"}


def codes(text):
    values = [int(v) for v in text.split(",")]
    if len(values) != 8 or any(not 0 <= v <= 255 for v in values):
        raise argparse.ArgumentTypeError("eight codes from 0 to 255 are needed")
    return values


def skews(text):
    values = [float(v) for v in text.split(",")]
    if len(values) != 8:
        raise argparse.ArgumentTypeError("eight skews are needed")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="model parameter JSON")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--strobe-shift", type=float, default=0.0, help="ps")
    parser.add_argument("--preamble", type=int, default=0, choices=range(4), help="UI")
    parser.add_argument("--start-codes", type=codes, help="eight deskew codes, comma separated")
    parser.add_argument("--skews", type=skews, help="eight pin skews in ps, comma separated")
    parser.add_argument("--json", required=True, help="output file")
    parser.add_argument("--trace", help="write the step and codes at every word "
                                        "clock of the training here (CSV)")
    parser.add_argument("--workdir", help="simulation folder")
    args = parser.parse_args(argv)

    params = Path(args.params).resolve()
    if not params.is_file():
        parser.error(f"no parameter file {params}")
    spec = {"params": str(params), "seed": args.seed,
            "strobe_shift_ps": args.strobe_shift, "preamble_ui": args.preamble}
    if args.start_codes:
        spec["start_codes"] = args.start_codes
    if args.skews:
        spec["skews_ps"] = args.skews
    workdir = Path(args.workdir or ROOT / "build" / "logic_train" / f"{params.stem}_{args.seed}")
    case = {"kind": "training", "trainings": [spec]}
    if args.trace:
        trace = Path(args.trace).resolve()
        trace.parent.mkdir(parents=True, exist_ok=True)
        trace.unlink(missing_ok=True)
        case["trace"] = str(trace)

    runner = simulate.build(workdir)
    result = simulate.run(runner, workdir, "train", case)
    if result is None:
        print(f"train: the simulation gave no result, see {workdir / 'train.log'}", file=sys.stderr)
        return 1
    record = result["trainings"][0]
    output = {"params": str(params), "seed": args.seed, "trained": record["done"],
              "error_code": record["error_code"]}
    output.update({key: record[field] for key, field in OUTPUT.items() if field in record})
    if "measure_error" in record:
        output["measure_error"] = record["measure_error"]
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    with open(args.json, "w") as handle:
        json.dump(output, handle, indent=1)
    if args.trace and not Path(case["trace"]).is_file():
        print(f"train: no trace was written to {case['trace']}", file=sys.stderr)
        return 1
    missing = [key for key, field in OUTPUT.items() if field not in record]
    if not record["done"] or missing:
        print(f"train: training did not complete (error code 0x{record['error_code']:02x}, "
              f"missing {', '.join(missing)})", file=sys.stderr)
        if "measure_error" in record:
            print(f"train: measurement: {record['measure_error']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
