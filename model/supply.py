# ----------------------------------------------------------------------------
# supply.py    clock path delay against its supply
# ----------------------------------------------------------------------------
"""Supply sensitivity of the slicer clocks: the strobe receiver, the strobe
tree and the deskew line of every bit at its trained code, run with the
characterisation's strobe pad waveforms at the corner's supply less and
plus a step. The model bench alone runs it, so that the characterisation
that the benches share keeps its cost.
"""

import math
from pathlib import Path

import numpy as np

from benches import ngspice
from model import characterise as ch

STEP_MV = 10.0                  # supply step either side of the corner's
PER_MV = 10.0                   # sensitivities are stated in ps per 10 mV
STEADY_PAIRS = 2                # last strobe pairs of the burst, averaged
TAIL_PS = 150.0                 # simulated after the slowest clock is due

# burst of the strobe pair
# The burst starts 500 ps into the run, as the characterisation's strobe run
# does: from 300 ps the sensitivities came out about 10 % higher at ss_cold.
# At ss_cold four pairs read within 0.1 ps per 10 mV of six, for half the
# CPU time.
RUN = {"first_pad_ps": 500.0, "pairs": 4, "tail_ps": 200.0}

# step ceilings, tried in turn
# Both runs must share one ceiling. At ss_cold the delays at 1.75 ps lay
# about 1 ps above those at 1 ps, so a pair of runs at 2 and 1 ps read
# 0.6 ps per 10 mV high; at 1.5 and 1 ps the pairs agreed within 0.05. When
# either run stops with "timestep too small", both run again at the next
# ceiling. The ff strobe runs stopped at every ceiling above 1 ps.
CEILINGS_PS = {"default": (2.0, 1.5, 1.0), "ff": (1.0,)}
PROBES = ["pad_p", "pad_n", "strobe_tree"]


class SupplyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def clock_probes(pins):
    return PROBES + [f"{side}{pin}" for pin in range(pins)
                     for side in ("ck_even", "ck_odd")]


def sensitivity_deck(header, cells, codes, sources, source_ohm, step_mv, stop_ps,
                     data_path, ceiling_ps=2.0):
    """Strobe receiver, tree and one deskew line a bit at its code, on a
    clock supply moved by step_mv; the pads' terminations stay on the
    corner's supply, so that both runs see the same pad waveforms."""
    bits = ch.deskew_code_bits(cells)
    probes = " ".join(f"v({p})" for p in clock_probes(len(codes)))
    lines = [f"clock path at vdd {step_mv:+.1f} mV", header, cells, ch.BENCH_GATES,
             ".options rshunt=1e9",
             f"Vclock vdd_ck 0 pwl(0 0 50p {{vdd+{1e-3 * step_mv:.6f}}})",
             "Vpads vdd_pad 0 pwl(0 0 50p {vdd})",
             sources["p"], f"Rsp src_p pad_p {source_ohm:.3f}",
             sources["n"], f"Rsn src_n pad_n {source_ohm:.3f}",
             "Cpad_p pad_p 0 {200f*cscale}", "Cpad_n pad_n 0 {200f*cscale}",
             "Xterm_p pad_p vdd_pad vdd_pad 0 termination",
             "Xterm_n pad_n vdd_pad vdd_pad 0 termination",
             "Xsrx pad_p pad_n vdd_ck strobe_tree vdd_ck 0 strobe_rx",
             "Cw_tree strobe_tree 0 {wire*20f}",
             f".param deskew_cin={ch.STROBE_RUN['deskew_cin']}",
             f"Ctree_bits strobe_tree 0 {{{ch.STROBE_RUN['tree_bits']}*deskew_cin}}"]
    for pin, code in enumerate(codes):
        if not 0 <= int(code) < 1 << bits:
            raise SupplyError(f"deskew code {code} outside 0..{(1 << bits) - 1}")
        ties = " ".join("vdd_ck" if level else "0"
                        for level in ch.code_levels(int(code), bits))
        lines += [f"Xdsk{pin} strobe_tree {ties} ck_even{pin} ck_odd{pin} vdd_ck 0 deskew",
                  # clock pins of the even and odd slicers and of the demux
                  f"Nse{pin} le{pin} ck_even{pin} 0 0 nmos_lvt l=20n nfin=48",
                  f"Npe{pin} le{pin} ck_even{pin} vdd_ck vdd_ck pmos_lvt l=20n nfin=28",
                  f"Nso{pin} lo{pin} ck_odd{pin} 0 0 nmos_lvt l=20n nfin=48",
                  f"Npo{pin} lo{pin} ck_odd{pin} vdd_ck vdd_ck pmos_lvt l=20n nfin=28",
                  f"Cw_le{pin} le{pin} 0 {{wire*0.15f}}",
                  f"Cw_lo{pin} lo{pin} 0 {{wire*0.15f}}",
                  f"Cw_even{pin} ck_even{pin} 0 {{wire*0.5f}}",
                  f"Cw_odd{pin} ck_odd{pin} 0 {{wire*0.5f}}",
                  f"Xdm{pin} ck_even{pin} dm{pin} vdd_ck 0 model_gate"]
    lines += [f".tran 1p {stop_ps * 1e-12:.5e} 0 {ceiling_ps:g}p uic", f".save {probes}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_path} {probes}",
              f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Delays from one run
# ----------------------------------------------------------------------------

def steady_delay(launch, arrive, due_by, name):
    """Mean delay of the last STEADY_PAIRS edges, paired from rest; every
    edge launched before due_by must have arrived."""
    try:
        delays = ch.paired_from_rest(launch, arrive, due_by)
    except ch.CharacterisationError as error:
        raise SupplyError(f"{name}: {error}") from None
    due = int(np.sum(np.asarray(launch) < due_by))
    if due < STEADY_PAIRS or delays.size < due:
        raise SupplyError(f"{name}: {delays.size} edges arrived, {due} were due")
    return float(np.mean(delays[due - STEADY_PAIRS:due]))


def run_delays(wave, clock_vdd, pins, due_by):
    """Strobe path delay (pad crossing to strobe tree, both edges) and the
    pad-to-clock delay of each bit's even and odd clock (ps).

    The even clock rises after a rising pad crossing and the odd clock
    after a falling one. Crossings are taken at half the run's own clock
    supply."""
    t = wave["time"] * 1e12
    half = clock_vdd / 2
    pad = wave["pad_p"] - wave["pad_n"]
    rises = ch.crossings(t, pad, 0.0, True)
    falls = ch.crossings(t, pad, 0.0, False)
    # the pads charge from 0 V in the first picoseconds
    start = RUN["first_pad_ps"] - ch.UI_PS / 2
    rises, falls = rises[rises > start], falls[falls > start]
    if rises.size < STEADY_PAIRS or falls.size < STEADY_PAIRS:
        raise SupplyError(f"the strobe pads crossed {rises.size} and {falls.size} "
                          "times")
    edges = np.sort(np.concatenate([rises, falls]))
    tree = np.sort(np.concatenate([ch.crossings(t, wave["strobe_tree"], half, True),
                                   ch.crossings(t, wave["strobe_tree"], half, False)]))
    out = {"strobe_ps": steady_delay(edges, tree[tree > edges[0]], due_by,
                                     "strobe tree"),
           "even_ps": [], "odd_ps": []}
    for pin in range(pins):
        for side, launch in (("even", rises), ("odd", falls)):
            arrive = ch.crossings(t, wave[f"ck_{side}{pin}"], half, True)
            out[f"{side}_ps"].append(steady_delay(launch, arrive[arrive > launch[0]],
                                                  due_by, f"ck_{side}{pin}"))
    return out


def sensitivities(low, high, step_mv=STEP_MV):
    """ps per 10 mV from the delays of the runs at the supply less and
    plus step_mv, positive when the clocks come later at the lower supply.

    Each bit takes the larger in magnitude of its two edges, since either
    slicer may set the margin."""
    if not (isinstance(step_mv, (int, float)) and math.isfinite(step_mv)
            and step_mv > 0):
        raise SupplyError(f"supply step {step_mv!r} mV is not a positive number")
    scale = PER_MV / (2.0 * step_mv)

    def per_10(key):
        a = np.asarray(low[key], dtype=float)
        b = np.asarray(high[key], dtype=float)
        if a.shape != b.shape or not np.all(np.isfinite(a)) \
                or not np.all(np.isfinite(b)):
            raise SupplyError(f"{key}: delays {low[key]} and {high[key]} do not "
                              "pair up as finite values")
        return (a - b) * scale

    even, odd = per_10("even_ps"), per_10("odd_ps")
    if even.size == 0:
        raise SupplyError("no bit to give a sensitivity")
    pins = np.where(np.abs(even) >= np.abs(odd), even, odd)
    return {"strobe_ps_per_10mv": float(per_10("strobe_ps")),
            "even_ps_per_10mv": even.tolist(), "odd_ps_per_10mv": odd.tolist(),
            "pin_ps_per_10mv": pins.tolist(),
            "nominal_even_ps": (0.5 * (np.asarray(low["even_ps"])
                                       + np.asarray(high["even_ps"]))).tolist(),
            "nominal_odd_ps": (0.5 * (np.asarray(low["odd_ps"])
                                      + np.asarray(high["odd_ps"]))).tolist()}


# ----------------------------------------------------------------------------
# Both runs
# ----------------------------------------------------------------------------

def pad_pair(steps, high, low, rest):
    """Pad waveforms of the strobe pair: static (p low) from rest, then
    RUN["pairs"] pairs of 1010 from RUN["first_pad_ps"]. Returns the time
    grid (ps) and the two pads."""
    lead = 40                                   # static slots before the burst
    slots = lead + 2 * RUN["pairs"] + 8
    flight = ch.crossing_time(steps["through"], 0.5) - steps["launch_ps"]
    launch = RUN["first_pad_ps"] - flight + ch.UI_PS * (np.arange(slots) - lead)
    strobe = np.zeros(slots, dtype=int)
    strobe[lead:lead + 2 * RUN["pairs"]:2] = 1
    time_ps = np.arange(0.0, RUN["first_pad_ps"] + 2 * RUN["pairs"] * ch.UI_PS
                        + RUN["tail_ps"] + 1.0)
    start = launch - steps["launch_ps"]
    level = np.where(strobe == 1, high, low)
    other = np.where(strobe == 1, low, high)
    pad_p = (ch.pad_waveform(steps["strobe_self"], level, start, time_ps, rest)
             + ch.pad_waveform(steps["strobe_other"], other, start, time_ps, rest,
                               coupled=True) - rest)
    pad_n = (ch.pad_waveform(steps["strobe_self"], other, start, time_ps, rest)
             + ch.pad_waveform(steps["strobe_other"], level, start, time_ps, rest,
                               coupled=True) - rest)
    return time_ps, pad_p, pad_n


def stimulus(params, conditions):
    """Pad sources of the strobe pair as the characterisation's strobe run
    drives them, rebuilt from the parameter file's driver and channel."""
    vdd, rscale, cscale = (conditions[k] for k in ("vdd", "rscale", "cscale"))
    steps = ch.channel_steps(float(params["channel"]["driver_ohm"]), rscale, cscale)
    pu, pd = params["driver"]["calibrated_codes"]
    high, low, rest = ch.pad_levels(params["driver"]["pullup_ohm"][pu],
                                    params["driver"]["pulldown_ohm"][pd], vdd, rscale)
    time_ps, pad_p, pad_n = pad_pair(steps, high, low, rest)
    source = steps["strip_impedance_ohm"]
    term = ch.TERMINATION_OHM * rscale
    cap = ch.PAD_FARAD * cscale
    sources = {name: ch.pwl_source(f"s{name}", f"src_{name}", time_ps,
                                   ch.thevenin_source(pad, time_ps, rest, source,
                                                      term, cap))
               for name, pad in (("p", pad_p), ("n", pad_n))}
    return sources, source


def longest_clock_ps(params, codes):
    """Latest pad-to-clock delay the tables give at these codes."""
    steady = np.max(np.asarray(params["strobe"]["pad_to_clock_ps"], dtype=float))
    even = np.asarray(params["deskew"]["even_ps"], dtype=float)
    odd = np.asarray(params["deskew"]["odd_ps"], dtype=float)
    return steady + max(max(even[c] - even[0], odd[c] - odd[0]) for c in codes)


def per_pin(found, lines, codes):
    """Figures of the simulated lines, one for each distinct code, spread
    to the bits at those codes."""
    missing = sorted(set(codes) - set(lines))
    if missing:
        raise SupplyError(f"no line was simulated at codes {missing}")
    index = [lines.index(code) for code in codes]
    out = {key: [value[k] for k in index] if isinstance(value, list) else value
           for key, value in found.items()}
    out.update({"codes": list(codes), "lines": len(lines)})
    return out


def measure(header, cells, params, codes, workdir):
    """Clock path supply sensitivity at each bit's deskew code: two runs,
    at the corner's supply less and plus STEP_MV, with one deskew line for
    each distinct code."""
    codes = [int(c) for c in codes]
    if not codes:
        raise SupplyError("no deskew code given")
    top = len(params["deskew"]["even_ps"]) - 1
    if any(not 0 <= code <= top for code in codes):
        raise SupplyError(f"deskew codes {codes} outside 0..{top}")
    lines = sorted(set(codes))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    conditions = ch.header_conditions(header)
    sources, source_ohm = stimulus(params, conditions)
    last_pad = RUN["first_pad_ps"] + (2 * RUN["pairs"] - 1) * ch.UI_PS
    due_by = last_pad + 1.0
    stop = last_pad + 1.1 * longest_clock_ps(params, lines) + TAIL_PS
    names = ["time"] + clock_probes(len(lines))
    ceilings = CEILINGS_PS.get(conditions["process"], CEILINGS_PS["default"])

    # the higher supply first, because only its run has stopped so far
    def both_runs(attempt):
        ceiling = ceilings[attempt]
        delays = {}
        for step_mv in (STEP_MV, -STEP_MV):
            name = f"supply_{'low' if step_mv < 0 else 'high'}"
            name += f"_{ceiling:g}p" if attempt else ""
            path = workdir / f"{name}.txt"
            deck = sensitivity_deck(header, cells, lines, sources, source_ohm,
                                    step_mv, stop, path.name, ceiling)
            try:
                ngspice.run(deck, workdir, name)
            except ngspice.SimulationError:
                log = workdir / f"{name}.log"
                if attempt + 1 < len(ceilings) and log.is_file() \
                        and "timestep too small" in log.read_text().lower():
                    return None
                raise
            wave = ngspice.read_wrdata(path, names)
            delays[step_mv] = run_delays(wave, conditions["vdd"] + 1e-3 * step_mv,
                                         len(lines), due_by)
        return delays

    for attempt, ceiling in enumerate(ceilings):
        delays = both_runs(attempt)
        if delays is not None:
            break
    found = sensitivities(delays[-STEP_MV], delays[STEP_MV])
    found.update({"step_mv": STEP_MV, "ceiling_ps": ceiling})
    return per_pin(found, lines, codes)
