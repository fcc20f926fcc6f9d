# ----------------------------------------------------------------------------
# ctle_load_bench.py    slicer kickback on the CTLE outputs
# ----------------------------------------------------------------------------
"""CTLE loaded by both clocked slicers: kickback, eye and CTLE figures.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/ctle_load_bench.py --corner tt
"""

from pathlib import Path

import numpy as np

from benches import ngspice
from benches.blocks.ctle_bench import response_figures
from benches.measure import crossings, signed_crossings, waveform
from model import eye, prbs

UI = 125e-12
PERIOD = 2 * UI             # ck_even and ck_odd at 4 GHz
PAD_OHM = 28                # termination Thevenin, on-die resistors
PAD_CAP = "200f"            # pad and ESD
PAD_WIRE = "10f"            # pad route
VREF_OHM = 10e3             # vref_dac output, through its ladder and tree
VREF_CAP = "1p"             # vref_dac decoupling
SWING = 0.098               # half the pad swing at the termination
LINE_TAU = 58e-12           # single pole, 5 dB down at 4 GHz
DATA_EDGE = 20e-12
CLOCK_EDGE = 20e-12         # source edge, before the bench clock driver
SUPPLY_RAMP = 50e-12
# The clocks run from the supply ramp on, well before the first figure. The
# first evaluation after a still clock has no release from the other slicer
# to cancel, and its kickback is not that of a running lane.
CLOCK_START = 150e-12
DATA_START = 400e-12        # first bit boundary at the pad source
BITS = 80
WARM_UP = 8                 # leading bits left out of every figure
CTLE_DELAY = 10e-12         # first guess, pad crossing to output crossing
REPLAY_SKIP = 4e-9          # lane start-up left out of a replayed pad wave
REPLAY_BITS = 96
WINDOW = UI / 4             # kickback is sought within this of each instant
SETTLE = 5e-12              # q is read this long before the next edge of its clock
LOW_HZ = 10e6
PEAK_HZ = 4e9
STOP_HZ = 40e9
PWL_STEP = 2e-12
TSTEP = "0.5p"
TMAX = "1p"

BENCH_CELLS = """
* bench clock driver, sized as the last two stages of the deskew line
.subckt bench_clock in out vdd vss
Rsource  in    gate  200
Nd1n     a     gate  vss  vss  nmos_lvt l=20n nfin=4
Nd1p     a     gate  vdd  vdd  pmos_lvt l=20n nfin=4
Nd2n     b     a     vss  vss  nmos_lvt l=20n nfin=8
Nd2p     b     a     vdd  vdd  pmos_lvt l=20n nfin=10
Nd3n     out   b     vss  vss  nmos_lvt l=20n nfin=16
Nd3p     out   b     vdd  vdd  pmos_lvt l=20n nfin=20
Cw_gate  gate  vss   {wire*0.15f}
Cw_a     a     vss   {wire*0.15f}
Cw_b     b     vss   {wire*0.15f}
Cw_out   out   vss   {wire*0.15f}
.ends bench_clock

* one demux input gate and its route, as the slicer's output load
.subckt bench_gate in vdd vss
Nln  out  in   vss  vss  nmos_lvt l=20n nfin=2
Nlp  out  in   vdd  vdd  pmos_lvt l=20n nfin=2
Clr  in   vss  1f
Clw  out  vss  {wire*0.15f}
.ends bench_gate
"""


# ----------------------------------------------------------------------------
# Kickback measurement
# ----------------------------------------------------------------------------

def kickback(time, loaded, reference, instants, window):
    """Signed peak of loaded - reference within +-window of each instant.

    Each entry keeps the sign of the sample of largest magnitude. Every
    window must lie inside the record.
    """
    time, (loaded, reference) = waveform(time, loaded, reference)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise ValueError("kickback: no sampling instants")
    if window <= 0:
        raise ValueError("kickback: window must be positive")
    if instants.min() - window < time[0] or instants.max() + window > time[-1]:
        raise ValueError("kickback: a window runs outside the record")
    change = loaded - reference
    peaks = []
    for instant in instants:
        inside = (time >= instant - window) & (time <= instant + window)
        ends = np.interp([instant - window, instant + window], time, change)
        values = np.concatenate([change[inside], ends])
        peaks.append(values[np.argmax(np.abs(values))])
    return np.array(peaks)


def worst_kickback(peaks_by_edge):
    """Name and magnitude of the edge with the largest kickback."""
    if not peaks_by_edge:
        raise ValueError("worst_kickback: no edges")
    worst = None
    for name, peaks in peaks_by_edge.items():
        peaks = np.asarray(peaks, dtype=float)
        if peaks.size == 0 or not np.all(np.isfinite(peaks)):
            raise ValueError(f"worst_kickback: no finite peaks at the {name} edge")
        size = float(np.max(np.abs(peaks)))
        if worst is None or size > worst[1]:
            worst = (name, size)
    return worst


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def pad_wave(bits, mid, swing, start, tau, step=1e-12):
    """Pad voltage of an NRZ stream with 20 ps edges behind one pole.

    Returns the time grid and the voltage, which starts at the first bit.
    """
    levels = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    stop = start + levels.size * UI
    time = np.arange(0.0, stop + step / 2, step)
    index = np.clip(((time - start) // UI).astype(int), 0, levels.size - 1)
    into = time - start - index * UI
    before = np.concatenate([[levels[0]], levels[:-1]])[index]
    blend = np.clip(into / DATA_EDGE, 0.0, 1.0)
    nrz = np.where(time < start, levels[0], before + (levels[index] - before) * blend)
    shaped = np.empty_like(nrz)
    shaped[0] = nrz[0]
    decay = np.exp(-step / tau)
    for k in range(1, nrz.size):
        shaped[k] = nrz[k] + (shaped[k - 1] - nrz[k]) * decay
    return time, mid + swing * shaped


def pwl_text(time, volts, step=PWL_STEP):
    """PWL points of a wave resampled on a uniform grid."""
    grid = np.arange(time[0], time[-1] + step / 2, step)
    values = np.interp(grid, time, volts)
    return " ".join(f"{t:.4e} {v:.5f}" for t, v in zip(grid, values))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def copy_text(name, clocked, pad_cap):
    """CTLE with its input networks and both slicers on its outputs.

    Held copies keep both clocks low, so their slicers stay in precharge.
    """
    even = "cke_src" if clocked else "sup"
    odd = "cko_src" if clocked else "sup"
    pad = f"cpad_{name}    pad_{name}  0  {{{pad_cap}*cscale}}" if pad_cap else ""
    return f"""
* {name}
rpad_{name}    spad        pad_{name}   {{{PAD_OHM}*rscale}}
{pad}
cwpad_{name}   pad_{name}  0  {{wire*{PAD_WIRE}}}
rref_{name}    sref        vref_{name}  {{{VREF_OHM:g}*rscale}}
cref_{name}    vref_{name} 0  {{{VREF_CAP}*cscale}}
vctle_{name}   sup  vddc_{name}  0
xctle_{name}   pad_{name}  vref_{name}  outp_{name}  outn_{name}  sup  vddc_{name}  0  ctle
xcke_{name}    {even}  cke_{name}  sup  0  bench_clock
xcko_{name}    {odd}   cko_{name}  sup  0  bench_clock
vslicer_{name} sup  vdds_{name}  0
xse_{name}     outp_{name}  outn_{name}  cke_{name}  qe_{name}  qbe_{name}  vdds_{name}  0  slicer
xso_{name}     outp_{name}  outn_{name}  cko_{name}  qo_{name}  qbo_{name}  vdds_{name}  0  slicer
xlqe_{name}    qe_{name}   sup  0  bench_gate
xlbe_{name}    qbe_{name}  sup  0  bench_gate
xlqo_{name}    qo_{name}   sup  0  bench_gate
xlbo_{name}    qbo_{name}  sup  0  bench_gate
"""


def transient_deck(corner, pad_time, pad_volts, vref_level, first_edge, stop, data_path,
                   pad_cap=PAD_CAP):
    header, cells = ngspice.environment_inputs(corner, cells=["ctle", "slicer"])
    # three inversions in the clock driver, so each source is the complement
    shape = f"{CLOCK_EDGE:g} {CLOCK_EDGE:g} {UI - CLOCK_EDGE:.4e} {PERIOD:g}"
    even = f"pulse({{vdd}} 0 {first_edge - CLOCK_EDGE / 2:.4e} {shape})"
    odd = f"pulse({{vdd}} 0 {first_edge + UI - CLOCK_EDGE / 2:.4e} {shape})"
    vectors = []
    for n in ("clocked", "held"):
        vectors += [f"v(outp_{n})", f"v(outn_{n})"]
    vectors += ["v(cke_clocked)", "v(cko_clocked)", "v(qe_clocked)", "v(qo_clocked)",
                "v(pad_clocked)", "v(vref_clocked)"]
    start = f"{DATA_START + WARM_UP * UI:.4e}"
    supplies = "\n".join(f"meas tran i_{part}_{n} avg i(v{part}_{n}) from={start} to={stop:.4e}"
                         for part in ("ctle", "slicer") for n in ("clocked", "held"))
    return header + cells + BENCH_CELLS + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

* The supply ramps from zero and the run skips the operating point, because
* the slicers' SR latches hold either state.
vsup     sup      0  pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
vpad     spad     0  pwl({pwl_text(pad_time, pad_volts)})
vref     sref     0  {vref_level:.5f}
vcke     cke_src  0  {even}
vcko     cko_src  0  {odd}
{copy_text("clocked", True, pad_cap)}
{copy_text("held", False, pad_cap)}
* vref settles in tens of ns behind its decoupling, so it starts charged
.ic v(vref_clocked)={vref_level:.5f} v(vref_held)={vref_level:.5f}
.tran {TSTEP} {stop:.4e} 0 {TMAX} uic

.control
run
{ngspice.wrdata_text(data_path, vectors)}
{supplies}
echo deck_finished_ok
.endc
.end
"""


def ac_deck(corner, level, data_path):
    """Small-signal response with the slicers held in precharge."""
    header, cells = ngspice.environment_inputs(corner, cells=["ctle", "slicer"])
    return header + cells + f"""
vsup    sup   0  {{vdd}}
vpad    spad  0  dc {level:.5f} ac 1
vref    sref  0  dc {level:.5f}
rpad    spad  pad   {{{PAD_OHM}*rscale}}
cpad    pad   0  {{{PAD_CAP}*cscale}}
cwpad   pad   0  {{wire*{PAD_WIRE}}}
rref    sref  vref  {{{VREF_OHM:g}*rscale}}
cref    vref  0  {{{VREF_CAP}*cscale}}
xctle   pad   vref  outp  outn  sup  sup  0  ctle
xse     outp  outn  0  qe  qbe  sup  0  slicer
xso     outp  outn  0  qo  qbo  sup  0  slicer

.control
op
let output_cm = (v(outp) + v(outn)) / 2
print output_cm
ac dec 40 {LOW_HZ:g} {STOP_HZ:g}
let gain = db(v(outp) - v(outn))
{ngspice.wrdata_text(data_path, "gain")}
echo deck_finished_ok
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def crossing_phase(time, volts, level):
    """Mean phase within a UI at which a data wave crosses level."""
    cross, _ = signed_crossings(time, volts, level)
    if cross.size < 4:
        raise ValueError("crossing_phase: the data wave hardly crosses its mid level")
    angle = 2 * np.pi * np.mod(cross, UI) / UI
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return np.mod(mean, 2 * np.pi) * UI / (2 * np.pi)


def lock_truth(time, diff, instants):
    """True bit at each instant, from the PRBS7 lock of the signs there.

    The lock may land one bit off near a crossing, so the neighbouring lags
    are tried and the one with the widest eye within half a UI is kept.
    """
    period = prbs.prbs7(prbs.PERIOD)
    signs = (np.interp(instants, time, diff) > 0).astype(np.uint8)
    _, _, lag = prbs.compare(signs, period, min_bits=min(64, signs.size))
    best = None
    for trial in (lag - 1, lag, lag + 1):
        truth = period[(np.arange(instants.size) + trial) % prbs.PERIOD]
        phases, lowest_one, highest_zero = eye.opening(time, diff, instants, truth, UI)
        near = np.abs(phases) <= UI / 2
        score = np.max((lowest_one - highest_zero)[near])
        if best is None or score > best[0]:
            best = (score, truth)
    return best[1]


def figures_of(wave, found, vdd, start, end):
    """Kickback, eyes, decisions and supplies of one transient."""
    time = wave["time"]
    clocked = wave["outp_clocked"] - wave["outn_clocked"]
    held = wave["outp_held"] - wave["outn_held"]
    edges = {}
    for name, key in (("even", "cke"), ("odd", "cko")):
        found_edges = crossings(time, wave[key], vdd / 2, True, equal_above=True)
        edges[name] = found_edges[(found_edges > start) & (found_edges < end)]
        if edges[name].size < 8:
            raise ValueError(f"only {edges[name].size} {name} sampling instants")

    figures = {}
    peaks = {name: kickback(time, clocked, held, instants, WINDOW)
             for name, instants in edges.items()}
    for name, values in peaks.items():
        figures[f"kickback_{name}_mv"] = 1e3 * np.max(np.abs(values))
        figures[f"kickback_{name}_mean_mv"] = 1e3 * np.mean(values)
    figures["kickback_worst_mv"] = 1e3 * worst_kickback(peaks)[1]

    instants = np.sort(np.concatenate(list(edges.values())))
    truth = lock_truth(time, held, instants)
    for name, diff in (("clocked", clocked), ("held", held)):
        for key, value in eye.measure(time, diff, instants, truth, UI).items():
            figures[f"{key}_{name}"] = value
    centre = eye.centre_phase(time, held, instants, truth, UI)
    figures["eye_centre_ps"] = 1e12 * centre

    errors = 0
    for name, key in (("even", "qe"), ("odd", "qo")):
        reads = edges[name] + PERIOD - SETTLE
        decided = np.interp(reads, time, wave[key]) > vdd / 2
        expected = truth[np.isin(instants, edges[name])] > 0
        errors += int(np.count_nonzero(decided != expected))
    figures["decision_errors"] = errors
    figures["decisions"] = instants.size
    window = (time > start) & (time < end)
    figures["output_cm_clocked_v"] = float(np.mean(
        0.5 * (wave["outp_clocked"] + wave["outn_clocked"])[window]))

    for part in ("ctle", "slicer"):
        for n in ("clocked", "held"):
            supply, = ngspice.require(found, [f"i_{part}_{n}"], "ctle_load supply")
            figures[f"{part}_supply_{n}_ua"] = supply * 1e6
    return figures, centre


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def synthetic_input(vdd):
    """PRBS7 at the pad through one pole, about vdd/2, and its vref."""
    bits = prbs.prbs7(BITS)
    time, volts = pad_wave(bits, vdd / 2, SWING, DATA_START, LINE_TAU)
    return {"time": time, "volts": volts, "vref": vdd / 2, "bits": BITS, "pad_cap": PAD_CAP}


def replay_input(path, skip=REPLAY_SKIP, count=REPLAY_BITS):
    """RX pad voltage and mean vref of a lane waveform, moved to DATA_START.

    The file is a lane bench waveform, written by wrdata with vector names.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"replay: {path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    for name in ("time", "v(rx_pad1)", "v(vref)"):
        if name not in names:
            raise ValueError(f"replay: {path} holds no {name} column")
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"replay: {path} is not a complete waveform table")
    time = data[:, names.index("time")]
    pad = data[:, names.index("v(rx_pad1)")]
    vref = data[:, names.index("v(vref)")]
    window = (time >= skip) & (time <= skip + count * UI)
    if time[-1] < skip + count * UI or np.count_nonzero(window) < count:
        raise ValueError(f"replay: {path} is shorter than {count} bits after {skip:g} s")
    shifted = time[window] - skip + DATA_START
    volts = pad[window]
    # the recorded pad already carries its own capacitance
    return {"time": np.concatenate([[0.0], shifted]),
            "volts": np.concatenate([[volts[0]], volts]),
            "vref": float(np.mean(vref[window])), "bits": count, "pad_cap": None}


def run_transient(corner, source, first_edge, stop, workdir, name):
    data = Path(workdir) / f"{name}.txt"
    deck = transient_deck(corner, source["time"], source["volts"], source["vref"],
                          first_edge, stop, data.name, source["pad_cap"])
    log = ngspice.run(deck, workdir, name)
    columns = ["time", "outp_clocked", "outn_clocked", "outp_held", "outn_held",
               "cke", "cko", "qe", "qo", "pad", "vref"]
    return ngspice.read_wrdata(data, columns), ngspice.measures(log)


def main(argv=None):
    parser = ngspice.bench_parser(__doc__.splitlines()[0], "/tmp/work_ctle_load")
    parser.add_argument("--pad-wave", help="replay the RX pad of this lane waveform "
                                           "in place of the one-pole PRBS7")
    args = ngspice.bench_arguments(parser, argv)
    workdir = Path(args.workdir)
    vdd = ngspice.corner_params(args.corner)["vdd"]

    source = replay_input(args.pad_wave) if args.pad_wave else synthetic_input(vdd)
    start = DATA_START + WARM_UP * UI
    end = DATA_START + (source["bits"] - 1) * UI
    stop = DATA_START + (source["bits"] + 1) * UI

    # first pass finds the eye centre, the second samples there
    crossing = crossing_phase(source["time"], source["volts"], source["vref"])
    guess = crossing + UI / 2 + CTLE_DELAY
    first_edge = CLOCK_START + np.mod(guess - CLOCK_START, UI)
    wave, found = run_transient(args.corner, source, first_edge, stop, workdir, "load_first")
    _, centre = figures_of(wave, found, vdd, start, end)
    first_edge = CLOCK_START + np.mod(first_edge + centre - CLOCK_START, UI)
    wave, found = run_transient(args.corner, source, first_edge, stop, workdir, "load")
    figures, _ = figures_of(wave, found, vdd, start, end)

    data = workdir / "ctle_load_ac.txt"
    log = ngspice.run(ac_deck(args.corner, source["vref"], data.name), workdir, "load_ac")
    ac = ngspice.read_wrdata(data, ["freq", "gain"])
    for key, value in response_figures(ac["freq"], ac["gain"], LOW_HZ, PEAK_HZ).items():
        figures[key] = value
    figures["output_cm_v"] = ngspice.printed(log, "output_cm")
    supply = figures["ctle_supply_clocked_ua"] + figures["slicer_supply_clocked_ua"]
    figures["energy_ctle_slicers_pj_per_bit"] = vdd * supply * 1e-6 / 8e9 * 1e12

    ngspice.print_figures(figures)
    return 1 if figures["decision_errors"] else 0


if __name__ == "__main__":
    ngspice.run_main(main, "ctle_load_bench", 2)
