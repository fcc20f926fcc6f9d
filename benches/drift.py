# ----------------------------------------------------------------------------
# drift.py    held codes at other supplies and temperatures
# ----------------------------------------------------------------------------
"""Trains on the model at one supply and temperature, holds the codes and
judges them at other supplies and temperatures of the same process.

Figures go to stdout as `name = number`, diagnostics to stderr.
"""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import lane, ngspice  # noqa: E402
from benches.logic import measure, simulate  # noqa: E402
from benches.logic.harness import error_code  # noqa: E402
from model import characterise, margin, prbs  # noqa: E402
from model.slice import LANE_BIT, PINS, draw_skews, load_params, strobe_table  # noqa: E402

# named corner that gives each process its model file, rscale and cscale
PROCESS_CORNERS = {"ss": "ss_cold", "tt": "tt", "ff": "ff_cold"}
SUPPLIES_V = (0.665, 0.735)
TEMPERATURES_C = (-40.0, 125.0)
RETRAIN_MARGIN_UI = 0.2
TRAINING_SEED = 1

# The model moves from the training condition to the other in equal steps
# while the codes are held, as a slow drift would.
DRIFT_STEPS = 20
DRIFT_STEP_CLOCKS = 16

# Tracking in passes can walk a code a whole UI onto the next bit, where
# the model's eye, which takes the best of three lags, shows a full margin.
# The slice's aligned-word check names such pins, and their margin counts
# as zero.
ALIGN_LOST = error_code("TRACK", "ALIGN_LOST")

# strobe shift searched for the retraining point, ps either side
SHIFT_REACH_PS = 80.0
SHIFT_RESOLUTION_PS = 0.25

# The four conditions of a process are characterised side by side. The
# drift bench is the last that CI starts, so its cores are otherwise idle.
CHARACTERISE_JOBS = 4


class DriftError(RuntimeError):
    pass


def log(name, value):
    print(f"{name}: {value}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

def condition_name(process, vdd, temp):
    """ss_665mV_cold and the like."""
    if process not in PROCESS_CORNERS:
        raise DriftError(f"unknown process {process!r}")
    if not (math.isfinite(vdd) and 0.5 < vdd < 1.0):
        raise DriftError(f"supply {vdd!r} V is out of range")
    if not math.isfinite(temp):
        raise DriftError(f"temperature {temp!r} is not finite")
    if temp in TEMPERATURES_C:
        side = "cold" if temp < 0 else "hot"
    else:
        side = f"{temp:g}C".replace("-", "m")
    return f"{process}_{round(1000 * vdd)}mV_{side}"


def extremes(process):
    """The four supply and temperature extremes of one process."""
    return [(process, vdd, temp) for vdd in SUPPLIES_V for temp in TEMPERATURES_C]


def extremes_of(process):
    return [(vdd, temp) for _, vdd, temp in extremes(process)]


def condition_header(header, vdd, temp):
    """The corner header with the supply and temperature set again at its
    end, where ngspice and the characterisation take the last setting."""
    text = header if header.endswith("\n") else header + "\n"
    text += f"* drift condition\n.temp {temp:g}\n.param vdd={vdd:g}\n"
    conditions = characterise.header_conditions(text)
    if abs(conditions["vdd"] - vdd) > 1e-9 or abs(conditions["temp"] - temp) > 1e-9:
        raise DriftError("the appended supply and temperature were not taken")
    return text


def condition_inputs(process, vdd, temp, folder):
    """Header and netlist files of one condition, written in folder.

    The netlist is the sign-off's when it runs us, else the cells in
    spice/. Only the header's last supply and temperature lines change.
    """
    header, netlist = ngspice.environment_inputs(PROCESS_CORNERS[process])
    found = characterise.header_conditions(header)["process"]
    if found != process:
        raise DriftError(f"the header of {PROCESS_CORNERS[process]} holds "
                         f"process {found}, not {process}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    netlist_path = folder / "cells.spice"
    header_path.write_text(condition_header(header, vdd, temp))
    netlist_path.write_text(netlist)
    return header_path, netlist_path


class SignoffInputs:
    """Points the characterisation at one condition's header and netlist
    for the length of a with block."""

    KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")

    def __init__(self, header_path, netlist_path):
        self.paths = (str(header_path), str(netlist_path))
        self.saved = None

    def __enter__(self):
        self.saved = {key: os.environ.get(key) for key in self.KEYS}
        for key, path in zip(self.KEYS, self.paths):
            os.environ[key] = path
        return self

    def __exit__(self, *exc):
        for key, value in self.saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
        return False


def characterise_condition(process, vdd, temp, workdir):
    """Parameter file of one condition, characterised in workdir/NAME.
    Returns its path and CPU minutes."""
    name = condition_name(process, vdd, temp)
    folder = Path(workdir) / name
    header_path, netlist_path = condition_inputs(process, vdd, temp, folder)
    command = (f"python3 benches/drift.py characterise --process {process} "
               f"--vdd {vdd:g} --temp {temp:g}")
    # The characterisation reads these two files when the variables are
    # set, as inside the sign-off, so the condition needs no code path of
    # its own. Its parameter file then names the sign-off netlist as source.
    with SignoffInputs(header_path, netlist_path):
        path, params, minutes = lane.characterise_corner(
            PROCESS_CORNERS[process], folder, command)
    corner = params["corner"]
    if abs(corner["vdd"] - vdd) > 1e-9 or abs(corner["temp"] - temp) > 1e-9 \
            or corner["process"] != process:
        raise DriftError(f"{name}: the parameter file holds {corner}")
    log(f"characterised {name}", f"{minutes:.2f} CPU minutes")
    return path, minutes


# ----------------------------------------------------------------------------
# Delay of the clock path
# ----------------------------------------------------------------------------

def clock_edges_ps(params, code):
    """Launch-to-clock delays (ps) of the even and the odd slicer clock at
    a deskew code."""
    steady = strobe_table(params)[-1]
    even = np.asarray(params["deskew"]["even_ps"], dtype=float)
    odd = np.asarray(params["deskew"]["odd_ps"], dtype=float)
    if not 0 <= code < even.size:
        raise DriftError(f"deskew code {code} outside 0..{even.size - 1}")
    return (float(steady[0] + even[code] - even[0]),
            float(steady[1] + odd[code] - odd[0]))


def clock_path_ps(params, code):
    """Launch-to-clock delay (ps) of the slicer clocks at a deskew code,
    even and odd edges averaged: the strobe path at code 0 and the deskew
    line above it."""
    strobe = float(np.mean(strobe_table(params)[-1]))
    total = float(np.mean(clock_edges_ps(params, code)))
    return {"strobe_ps": strobe, "line_ps": total - strobe, "total_ps": total}


def supply_sensitivities(conditions, temp, deskew_codes):
    """Clock path supply sensitivity (ps per 10 mV) of each pin at its
    code, from the two supply extremes at the temperature nearest temp,
    with no simulation of its own. Each pin takes the larger in magnitude
    of its two edges, positive when the clock is later at the lower
    supply. conditions maps (vdd, temp) to parameters."""
    nearest = min(TEMPERATURES_C, key=lambda t: abs(t - temp))
    low, high = SUPPLIES_V
    missing = [key for key in ((low, nearest), (high, nearest)) if key not in conditions]
    if missing:
        raise DriftError(f"no parameters at {missing} for the supply sensitivity")
    span = 1000.0 * (high - low) / 10.0
    out = []
    for code in deskew_codes:
        slow = clock_edges_ps(conditions[(low, nearest)], int(code))
        fast = clock_edges_ps(conditions[(high, nearest)], int(code))
        out.append(max(((a - b) / span for a, b in zip(slow, fast)), key=abs))
    return out


def supply_terms(conditions, params, deskew_codes):
    """Supply term (ps) of each pin's bathtub at one condition."""
    found = supply_sensitivities(conditions, float(params["corner"]["temp"]),
                                 deskew_codes)
    return [margin.supply_offset_ps(s) for s in found]


def sensitivities(delays):
    """Drift coefficients from the clock-path delay at the four extremes.

    delays maps (vdd, temp) to a delay in ps. Returns the supply
    coefficient (ps per 10 mV) at each temperature and the temperature
    coefficient (ps per 10 C) at each supply.
    """
    needed = {(v, t) for v in SUPPLIES_V for t in TEMPERATURES_C}
    if set(delays) != needed:
        raise DriftError(f"delays at {sorted(delays)} are not the four extremes")
    low, high = SUPPLIES_V
    cold, hot = TEMPERATURES_C
    supply = {t: (delays[(high, t)] - delays[(low, t)]) / (1000.0 * (high - low) / 10.0)
              for t in TEMPERATURES_C}
    temperature = {v: (delays[(v, hot)] - delays[(v, cold)]) / ((hot - cold) / 10.0)
                   for v in SUPPLIES_V}
    return supply, temperature


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def pin_figures(conditions, params, codes, skews, strobe_shift_ps=0.0):
    """The model's eye of every pin at the codes, with the parameter
    file's noise and jitter and each pin's supply term from the
    conditions of its process."""
    noise_mv = float(params["slicer"]["noise_mv"])
    jitter_ps = float(params["jitter_ps"])
    supply_ps = supply_terms(conditions, params, codes["deskew_codes"])
    figures = []
    for pin in range(PINS):
        figures.append(margin.lane_eye(
            params, codes["pu"], codes["pd"], codes["vref"], codes["deskew_codes"][pin],
            pin=pin, skew_ps=float(skews[pin]), strobe_shift_ps=strobe_shift_ps,
            noise_mv=noise_mv, jitter_ps=jitter_ps, seed=TRAINING_SEED,
            supply_ps=supply_ps[pin]))
    return figures


def smallest_margin(conditions, params, codes, skews, strobe_shift_ps=0.0):
    return min(f["timing_margin_ui"]
               for f in pin_figures(conditions, params, codes, skews, strobe_shift_ps))


def misaligned_pins(track):
    """Pins that the aligned-word check after tracking found off their
    trained bit."""
    code, pins = track.get("error_code"), track.get("error_pins")
    if not isinstance(code, int) or not isinstance(pins, int) \
            or isinstance(code, bool) or isinstance(pins, bool):
        raise DriftError(f"tracking record holds error code {code!r}, pins {pins!r}")
    if not 0 <= code <= 0xFF or not 0 <= pins < 1 << PINS:
        raise DriftError(f"error code 0x{code:x} or pins 0x{pins:x} out of range")
    if code != ALIGN_LOST:
        return []
    if pins == 0:
        raise DriftError("the aligned-word check failed on no pin")
    return [pin for pin in range(PINS) if pins >> pin & 1]


def checked_margin(margins, misaligned):
    """Smallest margin of the pins, with those off their bit at zero."""
    if len(margins) != PINS or not all(math.isfinite(m) for m in margins):
        raise DriftError(f"margins {margins} are not one finite value a pin")
    if any(not 0 <= pin < PINS for pin in misaligned):
        raise DriftError(f"pins {misaligned} out of range")
    return min(0.0 if pin in misaligned else float(m) for pin, m in enumerate(margins))


def crossing_shift(margin_at, limit, reach, resolution):
    """Smallest strobe shift (ps, signed as reach) at which margin_at(shift)
    falls below limit, by bisection; margin_at(0) must be at or above it.
    Returns None when the margin stays above the limit out to reach."""
    if reach == 0 or resolution <= 0:
        raise DriftError("the shift search needs a reach and a resolution")
    if margin_at(0.0) < limit:
        raise DriftError("the margin is below the limit before any shift")
    if margin_at(reach) >= limit:
        return None
    inside, outside = 0.0, float(reach)
    while abs(outside - inside) > resolution:
        middle = 0.5 * (inside + outside)
        if margin_at(middle) >= limit:
            inside = middle
        else:
            outside = middle
    return 0.5 * (inside + outside)


def retrain_changes(shifts, per_10):
    """Rise and fall of a supply (mV) or temperature (C) that move the
    clock to the shifts at which the margin reaches its limit.

    shifts holds the earliest and latest tolerated strobe shift (ps,
    negative and positive, None when not reached), and per_10 the clock's
    drift in ps per 10 mV or per 10 C. Returns {"rise": positive change,
    "fall": negative change}, either None when not reached.
    """
    early, late = shifts
    if (early is not None and early >= 0) or (late is not None and late <= 0):
        raise DriftError(f"shifts {shifts} are not an early and a late one")
    if per_10 == 0:
        return {"rise": None, "fall": None}
    rise, fall = (late, early) if per_10 > 0 else (early, late)
    return {"rise": None if rise is None else 10.0 * rise / per_10,
            "fall": None if fall is None else 10.0 * fall / per_10}


def allowed_change(changes, at, lowest, highest):
    """The smaller in magnitude of the changes that stay able to happen
    from a training at `at` within lowest to highest; None if neither."""
    found = []
    if at < highest - 1e-9 and changes["rise"] is not None:
        found.append(changes["rise"])
    if at > lowest + 1e-9 and changes["fall"] is not None:
        found.append(changes["fall"])
    return min(found, key=abs) if found else None


def keyed(table):
    """A coefficient table with number keys, as read back from JSON."""
    return {float(k): float(v) for k, v in table.items()}


def retrain_point(found):
    """Supply (mV) and temperature (C) change from the training condition
    after which the held codes need retraining, in the directions that the
    operating range allows."""
    supply, temperature = (keyed(t) for t in found["total_ps"])
    vdd, temp = (float(x) for x in found["trained_at"])
    shifts = tuple(found["shifts_ps"])
    volts = retrain_changes(shifts, nearest_value(supply, temp))
    degrees = retrain_changes(shifts, nearest_value(temperature, vdd))
    return (allowed_change(volts, 1000.0 * vdd, 1000.0 * min(SUPPLIES_V),
                           1000.0 * max(SUPPLIES_V)),
            allowed_change(degrees, temp, min(TEMPERATURES_C), max(TEMPERATURES_C)))


# ----------------------------------------------------------------------------
# Training, drift and tracking in the logic
# ----------------------------------------------------------------------------

def drift_case(train_path, drift_path):
    return {"kind": "training",
            "trainings": [{"params": str(train_path), "seed": TRAINING_SEED}],
            "drift": {"params": str(drift_path), "steps": DRIFT_STEPS,
                      "clocks_per_step": DRIFT_STEP_CLOCKS}}


def run_drift(runner, workdir, name, train_path, drift_path):
    """Trains the RTL at one condition, moves the model to the other
    with the codes held, checks, tracks and checks again."""
    result = simulate.run(runner, workdir, name, drift_case(train_path, drift_path))
    if result is None:
        raise DriftError(f"{name}: the simulation gave no result, see "
                         f"{Path(workdir) / (name + '.log')}")
    trained = result["trainings"][0]
    reason = lane.training_failure(trained)
    if reason:
        raise DriftError(f"{name}: training: {reason}")
    if result.get("drift") is None:
        raise DriftError(f"{name}: no drift record")
    return trained, result["drift"]


def pair_figures(conditions, train_params, drift_params, trained, drift):
    """Figures of one training condition against one drift condition;
    conditions holds the parameters of the process's four extremes."""
    codes = lane.trained_codes(trained)
    skews = draw_skews(TRAINING_SEED)
    held, track = drift["held"], drift["track"]
    if held["deskew_codes"] != codes["deskew_codes"]:
        raise DriftError("the codes moved while they were held")
    at_training = pin_figures(conditions, train_params, codes, skews)
    at_drift = pin_figures(conditions, drift_params, codes, skews)
    out = {
        "codes": codes,
        "margin_trained_ui": min(f["timing_margin_ui"] for f in at_training),
        "margin_held_ui": min(f["timing_margin_ui"] for f in at_drift),
        "centre_move_ps": at_drift[LANE_BIT]["eye_centre_from_sampling_ps"]
        - at_training[LANE_BIT]["eye_centre_from_sampling_ps"],
        "held_prbs_errors": held.get("prbs_errors"),
        "held_prbs_bits": held.get("prbs_bits"),
        "held_words_wrong": held.get("word_mismatches"),
        "held_words_compared": held.get("words_compared"),
        "track_error_code": track["error_code"],
        "track_error_pins": track["error_pins"],
        "track_done": bool(track["done"]),
        "track_passes": track.get("track_passes"),
        "track_clocks": track.get("clocks"),
        "tracked_prbs_errors": track.get("prbs_errors"),
        "tracked_prbs_bits": track.get("prbs_bits"),
        "tracked_words_wrong": track.get("word_mismatches"),
        "tracked_words_compared": track.get("words_compared"),
        "slips_kept": track["slips"] == trained["slips"],
        "fifo_kept": drift["fifo_after"] == drift["fifo_before"]
        and not any(drift["fifo_commands"].values()),
        "latency_kept": (None if "latency_word_clocks" not in track
                         else track["latency_word_clocks"] == trained["latency_word_clocks"]),
    }
    for side in ("strobe_ps", "line_ps", "total_ps"):
        out[f"clock_move_{side}"] = (
            clock_path_ps(drift_params, codes["deskew"])[side]
            - clock_path_ps(train_params, codes["deskew"])[side])
    tracked = dict(codes, deskew_codes=[int(c) for c in track["deskew_codes"]])
    out["tracked_codes"] = tracked["deskew_codes"]
    out["supply_tracked_ps"] = supply_terms(conditions, drift_params,
                                            tracked["deskew_codes"])
    margins = [f["timing_margin_ui"]
               for f in pin_figures(conditions, drift_params, tracked, skews)]
    out["misaligned_pins"] = misaligned_pins(track)
    out["margin_tracked_any_bit_ui"] = min(margins)
    out["margin_tracked_ui"] = checked_margin(margins, out["misaligned_pins"])
    out["code_moves_ps"] = measure.code_moves_ps(drift_params["deskew"]["even_ps"],
                                                 codes["deskew_codes"],
                                                 tracked["deskew_codes"])
    return out


# ----------------------------------------------------------------------------
# One process
# ----------------------------------------------------------------------------

def condition_params(process, conditions, workdir, characterise_missing):
    """Parameter files of the conditions, characterised where missing if
    asked. Returns paths and CPU minutes spent."""
    paths, minutes = {}, 0.0
    for vdd, temp in conditions:
        paths[(vdd, temp)] = Path(workdir) / condition_name(process, vdd, temp) / "params.json"
    missing = [key for key, path in paths.items() if not path.is_file()]
    if missing and not characterise_missing:
        raise DriftError(f"no parameter file {paths[missing[0]]}")
    if missing:
        with ProcessPoolExecutor(max_workers=CHARACTERISE_JOBS) as pool:
            jobs = {key: pool.submit(characterise_condition, process, *key, workdir)
                    for key in missing}
            for key, job in jobs.items():
                paths[key], spent = job.result()
                minutes += spent
    for (vdd, temp), path in paths.items():
        corner = load_params(path)["corner"]
        if corner["process"] != process or abs(corner["vdd"] - vdd) > 1e-9 \
                or abs(corner["temp"] - temp) > 1e-9:
            raise DriftError(f"{path} holds {corner}, not {process} {vdd} V {temp} C")
    return paths, minutes


def training_figures(params, at, codes):
    """Clock-path drift coefficients at the trained code of the lane bit
    and the changes after which the held codes need retraining."""
    skews = draw_skews(TRAINING_SEED)
    out = {}
    for part in ("strobe_ps", "line_ps", "total_ps"):
        delays = {key: clock_path_ps(params[key], codes["deskew"])[part]
                  for key in extremes_of(at_process(params[at]))}
        out[part] = sensitivities(delays)
    shifts = tuple(crossing_shift(lambda shift: smallest_margin(params, params[at], codes,
                                                                skews, shift),
                                  RETRAIN_MARGIN_UI, reach, SHIFT_RESOLUTION_PS)
                   for reach in (-SHIFT_REACH_PS, SHIFT_REACH_PS))
    out["shifts_ps"] = shifts
    out["trained_at"] = at
    out["retrain"] = retrain_point(out)
    return out


def at_process(params):
    return params["corner"]["process"]


def nearest_value(table, key):
    """The entry of a coefficient table whose key lies nearest to key."""
    return table[min(table, key=lambda k: abs(k - key))]


def run_process(process, workdir, trainings, characterise_missing):
    """Every training condition against every extreme of one process.
    Returns the records and the characterisation's CPU minutes."""
    workdir = Path(workdir)
    conditions = list(dict.fromkeys(list(trainings) + extremes_of(process)))
    paths, minutes = condition_params(process, conditions, workdir, characterise_missing)
    params = {key: load_params(path) for key, path in paths.items()}
    logic_dir = workdir / f"logic_{process}"
    runner = simulate.build(logic_dir)
    records = []
    for at in trainings:
        codes = None
        for to in extremes_of(process):
            if to == at:
                continue
            name = (f"{condition_name(process, *at)}_to_"
                    f"{condition_name(process, *to)}")
            trained, drifted = run_drift(runner, logic_dir, name, paths[at], paths[to])
            pair = pair_figures(params, params[at], params[to], trained, drifted)
            pair.update({"process": process, "trained_at": at, "checked_at": to,
                         "name": name})
            records.append(pair)
            codes = pair["codes"]
            log(name, describe_pair(pair))
        found = training_figures(params, at, codes)
        found.update({"process": process, "trained_at": at, "codes": codes})
        records.append(found)
        log(f"{condition_name(process, *at)} training", describe_training(found))
    return records, minutes


def describe_pair(pair):
    return (f"lane bit code {pair['codes']['deskew']}, clock moved "
            f"{pair['clock_move_total_ps']:+.1f} ps ({pair['clock_move_strobe_ps']:+.1f} "
            f"strobe path, {pair['clock_move_line_ps']:+.1f} line), eye centre moved "
            f"{pair['centre_move_ps']:+.1f} ps; margin {pair['margin_trained_ui']:.3f} UI "
            f"trained, {pair['margin_held_ui']:.3f} held, {pair['margin_tracked_ui']:.3f} "
            f"tracked; PRBS errors {pair['held_prbs_errors']} of {pair['held_prbs_bits']} "
            f"held, {pair['tracked_prbs_errors']} of {pair['tracked_prbs_bits']} tracked; "
            f"words wrong {pair['held_words_wrong']} of {pair['held_words_compared']} held, "
            f"{pair['tracked_words_wrong']} of {pair['tracked_words_compared']} tracked; "
            f"tracking error code 0x{pair['track_error_code']:02x} after "
            f"{pair['track_passes']} passes and {pair['track_clocks']} word clocks, "
            f"supply term +-" + "/".join(f"{p:.2f}" for p in pair["supply_tracked_ps"])
            + f" ps at the tracked codes ({margin.SUPPLY_NOISE_MV:g} mV peak), "
            f"pins off their bit {pair['misaligned_pins']} (margin "
            f"{pair['margin_tracked_any_bit_ui']:.3f} UI on any bit), code moves "
            + " ".join(f"{m:+.1f}" for m in pair["code_moves_ps"])
            + f" ps; slips kept {pair['slips_kept']}, FIFO kept {pair['fifo_kept']}, "
            f"latency kept {pair['latency_kept']}")


def describe_training(found):
    supply, temperature = found["total_ps"]
    strobe_supply, strobe_temperature = found["strobe_ps"]
    early, late = found["shifts_ps"]
    volts, degrees = found["retrain"]

    def shown(value, unit):
        return "beyond reach" if value is None else f"{value:+.1f} {unit}"

    return (f"lane bit code {found['codes']['deskew']}; clock path "
            + ", ".join(f"{v:+.2f} ps/10 mV at {t:g} C" for t, v in supply.items())
            + "; " + ", ".join(f"{v:+.2f} ps/10 C at {u:g} V" for u, v in temperature.items())
            + "; strobe path alone "
            + ", ".join(f"{v:+.2f}" for v in strobe_supply.values()) + " ps/10 mV, "
            + ", ".join(f"{v:+.2f}" for v in strobe_temperature.values()) + " ps/10 C"
            + f"; margin reaches {RETRAIN_MARGIN_UI} UI at a strobe shift of "
            f"{shown(early, 'ps')} and {shown(late, 'ps')}, a supply change of "
            f"{shown(volts, 'mV')} or a temperature change of {shown(degrees, 'C')}")


def most_passes(pairs):
    """Most tracking passes of any pair; None when a record predates the
    pass count."""
    counts = [p.get("track_passes") for p in pairs]
    if not counts or any(c is None for c in counts):
        return None
    for count in counts:
        if not isinstance(count, int) or isinstance(count, bool) or not 1 <= count <= 15:
            raise DriftError(f"tracking pass count {count!r} is not 1 to 15")
    return max(counts)


def summary(records):
    """Figures over every pair and training."""
    pairs = [r for r in records if "checked_at" in r]
    trainings = [r for r in records if "checked_at" not in r]
    if not pairs or not trainings:
        raise DriftError("no pair or no training to summarise")

    def worst_magnitude(values):
        values = [v for v in values if v is not None]
        return max(values, key=abs) if values else None

    def nearest(values):
        values = [v for v in values if v is not None]
        return min(values, key=abs) if values else None

    return {
        "supply_ps_per_10mv": worst_magnitude(
            v for t in trainings for v in keyed(t["total_ps"][0]).values()),
        "temperature_ps_per_10c": worst_magnitude(
            v for t in trainings for v in keyed(t["total_ps"][1]).values()),
        "retrain_supply_mv": nearest(retrain_point(t)[0] for t in trainings),
        "retrain_temperature_c": nearest(retrain_point(t)[1] for t in trainings),
        "margin_held_ui": min(p["margin_held_ui"] for p in pairs),
        "margin_tracked_ui": min(p["margin_tracked_ui"] for p in pairs),
        "held_prbs_errors": sum(int(p["held_prbs_errors"] or 0) for p in pairs),
        "tracked_prbs_errors": sum(int(p["tracked_prbs_errors"] or 0) for p in pairs),
        "tracked_prbs_bits": sum(int(p["tracked_prbs_bits"] or 0) for p in pairs),
        "tracked_words_wrong": sum(int(p.get("tracked_words_wrong") or 0) for p in pairs),
        "tracking_failures": sum(not p["track_done"] for p in pairs),
        "tracking_passes": most_passes(pairs),
        "latency_changes": sum(not (p["slips_kept"] and p["fifo_kept"])
                               or p["latency_kept"] is False for p in pairs),
        "code_move_ps": worst_magnitude(m for p in pairs for m in p["code_moves_ps"]),
    }


# ----------------------------------------------------------------------------
# Transistor lane at held or tracked codes
# ----------------------------------------------------------------------------

def lane_at(process, vdd, temp, params, codes, workdir, name):
    """The transistor lane of pin 3 at one condition and given codes: bit
    errors and the eye folded on the sampling instants."""
    folder = Path(workdir)
    header_path, netlist_path = condition_inputs(process, vdd, temp, folder)
    header, netlist = header_path.read_text(), netlist_path.read_text()
    channel_dir = lane.ROOT / "benches" / "channel"
    channel_text = "\n".join((channel_dir / f).read_text()
                             for f in ("channel_dq.sp", "channel_dqs.sp"))
    timing = dict(lane.LANE_TIMING)
    vref_level = float(params["vref"]["volts"][codes["vref"]])
    aperture = 1e-12 * float(params["slicer"]["aperture_ps"])

    # the lane runs with the step ceiling of its process corner
    before = ngspice.cpu_seconds()
    wave, _ = lane.run_lane(header, netlist, channel_text, codes, vdd, timing,
                            PROCESS_CORNERS[process], vref_level, folder, name)
    spent = ngspice.cpu_seconds() - before
    start = lane.counting_start(wave, vdd, timing)
    instants, truth, diff, slicer_errors = lane.analyse(wave, vdd, start, aperture)
    received = lane.demux_stream(wave, vdd, start)
    errors, compared, _ = prbs.compare(received, prbs.prbs7(prbs.PERIOD))
    transistor = lane.sampled_eye(wave["time"], diff, instants, truth)
    model = lane.model_eye(params, codes)
    return {"bit_errors": int(errors), "bits_compared": int(compared),
            "slicer_errors": int(slicer_errors),
            "eye_mv_over_half_ui": float(transistor["eye_mv_over_half_ui"]),
            "eye_height_mv": float(transistor["eye_height_mv"]),
            "eye_width_ui": float(transistor["eye_width_ui"]),
            "eye_centre_ps": float(transistor["eye_centre_ps"]),
            "model_eye_mv_over_half_ui": float(model["eye_mv_over_half_ui"]),
            "model_eye_centre_ps": float(model["eye_centre_ps"]),
            "lane_cpu_minutes": spent / 60}


def print_summary(records):
    for key, value in summary(records).items():
        if value is None and key == "tracking_passes":
            log(key, "no pass count in the records")
        elif value is None:
            log(key, "not reached within the searched shifts")
        else:
            print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


def pair_record(path, name):
    records = json.loads(Path(path).read_text())
    found = [r for r in records if r.get("name") == name]
    if len(found) != 1:
        raise DriftError(f"{path} holds {len(found)} records named {name}")
    return found[0]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("characterise", help="one condition's parameter file")
    one.add_argument("--process", required=True, choices=sorted(PROCESS_CORNERS))
    one.add_argument("--vdd", required=True, type=float)
    one.add_argument("--temp", required=True, type=float)
    one.add_argument("--workdir", default="build/drift")
    every = commands.add_parser("model", help="every extreme of some processes")
    every.add_argument("--process", action="append", choices=sorted(PROCESS_CORNERS))
    every.add_argument("--workdir", default="build/drift")
    every.add_argument("--characterise", action="store_true",
                       help="characterise the conditions whose parameter file is missing")
    every.add_argument("--json", help="write every record here")
    corner = commands.add_parser("bench", help="trained at the corner, checked at the "
                                 "extremes of its process (sign-off bench)")
    corner.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    corner.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/drift"))
    corner.add_argument("--json", help="write every record here")
    totals = commands.add_parser("summary", help="figures over records of earlier runs")
    totals.add_argument("--records", nargs="+", required=True)
    transistors = commands.add_parser("lane", help="transistor lane at one pair's codes")
    transistors.add_argument("--records", required=True, help="records of a model run")
    transistors.add_argument("--pair", required=True, help="name of the pair")
    transistors.add_argument("--codes", required=True, choices=("held", "tracked"))
    transistors.add_argument("--workdir", default="build/drift")
    args = parser.parse_args(argv)

    try:
        if args.command == "characterise":
            path, minutes = characterise_condition(args.process, args.vdd,
                                                   args.temp, args.workdir)
            print(f"characterisation_cpu_minutes = {minutes:.2f}")
        elif args.command in ("model", "bench"):
            records, minutes = [], 0.0
            if args.command == "model":
                runs = [(p, extremes_of(p)) for p in args.process or sorted(PROCESS_CORNERS)]
                characterise_missing = args.characterise
            else:
                header, _ = ngspice.environment_inputs(args.corner)
                found = characterise.header_conditions(header)
                runs = [(found["process"], [(found["vdd"], found["temp"])])]
                characterise_missing = True
            for process, trainings in runs:
                found, spent = run_process(process, args.workdir, trainings,
                                           characterise_missing)
                records += found
                minutes += spent
            if args.json:
                Path(args.json).write_text(json.dumps(records, indent=1, default=str) + "\n")
            print(f"characterisation_cpu_minutes = {minutes:.2f}")
            print_summary(records)
            print(f"supply_noise_peak_mv = {margin.SUPPLY_NOISE_MV:.1f}")
            log("margins_assume", "slicer noise and random jitter of the parameter "
                "files and a supply term of plus and minus each pin's clock path "
                f"sensitivity times {margin.SUPPLY_NOISE_MV:g} mV peak, the sensitivity "
                "taken from the two supply extremes at the condition's temperature; "
                "estimated at 1e-12")
        elif args.command == "summary":
            records = []
            for path in args.records:
                records += json.loads(Path(path).read_text())
            print_summary(records)
        elif args.command == "lane":
            pair = pair_record(args.records, args.pair)
            process, (vdd, temp) = pair["process"], pair["checked_at"]
            codes = dict(pair["codes"])
            if args.codes == "tracked":
                codes["deskew_codes"] = pair["tracked_codes"]
                codes["deskew"] = pair["tracked_codes"][LANE_BIT]
            params = load_params(Path(args.workdir) / condition_name(process, vdd, temp)
                                 / "params.json")
            folder = Path(args.workdir) / f"lane_{args.pair}_{args.codes}"
            log("lane", f"{args.pair}, {args.codes} codes: pu {codes['pu']}, pd "
                f"{codes['pd']}, vref {codes['vref']}, deskew {codes['deskew']}")
            for key, value in lane_at(process, vdd, temp, params, codes, folder,
                                      "lane").items():
                print(f"{key} = {value}")
    except (DriftError, measure.MeasureError) + lane.BENCH_ERRORS as error:
        print(f"drift {args.command} failed: {error}", file=sys.stderr)
        status = 1
    else:
        status = 0
    print(f"bench_cpu_minutes = {ngspice.cpu_seconds() / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
