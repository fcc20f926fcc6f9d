# ----------------------------------------------------------------------------
# lane.py    transistor lane with PRBS7 at one corner
# ----------------------------------------------------------------------------
"""Chooses the codes at the corner, runs the whole lane with PRBS7 and
prints the lane figures as `name = number`.

Diagnostics go to stderr as `name: value`, so that only figures match the
`name = number` form that the sign-off reads.
"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import ngspice  # noqa: E402
from model import eye, prbs  # noqa: E402

ROOT = ngspice.ROOT
UI = 125e-12
WORD = 4 * UI
SUPPLIES = ["vdd_tx", "vdd_nb", "vdd_term", "vdd_nbt", "vdd_rx", "vdd_ref",
            "vdd_stx", "vdd_stt", "vdd_srx"]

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


# lane timing: clock start, data change into each word, demux reset release,
# settling before bits count, idle words at the end. The words change 250 ps
# after ck0 rises, mid-way in the serialiser's 50 to 450 ps hand-off window.
# Each of the seven other deskew lines on the strobe tree is taken as 2 fF, a
# stated load above the 0.31 to 0.43 fF that the deskew bench measures.
LANE_TIMING = {"clock_start": 300e-12, "data_change": 250e-12,
               "reset_release": 2.5e-9, "settle": 0.5e-9, "flush_words": 3,
               "deskew_cin": "2f"}


RAMP = "pwl(0 0 50p {vdd})"

# integration step ceiling
# A 2 ps ceiling stalled the ff_cold start-up in four runs of five ("timestep
# too small"), so that corner takes 1.5 ps.
STEP_CEILING = {"default": 2e-12, "ff_cold": 1.5e-12}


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


def code_sources(prefix, nets, value):
    lines = []
    for k, net in enumerate(nets):
        level = RAMP if (value >> k) & 1 else "0"
        lines.append(f"V{prefix}{k} {net} 0 {level}")
    return lines


def deck_text(header, netlist, channel, codes, words, vdd, params, stop,
              data_change):
    # the pattern runs on through the idle words so the last bits are real
    sent = prbs.prbs7(4 * (words + params["flush_words"]))
    lines = [f"lane PRBS7 at {params.get('corner', '')}", header, netlist,
             channel, BENCH_CELLS,
             f".param deskew_cin={params['deskew_cin']}",
             f".include {ROOT / 'benches' / 'lane_top.sp'}"]

    # supplies, ramped from zero because the run starts without an
    # operating point (uic): the latches give ngspice no unique one
    for net in SUPPLIES + ["vdd_bench"]:
        lines.append(f"V{net} {net} 0 {RAMP}")

    # quarter-rate clocks
    for k, phase in enumerate((0, 90, 180, 270)):
        delay = params["clock_start"] + k * UI
        lines.append(f"Vck{phase}_src ck{phase}_src 0 pulse(0 {{vdd}} "
                     f"{delay:.4e} 20p 20p {WORD / 2 - 20e-12:.4e} {WORD:.4e})")
        lines.append(f"Xbck{phase} ck{phase}_src ck{phase} vdd_bench 0 bench_buf")

    # data words from the RTL 8:4 stage, bit 0 first
    for k in range(4):
        stream = sent[k::4]
        pwl = bits_pwl(stream, WORD, params["clock_start"] + data_change, vdd)
        lines.append(f"Vd{k}_src d{k}_src 0 pwl({pwl})")
        lines.append(f"Xbd{k} d{k}_src d{k} vdd_bench 0 bench_buf")

    # enables, reset and codes
    lines += [f"Ven_tx en_tx 0 {RAMP}", f"Ven_term en_term 0 {RAMP}",
              f"Ven_rx en_rx 0 {RAMP}"]
    release = params["reset_release"]
    lines.append(f"Vreset_src reset_src 0 pwl(0 0 50p {{vdd}} {release:.4e} "
                 f"{{vdd}} {release + 20e-12:.4e} 0)")
    lines.append("Xbreset reset_src reset vdd_bench 0 bench_buf")
    lines += code_sources("pu", [f"pu{k}" for k in range(6)], codes["pu"])
    lines += code_sources("pd", [f"pd{k}" for k in range(6)], codes["pd"])
    lines += code_sources("vr", [f"v{k}" for k in range(6)], codes["vref"])
    lines += code_sources("dk", [f"k{k}" for k in range(7)], codes["deskew"])
    # the Vref decoupling settles over hundreds of ns, so it starts charged
    lines.append(f".ic v(vref)={params['vref_level']:.5f}")

    probes = ["v(eye_p)", "v(eye_n)", "v(ck_even)", "v(ck_odd)",
              "v(q_even)", "v(q_odd)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
              "v(rx_clk2)", "v(rx_pad1)", "v(tx_pad1)", "v(vref)"]
    probes += [f"i(v{net})" for net in SUPPLIES]
    ceiling = STEP_CEILING.get(params.get("corner"), STEP_CEILING["default"])

    # solver and saved vectors
    # Saving only the probes keeps the run near 50 MB in place of 560 MB.
    lines += [".option klu",
              ".save " + " ".join(probes),
              f".tran 1p {stop:.4e} 0 {ceiling:.3g} uic",
              ".control",
              "set wr_singlescale", "set wr_vecnames",
              "run",
              "wrdata lane.txt " + " ".join(probes),
              f"echo {ngspice.DONE_MARK}",
              ".endc", ".end"]
    names = ["time"] + [p.replace("(", "_").replace(")", "") for p in probes]
    return "\n".join(lines) + "\n", names, sent


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def slicer_decisions(wave, vdd, start, settle=2 * UI - 15e-12):
    """Sampling instants of both slicers in time order, and their decisions."""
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


def run_lane(header, netlist, channel, codes, words, params, workdir, name):
    vdd = params["vdd"]
    stop = params["clock_start"] + (words + params["flush_words"]) * WORD
    deck, names, sent = deck_text(header, netlist, channel, codes, words, vdd,
                                  params, stop, params["data_change"])
    ngspice.run(deck, workdir, name)
    wave = ngspice.read_wrdata(Path(workdir) / "lane.txt", names)
    os.replace(Path(workdir) / "lane.txt", Path(workdir) / f"{name}.txt")
    return wave, sent, stop


def analyse(wave, params):
    """Eye at the slicer input, folded on the slicers' own sampling instants.

    The true bit of each instant comes from the PRBS lock of the slicer
    decisions. Near a crossing that lock can land one bit off, so the
    neighbouring lags are tried too and the one with the widest eye kept.
    """
    vdd = params["vdd"]
    period = prbs.prbs7(prbs.PERIOD)
    start = params["reset_release"] + params["settle"]

    instants, decisions = slicer_decisions(wave, vdd, start)
    slicer_errors, _, slicer_lag = prbs.compare(decisions, period,
                                                min_bits=min(64, decisions.size))
    diff = wave["v_eye_p"] - wave["v_eye_n"]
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
    figures = eye.measure(wave["time"], diff, instants[inside], truth, UI)
    return instants[inside], truth, diff, slicer_errors, figures


# ----------------------------------------------------------------------------
# Code search at the corner
# ----------------------------------------------------------------------------

def vref_table(header, netlist, workdir):
    """Vref of all 64 codes at DC, one operating point a code."""
    lines = ["vref_dac table", header, netlist, "Vdd vdd 0 {vdd}"]
    lines += [f"Vc{k} c{k} 0 0" for k in range(6)]
    lines += ["Xdac c0 c1 c2 c3 c4 c5 vref vdd 0 vref_dac", ".control"]
    for code in range(64):
        for k in range(6):
            level = "{vdd}" if (code >> k) & 1 else "0"
            lines.append(f"alter vc{k} dc = {level}")
        lines += ["op", f"let table{code} = v(vref)", f"print table{code}"]
    lines += [f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", workdir, "vref_table")
    values = ngspice.measures(text)
    table = []
    for code in range(64):
        key = f"table{code}"
        if key not in values:
            raise ngspice.SimulationError(f"vref table: {key} not printed")
        table.append(values[key])
    return np.array(table)


def deskew_delay(header, netlist, code, workdir):
    """Delay of the deskew line from in to ck_even, slicers as its load."""
    bits = " ".join("vdd" if (code >> k) & 1 else "0" for k in range(7))
    lines = [f"deskew delay at code {code}", header, netlist, BENCH_CELLS,
             f"Vdd vdd 0 {RAMP}",
             f"Vin_src in_src 0 pulse(0 {{vdd}} 200p 20p 20p {UI - 20e-12:.4e} {2 * UI:.4e})",
             "Xbin in_src in vdd 0 bench_buf",
             f"Xdsk in {bits} ck_even ck_odd vdd 0 deskew",
             "Vinp inp 0 pwl(0 0 50p {vdd*0.6+0.02})",
             "Vinn inn 0 pwl(0 0 50p {vdd*0.6})",
             "Xse inp inn ck_even qe qbe vdd 0 slicer",
             "Xso inp inn ck_odd qo qbo vdd 0 slicer",
             ".tran 1p 2.3n uic",
             ".meas tran delay trig v(in) val={vdd/2} rise=5 targ v(ck_even) val={vdd/2} rise=5",
             ".control", "run", f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", workdir, f"deskew_{code}")
    values = ngspice.measures(text)
    if "delay" not in values:
        raise ngspice.SimulationError(f"deskew delay at code {code} not measured")
    return values["delay"]


def deskew_code_for(delay, target):
    """Code whose delay is nearest the target, by bisection (the line is
    monotonic). `delay` maps a code to its delay."""
    low, high = 0, 127
    d_low, d_high = delay(low), delay(high)
    if target <= d_low:
        return low
    if target >= d_high:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        d_mid = delay(middle)
        if d_mid < target:
            low, d_low = middle, d_mid
        else:
            high, d_high = middle, d_mid
    return low if target - d_low <= d_high - target else high


def pad_eye(wave, instants, truth):
    """Mid level and height of the eye at the RX pad, at its best phase."""
    phases, lowest_one, highest_zero = eye.opening(
        wave["time"], wave["v_rx_pad1"], instants, truth, UI)
    best = int(np.argmax(lowest_one - highest_zero))
    return (0.5 * (lowest_one[best] + highest_zero[best]),
            lowest_one[best] - highest_zero[best])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR",
                                                            "build/lane"))
    parser.add_argument("--words", type=int, default=38)
    parser.add_argument("--pilot-words", type=int, default=10)
    parser.add_argument("--driver-codes", help="pu,pd in place of the zq search")
    parser.add_argument("--cells", help="read the transistor cells from this "
                                        "folder in place of spice/")
    parser.add_argument("--plot", help="write the eye at the slicer input here")
    args = parser.parse_args()
    raise SystemExit(lane(args))


def driver_codes(corner, workdir):
    """Pull-up and pull-down codes from SAR runs of the transistor zq_replica."""
    from benches.blocks import zq_replica_bench
    found = zq_replica_bench.search_codes(corner, str(workdir))
    return found["pu_code"], found["pd_code"]


def lane(args):
    corner = ngspice.corner_params(args.corner)
    if os.environ.get("SIGNOFF_VDD"):
        corner["vdd"] = float(os.environ["SIGNOFF_VDD"])
    if args.cells:
        header = ngspice.header_text(args.corner)
        netlist = ngspice.cell_text(folder=args.cells)
    else:
        header, netlist = ngspice.environment_inputs(args.corner)
    channel_dir = ROOT / "benches" / "channel"
    channel = "\n".join((channel_dir / f).read_text()
                         for f in ("channel_dq.sp", "channel_dqs.sp"))
    workdir = Path(args.workdir)
    params = dict(LANE_TIMING, corner=args.corner, vdd=corner["vdd"])

    # driver codes and the Vref table
    if args.driver_codes:
        pu, pd = (int(x) for x in args.driver_codes.split(","))
    else:
        pu, pd = driver_codes(args.corner, workdir / "zq")
    table = vref_table(header, netlist, workdir / "vref")
    codes = {"pu": pu, "pd": pd,
             "vref": int(np.argmin(np.abs(table - corner["vdd"] / 2))),
             "deskew": 64}
    log("driver_codes", f"pu {pu} pd {pd}")
    params["vref_level"] = table[codes["vref"]]

    # pilot run: eye centre in time and in level
    wave, sent, stop = run_lane(header, netlist, channel, codes,
                                args.pilot_words, params, workdir, "pilot")
    instants, truth, diff, _, pilot = analyse(wave, params)
    shift = eye.centre_phase(wave["time"], diff, instants, truth, UI)
    phases, lowest_one, highest_zero = eye.opening(
        wave["time"], diff, instants, truth, UI)
    best = int(np.argmax(lowest_one - highest_zero))
    offset = 0.5 * (lowest_one[best] + highest_zero[best])
    pad_mid, pad_height = pad_eye(wave, instants, truth)
    gain = (lowest_one[best] - highest_zero[best]) / pad_height
    vref_target = table[codes["vref"]] + offset / gain
    log("pilot_eye", f"shift {shift * 1e12:.1f} ps, offset {offset * 1e3:.1f} mV, "
        f"gain {gain:.2f}, pad mid {pad_mid:.4f} V")

    # codes at the eye centre
    # any eye of the stream will do, so take the one nearest mid-range
    delays = {}

    def delay(code):
        if code not in delays:
            delays[code] = deskew_delay(header, netlist, code, workdir / "deskew")
        return delays[code]

    middle = 0.5 * (delay(0) + delay(127))
    targets = [delay(codes["deskew"]) + shift + n * UI for n in (-1, 0, 1)]
    codes["deskew"] = deskew_code_for(
        delay, min(targets, key=lambda d: abs(d - middle)))
    codes["vref"] = int(np.argmin(np.abs(table - vref_target)))
    params["vref_level"] = table[codes["vref"]]
    log("trained_codes", f"deskew {codes['deskew']} vref {codes['vref']} "
        f"({table[codes['vref']]:.4f} V)")

    # the lane at the trained codes
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wave, sent, stop = run_lane(header, netlist, channel, codes, args.words,
                                params, workdir, "lane")
    lane_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    instants, truth, diff, slicer_errors, figures = analyse(wave, params)
    start = params["reset_release"] + params["settle"]
    received = demux_stream(wave, params["vdd"], start)
    errors, compared, _ = prbs.compare(received, prbs.prbs7(prbs.PERIOD))
    energy, parts = energy_pj_per_bit(wave, params["vdd"], start, stop)
    for net, power in parts.items():
        log(f"power_{net}_mw", f"{1e3 * power:.3f}")
    log("slicer_errors", slicer_errors)
    simulated_bits = round((stop - params["clock_start"]) / UI)
    log("lane_cpu_seconds_per_bit", f"{lane_cpu / simulated_bits:.2f} "
        f"({lane_cpu:.0f} CPU s for {simulated_bits} bit times)")
    if args.plot:
        plot_eye(wave["time"], diff, instants, truth, figures, args.corner,
                 "transistor",
                 args.plot)

    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"lane_cpu_minutes = {lane_cpu / 60:.2f}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    for key in ("pu", "pd", "vref", "deskew"):
        print(f"code_{key} = {codes[key]}")
    return 0


def plot_eye(time, diff, instants, truth, figures, corner, kind, path):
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
    axes.set_title(f"eye at the slicer input, {corner}, {kind} lane, "
                   f"{len(instants)} bits", fontsize=9)
    axes.text(0.02, 0.03, f"{figures['eye_mv_over_half_ui']:.0f} mV over 0.5 UI, "
              f"width {figures['eye_width_ui']:.2f} UI", transform=axes.transAxes,
              fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    main()
