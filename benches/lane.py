# ----------------------------------------------------------------------------
# lane.py    model bench and transistor lane bench
# ----------------------------------------------------------------------------
"""Model bench and transistor lane bench at one corner.

Figures go to stdout as `name = number`. Diagnostics go to stderr as
`name: value`, so that only figures match the form that the sign-off reads.
"""

import argparse
import fcntl
import hashlib
import math
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import ngspice  # noqa: E402
from benches.logic import simulate  # noqa: E402
from model import channel, characterise, eye, margin, prbs, supply  # noqa: E402
from model.slice import LANE_BIT, PINS, draw_skews, load_params  # noqa: E402

ROOT = ngspice.ROOT
UI = 125e-12
WORD = 4 * UI
SUPPLIES = ["vdd_tx", "vdd_nb", "vdd_term", "vdd_nbt", "vdd_rx", "vdd_ref",
            "vdd_stx", "vdd_stt", "vdd_srx"]
DESKEW_BITS = 8

# share of each supply group in the lane energy: the DQ bit's own blocks,
# one eighth of the shared vref_dac and of the strobe pair
ENERGY_SHARE = {"vdd_tx": 1.0, "vdd_term": 1.0, "vdd_rx": 1.0,
                "vdd_ref": 1 / 8, "vdd_stx": 1 / 8, "vdd_stt": 1 / 8,
                "vdd_srx": 1 / 8, "vdd_nb": 0.0, "vdd_nbt": 0.0}

BENCH_CELLS = """
* bench clock and data buffer, two inverters behind a 200 ohm source
.subckt bench_buf in out vdd vss
Rbs  in gate 200
Nbn1 mid gate vss vss nmos_lvt l=20n nfin=4
Nbp1 mid gate vdd vdd pmos_lvt l=20n nfin=4
Nbn2 out mid vss vss nmos_lvt l=20n nfin=8
Nbp2 out mid vdd vdd pmos_lvt l=20n nfin=8
Cbw1 mid vss {wire*0.15f}
Cbw2 out vss {wire*0.15f}
.ends bench_buf

* one gate of the next stage, as a load
.subckt bench_gate in out vdd vss
Nln out in vss vss nmos_lvt l=20n nfin=2
Nlp out in vdd vdd pmos_lvt l=20n nfin=2
Clw out vss {wire*0.15f}
.ends bench_gate
"""


def log(name, value):
    print(f"{name}: {value}", file=sys.stderr)


class BenchError(RuntimeError):
    pass


# lane timing: clock start, data change into each word, demux reset release,
# rx_clk2 edges skipped after it, PRBS words sent. The words change 250 ps
# after ck0 rises, mid-way in the serialiser's 50 to 450 ps hand-off window.
# Each of the seven other deskew lines on the strobe tree is taken as 2 fF, a
# stated load above the 0.31 to 0.43 fF that the deskew bench measures.
LANE_TIMING = {"clock_start": 300e-12, "data_change": 250e-12,
               "reset_release": 1.0e-9, "skipped_edges": 2, "words": 40,
               "deskew_cin": "2f"}

RAMP = "pwl(0 0 50p {vdd})"

# integration step ceiling
# A 2 ps ceiling stalled the ff_cold start-up in four runs of five ("timestep
# too small"), so that corner takes 1.5 ps. tt takes 2.25 ps, which moved its
# eye by at most 1.6 % against 2 ps, and the other corners keep 2 ps because
# no coarser ceiling was tried there.
STEP_CEILING = {"default": 2e-12, "tt": 2.25e-12, "ff_cold": 1.5e-12}

# crosstalk bench
# Each neighbour sends the lane's own PRBS7 advanced by this many bits, about
# a third and two thirds of the period, so that the three streams are
# unrelated over the compared bits.
NEIGHBOUR_SHIFTS = {"n0": 42, "n2": 85}
NEIGHBOUR_PADS = {"n0": "tx_pad0", "n2": "tx_pad2"}

# The model gives every pin the lane bit's neighbours, tx_pad0 below and
# tx_pad2 above. Because 42 + 85 = 127, that is one bus, on which pin k
# sends the PRBS7 advanced by 85 k bits.
MODEL_NEIGHBOURS = {-1: NEIGHBOUR_SHIFTS["n0"], 1: NEIGHBOUR_SHIFTS["n2"]}
WIDTH_POINTS = 513

# first training and retrainings
FIRST_SEED = 1
RETRAININGS = 8
RETRAINING_SEED = 20
STROBE_SHIFTS_PS = [-35.0 + 10.0 * k for k in range(RETRAININGS)]
TRAINING_FIELDS = ("drv_pu", "drv_pd", "vref_code", "deskew_codes",
                   "latency_word_clocks", "latency_ns", "fifo_margin_ps",
                   "prbs_errors", "prbs_bits", "word_mismatches")


# ----------------------------------------------------------------------------
# Characterisation and training
# ----------------------------------------------------------------------------

# The lane, model and crosstalk benches of a corner characterise the same
# netlist under the same header, so the first to start keeps its parameter
# file under a digest of everything the characterisation reads, and the
# others wait for it and copy it.
CACHE = ROOT / "build" / "characterisation"
CACHE_INPUTS = ("model", "benches", "spice")


def without_comments(netlist):
    """The netlist without its comment lines, because the sign-off's copy
    for each bench names that bench in its first line."""
    return "\n".join(line for line in netlist.splitlines()
                     if not line.lstrip().startswith("*"))


def characterisation_key(corner, header, netlist, root=ROOT):
    """Digest of the corner, its header and netlist and every source file
    that the characterisation may read."""
    digest = hashlib.sha256()
    for part in (corner, header, without_comments(netlist)):
        digest.update(part.encode())
        digest.update(b"\0")
    files = sorted(path for folder in CACHE_INPUTS
                   for path in (Path(root) / folder).rglob("*")
                   if path.is_file() and "__pycache__" not in path.parts)
    if not files:
        raise BenchError(f"no source file found under {root}")
    for path in files:
        digest.update(str(path.relative_to(root)).encode())
        digest.update(b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def characterise_corner(corner, workdir, command, cache=CACHE):
    """Writes the corner's parameter file in the run folder; returns its
    path, the parameters and the characterisation's CPU minutes, which are
    those of the run that characterised when the file came from the cache."""
    path = Path(workdir) / "params.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    header, netlist = ngspice.environment_inputs(corner)
    folder = Path(cache) / characterisation_key(corner, header, netlist)
    folder.mkdir(parents=True, exist_ok=True)
    stored = folder / "params.json"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            shutil.copyfile(stored, path)
            log("characterisation", f"copied from {stored}, written by an earlier "
                                    "run with the same inputs")
        else:
            characterise.write_params(corner, path, command,
                                      Path(workdir) / "characterise")
            partial = folder / "params.json.partial"
            shutil.copyfile(path, partial)
            os.replace(partial, stored)
    params = load_params(path)
    return path, params, params["cpu_seconds"]["total"] / 60


def first_spec(params_path):
    return {"params": str(params_path), "seed": FIRST_SEED}


def retraining_specs(params_path):
    """Eight retrainings of the first training's slice.

    The static skews stay those of the first training, because a retraining
    is the same slice. Each differs in its start codes, preamble phase,
    noise and jitter seed and strobe-path shift.
    """
    skews = [float(s) for s in draw_skews(FIRST_SEED)]
    rng = np.random.default_rng(RETRAINING_SEED)
    specs = []
    for k in range(RETRAININGS):
        specs.append({"params": str(params_path), "seed": 101 + k,
                      "mismatch_seed": FIRST_SEED, "skews_ps": skews,
                      "strobe_shift_ps": STROBE_SHIFTS_PS[k],
                      "preamble_ui": k % 4,
                      "start_codes": [int(c) for c in rng.integers(0, 256, PINS)]})
    return specs


def run_trainings(specs, workdir):
    """Trainings in one Icarus simulation, the first from reset and each
    later one a retraining of the same logic. Returns their records."""
    workdir = Path(workdir)
    runner = simulate.build(workdir)
    result = simulate.run(runner, workdir, "trainings",
                          {"kind": "training", "trainings": specs})
    if result is None:
        raise BenchError(f"the training simulation gave no result, see "
                         f"{workdir / 'trainings.log'}")
    log("deskew_steps", f"{result.get('deskew_changes')} code changes while "
        f"DQS ran, {result.get('deskew_violation_count')} larger than one step")
    records = result.get("trainings")
    if not isinstance(records, list) or len(records) != len(specs):
        raise BenchError("the training simulation returned "
                         f"{0 if not isinstance(records, list) else len(records)} "
                         f"records for {len(specs)} trainings")
    return records


def training_failure(record):
    """Reason that a training record cannot be used, or None."""
    if not isinstance(record, dict):
        return "the record is not a table"
    if record.get("hung"):
        return "training did not end"
    if record.get("ignored"):
        return "the slice ignored the command"
    if not record.get("done") or record.get("failed"):
        return f"training failed with error code 0x{int(record.get('error_code', 0)):02x}"
    if "measure_error" in record:
        return f"measurement: {record['measure_error']}"
    missing = [f for f in TRAINING_FIELDS if f not in record]
    if missing:
        return "no " + ", ".join(missing)
    for field in TRAINING_FIELDS:
        values = record[field] if field == "deskew_codes" else [record[field]]
        if field == "deskew_codes" and len(values) != PINS:
            return f"deskew_codes holds {len(values)} codes"
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                return f"{field} = {value!r} is not a number"
    return None


def trained_codes(record):
    """pu, pd, vref and the lane bit's deskew code of a training."""
    reason = training_failure(record)
    if reason:
        raise BenchError(f"first training: {reason}")
    return {"pu": int(record["drv_pu"]), "pd": int(record["drv_pd"]),
            "vref": int(record["vref_code"]),
            "deskew": int(record["deskew_codes"][LANE_BIT]),
            "deskew_codes": [int(c) for c in record["deskew_codes"]]}


def training_figures(first, retrainings):
    """Latency, slips, FIFO margin and PRBS totals over the trainings.

    The latency is the largest and the FIFO margin the smallest over the
    first training and every retraining. A slip is a retraining whose
    word-clock latency differs from the first training's.
    """
    if not retrainings:
        raise BenchError("no retraining to compare with the first training")
    records = [first] + list(retrainings)
    for index, record in enumerate(records):
        reason = training_failure(record)
        if reason:
            name = "first training" if index == 0 else f"retraining {index}"
            raise BenchError(f"{name}: {reason}")
    stated = int(first["latency_word_clocks"])
    return {
        "latency_ns": max(float(r["latency_ns"]) for r in records),
        "latency_slips": sum(int(r["latency_word_clocks"]) != stated
                             for r in retrainings),
        "fifo_margin_ps": min(float(r["fifo_margin_ps"]) for r in records),
        "latency_word_clocks": stated,
        "prbs_errors": sum(int(r["prbs_errors"]) for r in records),
        "prbs_bits": sum(int(r["prbs_bits"]) for r in records),
        "word_mismatches": sum(int(r["word_mismatches"]) for r in records),
    }


def print_codes(codes):
    for key in ("pu", "pd", "vref", "deskew"):
        print(f"code_{key} = {codes[key]}")
    log("deskew_codes", " ".join(str(c) for c in codes["deskew_codes"]))


def log_training(name, record):
    fields = ("clocks", "cpu_s", "error_code", "drv_pu", "drv_pd", "vref_code",
              "deskew_codes", "prbs_errors", "prbs_bits", "latency_word_clocks",
              "latency_ns", "fifo_margin_ps", "word_mismatches")
    log(name, ", ".join(f"{f} {record[f]}" for f in fields if f in record))


# ----------------------------------------------------------------------------
# Driver at the trained codes
# ----------------------------------------------------------------------------

def driver_deck(header, netlist, pu, pd):
    """Whole driver held at each output level at the trained codes."""
    for name, code in (("pu", pu), ("pd", pd)):
        if not 0 <= code < 64:
            raise BenchError(f"{name} code {code} outside 0..63")
    up = " ".join("vdd" if (pu >> k) & 1 else "0" for k in range(6))
    down = " ".join("vdd" if (pd >> k) & 1 else "0" for k in range(6))
    zeros = " ".join(["0"] * 6)
    lines = [f"driver at pu {pu} pd {pd}", header, netlist,
             characterise.STATIC_OPTIONS,
             "Vdd vdd 0 {vdd}",
             f"Vhigh high 0 {{{characterise.HIGH_FRACTION:.6f}*vdd}}",
             f"Vlow low 0 {{{characterise.LOW_FRACTION:.6f}*vdd}}",
             f"Xup 0 0 {up} {zeros} vdd pad_up vdd 0 driver",
             "Vpad_up pad_up high 0",
             f"Xdown vdd vdd {zeros} {down} vdd pad_down vdd 0 driver",
             "Vpad_down pad_down low 0",
             ".control", "op",
             "let pullup = (v(vdd) - v(pad_up)) / i(vpad_up)",
             "let pulldown = -v(pad_down) / i(vpad_down)",
             "print pullup pulldown",
             f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_ohms(log_text):
    """Pull-up and pull-down ohms from the driver deck's log."""
    try:
        up, down = characterise.printed_values(log_text, ["pullup", "pulldown"])
    except characterise.CharacterisationError as error:
        raise BenchError(f"driver deck: {error}") from None
    if up <= 0 or down <= 0:
        raise BenchError(f"driver deck: {up:.4g} and {down:.4g} ohm, a side "
                         "drew no current or the wrong sign")
    return up, down


def driver_at_codes(header, netlist, pu, pd, workdir):
    text = ngspice.run(driver_deck(header, netlist, pu, pd), workdir, "driver")
    return driver_ohms(text)


# ----------------------------------------------------------------------------
# Model margins
# ----------------------------------------------------------------------------

def worst_pin(values):
    """Pin and value of the smallest figure of the eight pins."""
    values = [float(v) for v in values]
    if len(values) != PINS or not all(math.isfinite(v) for v in values):
        raise BenchError(f"expected {PINS} finite figures, got {values}")
    pin = int(np.argmin(values))
    return pin, values[pin]


def supply_offsets(sensitivities, noise_mv=margin.SUPPLY_NOISE_MV):
    """Supply term of each pin (ps) from its clock path sensitivity."""
    if not isinstance(sensitivities, (list, tuple)) or len(sensitivities) != PINS:
        raise BenchError(f"expected a supply sensitivity for each of the {PINS} "
                         f"pins, got {sensitivities!r}")
    return [margin.supply_offset_ps(s, noise_mv) for s in sensitivities]


def model_margins(params, codes, skews, noise_mv, jitter_ps, supply_ps,
                  neighbours=None):
    """The model's eye of every pin at the trained codes, with its skew
    and its supply term, and with its neighbours quiet unless neighbours
    gives their advances."""
    if len(supply_ps) != PINS:
        raise BenchError(f"expected {PINS} supply terms, got {len(supply_ps)}")
    figures = []
    for pin in range(PINS):
        figures.append(margin.lane_eye(
            params, codes["pu"], codes["pd"], codes["vref"],
            codes["deskew_codes"][pin], pin=pin, skew_ps=float(skews[pin]),
            noise_mv=noise_mv, jitter_ps=jitter_ps, seed=FIRST_SEED,
            supply_ps=supply_ps[pin], neighbours=neighbours))
    return figures


def log_pins(prefix, codes, skews, pins, supply_ps, quiet):
    for pin, f in enumerate(pins):
        log(f"{prefix}_{pin}", f"deskew {codes['deskew_codes'][pin]}, skew "
            f"{skews[pin]:+.2f} ps, supply term +-{supply_ps[pin]:.2f} ps, timing "
            f"margin {f['timing_margin_ui']:.4f} UI "
            f"({quiet[pin]['timing_margin_ui']:.4f} without the supply term), "
            f"height {f['eye_height_mv']:.2f} mV, width {f['eye_width_ui']:.4f} UI, "
            f"centre {f['eye_centre_from_sampling_ps']:+.2f} ps after the "
            f"sampling instant, {f['bits']} bits, "
            f"{f['bit_errors_noise_free']} noise-free errors")


def clock_supply(header, netlist, params, codes, workdir):
    """The clock path's supply sensitivity at every pin's trained code,
    printed, and the supply term of each pin's bathtub."""
    before = ngspice.cpu_seconds()
    found = supply.measure(header, netlist, params, codes["deskew_codes"], workdir)
    spent = ngspice.cpu_seconds() - before
    pins = found["pin_ps_per_10mv"]
    table = params["strobe"]["pad_to_clock_ps"]
    even = params["deskew"]["even_ps"]
    odd = params["deskew"]["odd_ps"]
    for pin, code in enumerate(codes["deskew_codes"]):
        log(f"clock_supply_pin_{pin}", f"code {code}, even {found['even_ps_per_10mv'][pin]:+.3f}, "
            f"odd {found['odd_ps_per_10mv'][pin]:+.3f} ps per 10 mV; pad to clock "
            f"{found['nominal_even_ps'][pin]:.1f} and {found['nominal_odd_ps'][pin]:.1f} ps, "
            f"{found['nominal_even_ps'][pin] - table[0] - even[code] + even[0]:+.2f} and "
            f"{found['nominal_odd_ps'][pin] - table[1] - odd[code] + odd[0]:+.2f} "
            "ps against the characterisation")
    log("clock_supply_strobe_path", f"{found['strobe_ps_per_10mv']:+.3f} ps per 10 mV, "
        "pads to strobe tree; the rest is the deskew line")
    log("clock_supply_method", f"strobe receiver, tree and {found['lines']} deskew "
        f"lines, one for each distinct code, at vdd "
        f"-{found['step_mv']:g} and +{found['step_mv']:g} mV, both at a "
        f"{found['ceiling_ps']:g} ps step ceiling, schematic transistors, "
        "positive when the clock is later at the lower supply; each pin takes the "
        "larger of its two edges")
    for pin, value in enumerate(pins):
        print(f"clock_supply_pin{pin}_ps_per_10mv = {value:.3f}")
    print(f"clock_supply_ps_per_10mv = {pins[LANE_BIT]:.3f}")
    print(f"supply_noise_peak_mv = {margin.SUPPLY_NOISE_MV:.1f}")
    print(f"supply_cpu_minutes = {spent / 60:.2f}")
    return supply_offsets(pins)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def bits_pwl(bits, period, change, vdd, edge=20e-12):
    """PWL text for a bit stream that changes `change` into each period."""
    points = [(0.0, bits[0])]
    for n in range(1, len(bits)):
        t = n * period + change
        points.append((t, bits[n - 1]))
        points.append((t + edge, bits[n]))
    return " ".join(f"{t:.4e} {v * vdd:.4g}" for t, v in points)


def clock_pwl(delay, stop, vdd, edge=20e-12):
    """PWL text for a quarter-rate clock, high for half a word from delay."""
    cycles = max(0, math.ceil((stop - delay) / WORD))
    return bits_pwl([0] + [1, 0] * cycles, WORD / 2, delay - WORD / 2, vdd, edge)


def generator(name, node, pwl):
    """Bench generator as a B source of time.

    A pulse or pwl source sets a breakpoint at each corner, and ngspice
    then cuts the step tenfold and the integration order to one. The B
    source gives the same trapezoids without breakpoints.
    """
    return f"B{name} {node} 0 v=pwl(time, {', '.join(pwl.split())})"


def code_sources(prefix, nets, value):
    lines = []
    for k, net in enumerate(nets):
        level = RAMP if (value >> k) & 1 else "0"
        lines.append(f"V{prefix}{k} {net} 0 {level}")
    return lines


def lane_stop(timing):
    return timing["clock_start"] + timing["words"] * WORD


def deck_text(header, netlist, channel_text, codes, vdd, timing, corner,
              vref_level, neighbours=None):
    stop = lane_stop(timing)
    sent = prbs.prbs7(4 * timing["words"])
    title, top = f"lane PRBS7 at {corner}", "lane_top.sp"
    if neighbours is not None:
        title = f"lane PRBS7 with switching neighbours at {corner}"
        top = "lane_top_xtalk.sp"
    lines = [title, header, netlist, channel_text,
             BENCH_CELLS,
             f".param deskew_cin={timing['deskew_cin']}",
             f".include {ROOT / 'benches' / top}"]

    # supplies, ramped from zero because the run starts without an
    # operating point (uic): the latches give ngspice no unique one
    for net in SUPPLIES + ["vdd_bench"]:
        lines.append(f"V{net} {net} 0 {RAMP}")

    # quarter-rate clocks
    for k, phase in enumerate((0, 90, 180, 270)):
        delay = timing["clock_start"] + k * UI
        lines.append(generator(f"ck{phase}_src", f"ck{phase}_src",
                               clock_pwl(delay, stop, vdd)))
        lines.append(f"Xbck{phase} ck{phase}_src ck{phase} vdd_bench 0 bench_buf")

    # data words from the RTL 8:4 stage, bit 0 first
    for k in range(4):
        pwl = bits_pwl(sent[k::4], WORD,
                       timing["clock_start"] + timing["data_change"], vdd)
        lines.append(generator(f"d{k}_src", f"d{k}_src", pwl))
        lines.append(f"Xbd{k} d{k}_src d{k} vdd_bench 0 bench_buf")

    # neighbour words, buffered like the DQ words
    for prefix, stream in (neighbours or {}).items():
        for k in range(4):
            pwl = bits_pwl(stream[k::4], WORD,
                           timing["clock_start"] + timing["data_change"], vdd)
            lines.append(generator(f"{prefix}d{k}_src", f"{prefix}d{k}_src", pwl))
            lines.append(f"Xb{prefix}d{k} {prefix}d{k}_src {prefix}d{k} "
                         "vdd_bench 0 bench_buf")

    # enables, reset and codes
    lines += [f"Ven_tx en_tx 0 {RAMP}", f"Ven_term en_term 0 {RAMP}",
              f"Ven_rx en_rx 0 {RAMP}"]
    release = timing["reset_release"]
    lines.append(f"Vreset_src reset_src 0 pwl(0 0 50p {{vdd}} {release:.4e} "
                 f"{{vdd}} {release + 20e-12:.4e} 0)")
    lines.append("Xbreset reset_src reset vdd_bench 0 bench_buf")
    lines += code_sources("pu", [f"pu{k}" for k in range(6)], codes["pu"])
    lines += code_sources("pd", [f"pd{k}" for k in range(6)], codes["pd"])
    lines += code_sources("vr", [f"v{k}" for k in range(6)], codes["vref"])
    lines += code_sources("dk", [f"k{k}" for k in range(DESKEW_BITS)],
                          codes["deskew"])
    # the Vref decoupling settles over hundreds of ns, so it starts charged
    lines.append(f".ic v(vref)={vref_level:.5f}")

    probes = ["v(eye_p)", "v(eye_n)", "v(ck_even)", "v(ck_odd)",
              "v(q_even)", "v(q_odd)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
              "v(rx_clk2)", "v(rx_pad1)", "v(tx_pad1)", "v(vref)"]
    probes += [f"i(v{net})" for net in SUPPLIES]
    if neighbours is not None:
        probes += [f"v({NEIGHBOUR_PADS[prefix]})" for prefix in neighbours]
    ceiling = STEP_CEILING.get(corner, STEP_CEILING["default"])

    # solver and saved vectors
    # Saving only the probes keeps the run near 50 MB in place of 560 MB.
    # vntol of 10 uV and abstol of 100 pA save about 2 % of the Newton
    # iterations and moved no eye figure by more than 0.01 mV.
    lines += [".option klu rshunt=1e9 vntol=1e-5 abstol=1e-10",
              ".save " + " ".join(probes),
              f".tran 1p {stop:.4e} 0 {ceiling:.3g} uic",
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              "run", "rusage all",
              "wrdata lane.txt " + " ".join(probes),
              f"echo {ngspice.DONE_MARK}",
              ".endc", ".end"]
    names = ["time"] + [p.replace("(", "_").replace(")", "") for p in probes]
    return "\n".join(lines) + "\n", names, sent


def run_lane(header, netlist, channel_text, codes, vdd, timing, corner,
             vref_level, workdir, name="lane", neighbours=None):
    deck, names, sent = deck_text(header, netlist, channel_text, codes, vdd,
                                  timing, corner, vref_level, neighbours)
    text = ngspice.run(deck, workdir, name)
    log("lane_solver", ngspice.solver_text(ngspice.solver_counts(text)))
    wave = ngspice.read_wrdata(Path(workdir) / "lane.txt", names)
    os.replace(Path(workdir) / "lane.txt", Path(workdir) / f"{name}.txt")
    return wave, sent


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def slicer_decisions(wave, vdd, start, settle=2 * UI - 15e-12):
    """Clock crossings of both slicers in time order, and their decisions."""
    t = wave["time"]
    even = eye.crossings(t, wave["v_ck_even"], vdd / 2, rising=True)
    odd = eye.crossings(t, wave["v_ck_odd"], vdd / 2, rising=True)
    instants = np.sort(np.concatenate([even, odd]))
    is_even = np.isin(instants, even)
    instants_kept = instants[(instants > start) & (instants + UI + settle < t[-1])]
    is_even = is_even[(instants > start) & (instants + UI + settle < t[-1])]
    q = np.where(is_even,
                 np.interp(instants_kept + settle, t, wave["v_q_even"]),
                 np.interp(instants_kept + settle, t, wave["v_q_odd"]))
    return instants_kept, (q > vdd / 2).astype(np.uint8)


def counting_start(wave, vdd, timing):
    """Time from which bits count: the rx_clk2 rising edge that follows the
    skipped ones after reset release, less a UI.

    The first two rx_clk2 edges after the strobe arrives present nibbles
    taken before the first slicer decisions had reached the demux, so they
    are skipped by count, whatever the corner and deskew code.
    """
    edges = eye.crossings(wave["time"], wave["v_rx_clk2"], vdd / 2, rising=True)
    edges = edges[edges > timing["reset_release"]]
    skipped = timing["skipped_edges"]
    if edges.size <= skipped:
        raise ngspice.SimulationError(f"rx_clk2 rose {edges.size} times after "
                                      f"reset, more than {skipped} are needed")
    return edges[skipped] - UI


def demux_stream(wave, vdd, start, setup=20e-12):
    """Bits of q0..q3 taken just before each rx_clk2 rising edge."""
    t = wave["time"]
    edges = eye.crossings(t, wave["v_rx_clk2"], vdd / 2, rising=True)
    edges = edges[edges > start]
    if edges.size == 0:
        raise ngspice.SimulationError("rx_clk2 never rose after reset")
    stream = []
    for edge in edges:
        for k in range(4):
            stream.append(np.interp(edge - setup, t, wave[f"v_q{k}"]) > vdd / 2)
    return np.array(stream, dtype=np.uint8)


def energy_pj_per_bit(wave, vdd, start, stop):
    t = wave["time"]
    window = (t >= start) & (t <= stop)
    total = 0.0
    parts = {}
    for net in SUPPLIES:
        current = -wave[f"i_v{net}"]
        power = vdd * np.trapezoid(current[window], t[window]) / (stop - start)
        parts[net] = power
        total += ENERGY_SHARE[net] * power
    return 1e12 * total / 8e9, parts


def sampled_eye(time, volts, instants, truth):
    """Eye figures folded on the sampling instants, and the eye centre
    against them (ps, positive when the centre lies after the instant)."""
    figures = eye.measure(time, volts, instants, truth, UI)
    figures["eye_centre_ps"] = 1e12 * eye.centre_phase(time, volts, instants,
                                                       truth, UI)
    return figures


def analyse(wave, vdd, start, aperture):
    """Eye at the slicer input, folded on the trained sampling instants.

    A sampling instant is the slicer's clock crossing plus its aperture. The
    true bit of each instant comes from the PRBS lock of the slicer
    decisions. Near a crossing that lock can land one bit off, so the
    neighbouring lags are tried too and the one with the widest eye kept.
    """
    period = prbs.prbs7(prbs.PERIOD)
    crossings, decisions = slicer_decisions(wave, vdd, start)
    slicer_errors, _, slicer_lag = prbs.compare(decisions, period,
                                                min_bits=min(64, decisions.size))
    diff = wave["v_eye_p"] - wave["v_eye_n"]
    instants = crossings + aperture
    inside = (instants - UI > wave["time"][0]) & (instants + UI < wave["time"][-1])
    # a fold one bit off shows the same eye a UI away, so the lags are
    # judged on the opening within half a UI of the sampling instant
    best = None
    for lag in (slicer_lag - 1, slicer_lag, slicer_lag + 1):
        truth = period[(np.arange(decisions.size) + lag) % prbs.PERIOD][inside]
        phases, lowest_one, highest_zero = eye.opening(
            wave["time"], diff, instants[inside], truth, UI)
        near = np.abs(phases) <= UI / 2
        score = np.max(lowest_one[near] - highest_zero[near])
        if best is None or score > best[0]:
            best = (score, truth)
    truth = best[1]
    return instants[inside], truth, diff, slicer_errors


def model_eye(params, codes):
    """The model's eye of the lane bit at the trained codes, folded as the
    transistor eye is, on the clock crossings plus the slicer aperture."""
    time, level, clocks, decided, _, aperture = margin.pin_waveform(
        params, codes["pu"], codes["pd"], codes["vref"], codes["deskew"])
    truth = margin.truth_bits(time, level, clocks, decided)
    figures = sampled_eye(1e-12 * time, level, 1e-12 * (clocks + aperture), truth)
    figures["bits"] = int(clocks.size)
    figures["bit_errors_noise_free"] = int(np.sum(decided != truth))
    return figures


def model_xtalk_width(params, codes, neighbours=None):
    """The model's eye width about the trained instant of the lane bit,
    measured as the crosstalk bench measures the transistor eye.

    The model folds two whole periods of its streams. The neighbours'
    streams hold the period of the lane bit's, so that every compared bit
    of the transistor lane, a run of more than a period, meets the same
    neighbours' bits in the model.
    """
    neighbours = MODEL_NEIGHBOURS if neighbours is None else neighbours
    time, level, clocks, decided, _, aperture, truth, _ = margin.pin_samples(
        params, codes["pu"], codes["pd"], codes["vref"], codes["deskew"],
        neighbours=neighbours)
    width = width_about_instant(1e-12 * time, level, 1e-12 * (clocks + aperture),
                                truth, UI)
    width["bits"] = int(clocks.size)
    width["bit_errors_noise_free"] = int(np.sum(decided != truth))
    return width


def width_error(transistor_ui, model_ui):
    """Model less transistor eye width in % of the transistor width, as its
    magnitude and signed."""
    ours, theirs = float(transistor_ui), float(model_ui)
    if not (math.isfinite(ours) and math.isfinite(theirs)) or theirs < 0:
        raise BenchError(f"eye widths {ours} and {theirs} cannot be compared")
    if ours <= 0:
        raise BenchError(f"the transistor eye width is {ours:.4g} UI, so the "
                         "model cannot be compared with it")
    signed = 100.0 * (theirs - ours) / ours
    return abs(signed), signed


def agreement(transistor, model):
    """Model against transistors, in % of the transistor figure.

    The height compared is the eye height at the best phase
    (eye_height_mv), and the width is the width at the decision level.
    Returns the magnitudes and the signed errors.
    """
    out = {}
    for key, name in (("eye_height_mv", "eye_height_error_pct"),
                      ("eye_width_ui", "eye_width_error_pct")):
        if key not in transistor or key not in model:
            raise BenchError(f"{key} is missing from an eye to compare")
        ours, theirs = float(transistor[key]), float(model[key])
        if not (math.isfinite(ours) and math.isfinite(theirs)):
            raise BenchError(f"{key}: {ours} and {theirs} are not both finite")
        if ours <= 0:
            raise BenchError(f"{key} of the transistor eye is {ours:.4g}, so the "
                             "model cannot be compared with it")
        signed = 100.0 * (theirs - ours) / ours
        out[name] = abs(signed)
        out[name + "_signed"] = signed
    return out


# ----------------------------------------------------------------------------
# Crosstalk
# ----------------------------------------------------------------------------

def neighbour_streams(count):
    """Bit streams of the two neighbours, the lane's PRBS7 advanced by
    NEIGHBOUR_SHIFTS."""
    return {prefix: prbs.prbs7(count + shift)[shift:]
            for prefix, shift in NEIGHBOUR_SHIFTS.items()}


def pad_bits(wave, vdd, start, stop, nets, fractions=16):
    """Bits at the TX pads, sampled once a UI from start to stop.

    The sampling phase is the middle of the run of phases at which the DQ
    pad (tx_pad1) matches its PRBS7 with the fewest errors, and the
    neighbour pads are read at the same instants. Returns the DQ pad's
    errors and lag, and each net's bits.
    """
    period = prbs.prbs7(prbs.PERIOD)
    missing = [f"v_{net}" for net in ["tx_pad1"] + list(nets) if f"v_{net}" not in wave]
    if missing:
        raise BenchError("the lane waveform holds no " + ", ".join(missing))
    count = int((stop - start) / UI) - 1
    if count < prbs.PERIOD:
        raise BenchError(f"{count} bit times at the TX pads, "
                         f"{prbs.PERIOD} are needed")
    t = wave["time"]
    scores = []
    for k in range(fractions):
        instants = start + (np.arange(count) + k / fractions) * UI
        bits = (np.interp(instants, t, wave["v_tx_pad1"]) > vdd / 2).astype(np.uint8)
        scores.append(prbs.compare(bits, period)[0])
    scores = np.array(scores)

    # middle of the best run, which may wrap round the UI
    best = scores == scores.min()
    first = int(np.argmin(best)) if not best.all() else 0
    order = [(first + k) % fractions for k in range(fractions)]
    runs, run = [], []
    for k in order:
        if best[k]:
            run.append(k)
        elif run:
            runs.append(run)
            run = []
    if run:
        runs.append(run)
    longest = max(runs, key=len)
    middle = longest[len(longest) // 2]

    instants = start + (np.arange(count) + middle / fractions) * UI
    errors, _, lag = prbs.compare(
        (np.interp(instants, t, wave["v_tx_pad1"]) > vdd / 2).astype(np.uint8), period)
    bits = {net: (np.interp(instants, t, wave[f"v_{net}"]) > vdd / 2).astype(np.uint8)
            for net in nets}
    return errors, lag, bits


def check_neighbours(wave, vdd, start, stop):
    """Raises unless each neighbour pad sends its stated stream.

    A neighbour must match PRBS7 with no error, advanced against the DQ pad
    by its stated shift, so that a quiet or stuck aggressor cannot pass as
    crosstalk. Returns the lags of the neighbours against the DQ pad.
    """
    period = prbs.prbs7(prbs.PERIOD)
    nets = [NEIGHBOUR_PADS[prefix] for prefix in NEIGHBOUR_SHIFTS]
    errors, lag, bits = pad_bits(wave, vdd, start, stop, nets)
    if errors:
        raise BenchError(f"the DQ TX pad sent {errors} bits off its PRBS7")
    lags = {}
    for prefix, shift in NEIGHBOUR_SHIFTS.items():
        net = NEIGHBOUR_PADS[prefix]
        wrong, _, their_lag = prbs.compare(bits[net], period)
        lags[prefix] = (their_lag - lag) % prbs.PERIOD
        if wrong:
            raise BenchError(f"{net} sent {wrong} of {bits[net].size} bits "
                             "off its PRBS7")
        if lags[prefix] != shift % prbs.PERIOD:
            raise BenchError(f"{net} runs {lags[prefix]} bits ahead of the DQ "
                             f"pad, {shift} were sent")
    return lags


def width_about_instant(time, volts, instants, bits, ui, threshold=0.0,
                        points=WIDTH_POINTS):
    """Eye width about the sampling instant, with its two edges (s).

    The width is the span of phases, contiguous with phase 0, at which
    every '1' lies above the threshold and every '0' below it. The fold
    steps 2 UI / (points - 1), and each edge is interpolated where the
    worst bit's distance from the threshold crosses zero. An eye closed at
    phase 0 has no width.
    """
    phases, lowest_one, highest_zero = eye.opening(
        time, volts, instants, bits, ui, points, threshold)
    distance = np.minimum(lowest_one, -highest_zero)
    centre = int(np.argmin(np.abs(phases)))
    if abs(phases[centre]) > 1e-18:
        raise eye.EyeError("the phase grid holds no zero; use an odd count")
    if distance[centre] <= 0:
        return {"eye_width_ui": 0.0, "left_ps": None, "right_ps": None}

    def edge(step):
        k = centre
        while 0 <= k + step < points and distance[k + step] > 0:
            k += step
        if not 0 <= k + step < points:
            raise eye.EyeError("the eye stays open over the whole fold")
        inside, outside = distance[k], distance[k + step]
        share = inside / (inside - outside)
        return phases[k] + share * (phases[k + step] - phases[k])

    left, right = edge(-1), edge(1)
    return {"eye_width_ui": float((right - left) / ui),
            "left_ps": 1e12 * float(left), "right_ps": 1e12 * float(right)}


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench_model(args, header, netlist, params_path, params, workdir):
    """Retrainings, the driver at the trained codes and the model margin.

    The figures of the first training's codes are printed before those
    over the retrainings, so that a failed retraining leaves them in place
    and still ends the bench with an error.
    """
    # with every wire load doubled the slice is trained once, for its margins
    wire = characterise.header_conditions(header)["wire"]
    specs = [first_spec(params_path)]
    if wire == 1:
        specs += retraining_specs(params_path)
    records = run_trainings(specs, workdir / "logic")
    for k, record in enumerate(records):
        log_training("training" if k == 0 else f"retraining_{k}", record)
    codes = trained_codes(records[0])
    print_codes(codes)

    # driver at the trained codes
    up, down = driver_at_codes(header, netlist, codes["pu"], codes["pd"],
                               workdir / "driver")
    table_up = params["driver"]["pullup_ohm"][codes["pu"]]
    table_down = params["driver"]["pulldown_ohm"][codes["pd"]]
    log("driver_against_characterisation_ohm",
        f"pull-up {up - table_up:+.4f}, pull-down {down - table_down:+.4f}")
    print(f"driver_pullup_ohm = {up:.4f}")
    print(f"driver_pulldown_ohm = {down:.4f}")

    # clock path against its supply
    supply_ps = clock_supply(header, netlist, params, codes, workdir / "supply")

    # model eye and margin of every pin
    noise_mv = float(params["slicer"]["noise_mv"])
    jitter_ps = float(params["jitter_ps"])
    skews = draw_skews(FIRST_SEED)
    pins = model_margins(params, codes, skews, noise_mv, jitter_ps, supply_ps)
    quiet = model_margins(params, codes, skews, noise_mv, jitter_ps, [0.0] * PINS)
    log_pins("model_pin", codes, skews, pins, supply_ps, quiet)
    margin_pin, timing_margin = worst_pin([f["timing_margin_ui"] for f in pins])
    height_pin, height = worst_pin([f["eye_height_mv"] for f in pins])
    log("timing_margin_assumes", f"slicer noise {noise_mv} mV rms, random jitter "
        f"{jitter_ps} ps rms between strobe and data and a supply term of plus and "
        f"minus each pin's clock path sensitivity times {margin.SUPPLY_NOISE_MV:g} mV "
        f"peak, half weight each, estimated at 1e-12; smallest at pin {margin_pin}")
    log("eye_height_smallest_pin", height_pin)
    print(f"timing_margin_ui = {timing_margin:.4f}")
    print(f"eye_height_mv = {height:.3f}")

    # the same with both neighbours switching
    before = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    pins = model_margins(params, codes, skews, noise_mv, jitter_ps, supply_ps,
                         neighbours=MODEL_NEIGHBOURS)
    quiet = model_margins(params, codes, skews, noise_mv, jitter_ps, [0.0] * PINS,
                          neighbours=MODEL_NEIGHBOURS)
    log("model_xtalk_cpu_seconds",
        f"{resource.getrusage(resource.RUSAGE_SELF).ru_utime - before:.2f}")
    log_pins("model_xtalk_pin", codes, skews, pins, supply_ps, quiet)
    margin_pin, timing_margin = worst_pin([f["timing_margin_ui"] for f in pins])
    height_pin, height = worst_pin([f["eye_height_mv"] for f in pins])
    log("xtalk_neighbours", "each pin's PRBS7 advanced by "
        f"{MODEL_NEIGHBOURS[-1]} bits on the pin below and {MODEL_NEIGHBOURS[1]} "
        "on the pin above, the same noise, jitter and supply term; smallest "
        f"margin at pin "
        f"{margin_pin}, smallest height at pin {height_pin}")
    print(f"timing_margin_xtalk_ui = {timing_margin:.4f}")
    print(f"eye_height_xtalk_mv = {height:.3f}")

    if wire != 1:
        log("retrainings", f"none at wire = {wire:g}, where only the margins are judged")
        return

    # over the first training and the retrainings
    figures = training_figures(records[0], records[1:])
    print(f"latency_ns = {figures['latency_ns']:.4f}")
    print(f"latency_slips = {figures['latency_slips']}")
    print(f"fifo_margin_ps = {figures['fifo_margin_ps']:.1f}")
    print(f"latency_word_clocks = {figures['latency_word_clocks']}")
    print(f"prbs_errors = {figures['prbs_errors']}")
    print(f"prbs_bits = {figures['prbs_bits']}")
    print(f"word_mismatches = {figures['word_mismatches']}")


def trained_lane(header, params_path, params, workdir):
    """The first training's codes and what the lane deck needs with them:
    codes, vdd, timing, Vref level (V), slicer aperture (s), channel text."""
    records = run_trainings([first_spec(params_path)], workdir / "logic")
    log_training("training", records[0])
    codes = trained_codes(records[0])
    print_codes(codes)
    vdd = characterise.header_conditions(header)["vdd"]
    vref_level = float(params["vref"]["volts"][codes["vref"]])
    aperture = 1e-12 * float(params["slicer"]["aperture_ps"])
    channel_dir = ROOT / "benches" / "channel"
    channel_text = "\n".join((channel_dir / f).read_text()
                             for f in ("channel_dq.sp", "channel_dqs.sp"))
    return codes, vdd, dict(LANE_TIMING), vref_level, aperture, channel_text


def bench_lane(args, header, netlist, params_path, params, workdir):
    """The corner's whole transistor lane at the first training's codes."""
    codes, vdd, timing, vref_level, aperture, channel_text = trained_lane(
        header, params_path, params, workdir)

    # the lane at the trained codes
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wave, _ = run_lane(header, netlist, channel_text, codes, vdd, timing,
                       args.corner, vref_level, workdir / "lane")
    lane_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    start = counting_start(wave, vdd, timing)
    stop = lane_stop(timing)
    log("bits_count_from_ns", f"{1e9 * (start + UI):.3f}")
    instants, truth, diff, slicer_errors = analyse(wave, vdd, start, aperture)
    received = demux_stream(wave, vdd, start)
    errors, compared, _ = prbs.compare(received, prbs.prbs7(prbs.PERIOD))
    energy, parts = energy_pj_per_bit(wave, vdd, start, stop)
    for net, power in parts.items():
        log(f"power_{net}_mw", f"{1e3 * power:.3f}")
    log("slicer_errors", slicer_errors)
    simulated_bits = round((stop - timing["clock_start"]) / UI)
    log("lane_cpu_seconds_per_bit", f"{lane_cpu / simulated_bits:.2f} "
        f"({lane_cpu:.0f} CPU s for {simulated_bits} bit times)")

    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"lane_cpu_minutes = {lane_cpu / 60:.2f}")

    # eye and the model against it
    transistor = sampled_eye(wave["time"], diff, instants, truth)
    for key in ("eye_mv_over_half_ui", "eye_height_mv", "eye_width_ui"):
        print(f"{key} = {transistor[key]:.4f}")
    print(f"eye_centre_error_ps = {transistor['eye_centre_ps']:.2f}")
    log("eye_centre_error_ps", "transistor eye centre less the trained sampling "
        f"instant, which is the clock crossing plus the {1e12 * aperture:.2f} ps "
        "aperture of the characterisation; positive when the centre is later")
    if args.plot:
        plot_eye(wave["time"], diff, instants, truth, transistor, args.corner,
                 args.plot)

    model = model_eye(params, codes)
    log("model_eye", f"height {model['eye_height_mv']:.2f} mV, width "
        f"{model['eye_width_ui']:.4f} UI, {model['eye_mv_over_half_ui']:.2f} mV "
        f"over 0.5 UI, centre {model['eye_centre_ps']:+.2f} ps after the "
        f"sampling instant, {model['bits']} bits, "
        f"{model['bit_errors_noise_free']} noise-free errors")
    # The agreement compares the eye height at the best phase, not the
    # opening held over 0.5 UI.
    errors_pct = agreement(transistor, model)
    log("agreement", "eye height at the best phase and eye width at the "
        "decision level, model less transistor: "
        f"{errors_pct['eye_height_error_pct_signed']:+.2f} % and "
        f"{errors_pct['eye_width_error_pct_signed']:+.2f} %")
    print(f"eye_height_error_pct = {errors_pct['eye_height_error_pct']:.2f}")
    print(f"eye_width_error_pct = {errors_pct['eye_width_error_pct']:.2f}")


def bench_xtalk(args, header, netlist, params_path, params, workdir):
    """The lane bench's transistor lane with both neighbours switching."""
    codes, vdd, timing, vref_level, aperture, channel_text = trained_lane(
        header, params_path, params, workdir)

    # the lane at the trained codes, neighbours switching
    streams = neighbour_streams(4 * timing["words"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wave, _ = run_lane(header, netlist, channel_text, codes, vdd, timing,
                       args.corner, vref_level, workdir / "xtalk", name="xtalk",
                       neighbours=streams)
    lane_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    start = counting_start(wave, vdd, timing)
    stop = lane_stop(timing)
    simulated_bits = round((stop - timing["clock_start"]) / UI)
    log("lane_cpu_seconds_per_bit", f"{lane_cpu / simulated_bits:.2f} "
        f"({lane_cpu:.0f} CPU s for {simulated_bits} bit times)")

    # aggressors as stated
    # The TX pads lead the RX pad by the flight, about 9 UI, so they are read
    # from 8 UI before the receiver's first counted bit.
    lags = check_neighbours(wave, vdd, start - 8 * UI, stop)
    log("neighbours", ", ".join(f"{NEIGHBOUR_PADS[p]} {lag} bits ahead of tx_pad1"
                                for p, lag in lags.items()))

    # errors at the demux outputs
    log("bits_count_from_ns", f"{1e9 * (start + UI):.3f}")
    instants, truth, diff, slicer_errors = analyse(wave, vdd, start, aperture)
    received = demux_stream(wave, vdd, start)
    errors, compared, _ = prbs.compare(received, prbs.prbs7(prbs.PERIOD))
    log("slicer_errors", slicer_errors)
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"lane_cpu_minutes = {lane_cpu / 60:.2f}")

    # eye at the slicer input, which may be closed
    transistor = eye.measure(wave["time"], diff, instants, truth, UI)
    width = width_about_instant(wave["time"], diff, instants, truth, UI)
    print(f"eye_mv_over_half_ui = {transistor['eye_mv_over_half_ui']:.4f}")
    print(f"eye_width_ui = {width['eye_width_ui']:.4f}")
    edges = "closed at the trained instant" if width["left_ps"] is None else (
        f"{width['left_ps']:+.2f} to {width['right_ps']:+.2f} ps")
    log("eye_width_about_instant", f"{edges}, at 0 V differential, phase step "
        f"{2 * UI / (WIDTH_POINTS - 1) * 1e12:.3f} ps, {instants.size} bits")
    log("eye_best_phase", f"height {transistor['eye_height_mv']:.2f} mV, width "
        f"{transistor['eye_width_ui']:.4f} UI about the best phase")
    if args.plot:
        plot_eye(wave["time"], diff, instants, truth, transistor, args.corner,
                 args.plot)

    # the model's width with the same neighbours
    if instants.size < prbs.PERIOD:
        raise BenchError(f"{instants.size} bits folded, so they hold less than "
                         "the period of the streams that the model folds")
    model = model_xtalk_width(params, codes)
    print(f"model_eye_width_ui = {model['eye_width_ui']:.4f}")
    edges = "closed at the trained instant" if model["left_ps"] is None else (
        f"{model['left_ps']:+.2f} to {model['right_ps']:+.2f} ps")
    log("model_eye_width_about_instant", f"{edges}, {model['bits']} bits, "
        f"{model['bit_errors_noise_free']} noise-free errors")
    size, signed = width_error(width["eye_width_ui"], model["eye_width_ui"])
    log("model_width_error", f"model less transistor {signed:+.2f} %")
    print(f"model_width_error_pct = {size:.2f}")


def plot_eye(time, diff, instants, truth, figures, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for instant in instants:
        window = (time >= instant - UI) & (time <= instant + UI)
        axes.plot((time[window] - instant) * 1e12, diff[window] * 1e3,
                  color="tab:blue", alpha=0.25, linewidth=0.7)
    axes.axvspan(-UI / 4 * 1e12, UI / 4 * 1e12, color="tab:orange", alpha=0.12)
    axes.set_xlim(-UI * 1e12, UI * 1e12)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"eye at the slicer input, {corner}, transistor lane, "
                   f"{len(instants)} bits", fontsize=9)
    axes.text(0.02, 0.03, f"{figures['eye_mv_over_half_ui']:.0f} mV over 0.5 UI, "
              f"width {figures['eye_width_ui']:.2f} UI", transform=axes.transAxes,
              fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


BENCHES = {"model": bench_model, "lane": bench_lane, "xtalk": bench_xtalk}

# failures that end a bench with a message rather than a traceback
BENCH_ERRORS = (BenchError, ngspice.SimulationError, characterise.CharacterisationError,
                channel.ChannelError, margin.MarginError, eye.EyeError, prbs.CompareError,
                supply.SupplyError)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", choices=sorted(BENCHES), default="lane")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR",
                                                            "build/lane"))
    parser.add_argument("--plot", help="write the transistor eye here "
                                       "(--bench lane or xtalk)")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir)
    command = f"python3 benches/lane.py --bench {args.bench} --corner {args.corner}"
    try:
        header, netlist = ngspice.environment_inputs(args.corner)
        params_path, params, minutes = characterise_corner(args.corner, workdir,
                                                           command)
        print(f"characterisation_cpu_minutes = {minutes:.2f}")
        BENCHES[args.bench](args, header, netlist, params_path, params, workdir)
    except BENCH_ERRORS as error:
        print(f"{args.bench} bench at {args.corner} failed: {error}", file=sys.stderr)
        status = 1
    else:
        status = 0
    print(f"bench_cpu_minutes = {ngspice.cpu_seconds() / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
