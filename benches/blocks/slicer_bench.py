# ----------------------------------------------------------------------------
# slicer_bench.py    decision time, sign and input load of the slicer
# ----------------------------------------------------------------------------
"""Transient and AC bench of the StrongARM slicer at one corner.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/slicer_bench.py --corner tt
"""

from pathlib import Path

import numpy as np

from benches import ngspice
from benches.measure import crossings, edge_delays, sample, waveform

PERIOD = 250e-12            # 4 GHz sampling clock
FIRST_EDGE = 250e-12        # first clk rising edge at the source
CLOCK_EDGE = 20e-12         # source edge, before the bench clock buffers
INPUT_EDGE = 10e-12         # differential input steps
SOURCE_OHM = 375            # output resistance of the CTLE
SOURCE_CAP = "23f"          # CTLE output with its hold capacitor, the other slicer's 14.5 fF input
OUTPUT_CAP = "1f"           # route to the demux, beside its input inverter
CM_CTLE = 0.55              # CTLE output common mode
SMALL = 0.002               # overdrives, V
LARGE = 0.050
WARM_UP = 2                 # leading cycles left out of every figure
SETTLE = 2e-12              # q is read this long before the next clk edge
SUPPLY_RAMP = 50e-12
TSTEP = "0.5p"

# differential input of each cycle, in units of the small or large overdrive;
# it covers both toggles at 2 mV, a 2 mV bit after a large one of the other
# sign, and repeated bits
PATTERN = [+LARGE, -LARGE,
           +LARGE, -SMALL, +SMALL, -LARGE, +SMALL, -SMALL, +SMALL, -SMALL,
           -SMALL, +SMALL, +SMALL, -LARGE, +LARGE, -LARGE, +LARGE, +LARGE,
           -SMALL, +LARGE, -LARGE, +SMALL]


# ----------------------------------------------------------------------------
# Decision time
# ----------------------------------------------------------------------------

def split_delays(time, wave_a, wave_b, threshold, starts, longest):
    """Delay from each start until |wave_a - wave_b| first reaches threshold.

    A pair that stays closer than threshold for `longest` seconds after its
    start has not decided, and raises.
    """
    time, (wave_a, wave_b) = waveform(time, wave_a, wave_b)
    if threshold <= 0:
        raise ValueError("split_delays: threshold must be positive")
    gap = np.abs(wave_a - wave_b)
    delays = []
    for start in np.asarray(starts, dtype=float):
        inside = (time > start) & (time <= start + longest)
        index = np.nonzero(inside & (gap >= threshold))[0]
        if index.size == 0:
            raise ValueError(f"split_delays: no decision within {longest:.3g} s "
                             f"of {start:.4g} s")
        k = index[0]
        if k > 0 and time[k - 1] >= start and gap[k - 1] < threshold:
            t = time[k - 1] + (threshold - gap[k - 1]) * (time[k] - time[k - 1]) \
                / (gap[k] - gap[k - 1])
        else:
            t = time[k]
        delays.append(t - start)
    return np.array(delays)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pwl_text(values, level, sign):
    """PWL points of one input leg: level + sign * value / 2, value a cycle."""
    points = [(0.0, level + sign * values[0] / 2)]
    for k in range(1, len(values)):
        change = FIRST_EDGE + k * PERIOD - PERIOD / 4
        points.append((change, level + sign * values[k - 1] / 2))
        points.append((change + INPUT_EDGE, level + sign * values[k] / 2))
    return " ".join(f"{t:.5e} {v:.6f}" for t, v in points)


def copy_text(name, level):
    """One slicer with its input sources, clock buffers and output load."""
    return f"""
* {name}
vp_{name}   sp_{name}  0  pwl({pwl_text(PATTERN, level, +1)})
vn_{name}   sn_{name}  0  pwl({pwl_text(PATTERN, level, -1)})
rp_{name}   sp_{name}  inp_{name}  {SOURCE_OHM}
rn_{name}   sn_{name}  inn_{name}  {SOURCE_OHM}
cp_{name}   inp_{name}  0  {SOURCE_CAP}
cn_{name}   inn_{name}  0  {SOURCE_CAP}
{fixture_text(name, "slicer", sense=True)}"""


def fixture_text(name, cell, sense=False):
    """Clock buffers, the slicer copy and its output load. With sense, the
    copy's supply current passes a 0 V source of its own."""
    supply = f"vdd_{name}" if sense else "sup"
    sensor = f"vi_{name}   sup  vdd_{name}  0\n" if sense else ""
    return f"""nc1n_{name}  ckb_{name}  ck_src  0    0    nmos_lvt l=20n nfin=8
nc1p_{name}  ckb_{name}  ck_src  sup  sup  pmos_lvt l=20n nfin=8
nc2n_{name}  clk_{name}  ckb_{name}  0    0    nmos_lvt l=20n nfin=16
nc2p_{name}  clk_{name}  ckb_{name}  sup  sup  pmos_lvt l=20n nfin=16
{sensor}x_{name}    inp_{name}  inn_{name}  clk_{name}  q_{name}  qb_{name}  {supply}  0  {cell}
nlqn_{name}  lq_{name}   q_{name}   0    0    nmos_lvt l=20n nfin=2
nlqp_{name}  lq_{name}   q_{name}   sup  sup  pmos_lvt l=20n nfin=2
nlbn_{name}  lqb_{name}  qb_{name}  0    0    nmos_lvt l=20n nfin=2
nlbp_{name}  lqb_{name}  qb_{name}  sup  sup  pmos_lvt l=20n nfin=2
cq_{name}   q_{name}   0  {OUTPUT_CAP}
cqb_{name}  qb_{name}  0  {OUTPUT_CAP}
"""


def transient_deck(corner, cases, data_path):
    header, cells = ngspice.environment_inputs(corner, cells=["slicer"])
    stop = FIRST_EDGE + len(PATTERN) * PERIOD
    copies = "".join(copy_text(name, level) for name, level in cases.items())
    vectors = " ".join(
        f"v(clk_{n}) v(q_{n}) v(qb_{n}) v(x_{n}.outp_n) v(x_{n}.outn_n) v(x_{n}.clki)"
        for n in cases)
    # the source is inverted twice, so clk rises with ck_src
    source = (f"pulse(0 {{vdd}} {FIRST_EDGE - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:g} "
              f"{CLOCK_EDGE:g} {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:g})")
    supplies = "\n".join(
        f"meas tran i_{n} avg i(vi_{n}) from={FIRST_EDGE + WARM_UP * PERIOD:.4e} "
        f"to={stop:.4e}" for n in cases)
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

* The supply ramps up from zero. An operating point of the SR latch, which
* holds either way, can pass through a singular matrix at the fast corners.
vsup    sup     0  pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
vck     ck_src  0  {source}
{copies}
.tran {TSTEP} {stop:.4e}

.control
run
{ngspice.wrdata_text(data_path, vectors)}
{supplies}
echo deck_finished_ok
.endc
.end
"""


def capacitance_deck(corner, level):
    """Capacitance of inp and clk at 4 GHz, with clk held low and held high.

    The evaluating copies sit at their balanced operating point, where the
    latch has not decided.
    """
    header, cells = ngspice.environment_inputs(corner, cells=["slicer"])
    return header + cells + f"""
vsup  sup  0  {{vdd}}
vlo   clk_lo  0  0
vhi   clk_hi  0  {{vdd}}
vplo  inp_lo  0  dc {level} ac 1
vphi  inp_hi  0  dc {level} ac 1
vref  inn     0  {level}
xlo   inp_lo  inn  clk_lo  qlo  qblo  sup  0  slicer
xhi   inp_hi  inn  clk_hi  qhi  qbhi  sup  0  slicer
vcklo  ck_lo  0  dc 0 ac 1
vckhi  ck_hi  0  dc {{vdd}} ac 1
xcklo  inn  inn  ck_lo  qcklo  qbcklo  sup  0  slicer
xckhi  inn  inn  ck_hi  qckhi  qbckhi  sup  0  slicer

.control
ac lin 1 4e9 4e9
let c_lo = -imag(i(vplo)) / (2 * pi * 4e9)
let c_hi = -imag(i(vphi)) / (2 * pi * 4e9)
let ck_lo = -imag(i(vcklo)) / (2 * pi * 4e9)
let ck_hi = -imag(i(vckhi)) / (2 * pi * 4e9)
print c_lo c_hi ck_lo ck_hi
echo deck_finished_ok
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def case_figures(wave, name, vdd):
    """Decision times, clk-to-q and sign errors of one copy."""
    time = wave["time"]
    level = vdd / 2
    edges = crossings(time, wave[f"clk_{name}"], level, rising=True)
    expected_edges = len(PATTERN)
    if edges.size != expected_edges:
        raise ValueError(f"{name}: {edges.size} clk edges, expected {expected_edges}")
    drive = np.array(PATTERN)
    edges, drive = edges[WARM_UP:], drive[WARM_UP:]

    decision = split_delays(time, wave[f"outp_n_{name}"], wave[f"outn_n_{name}"],
                            level, edges, PERIOD / 2)
    reads = np.append(edges[1:], time[-1] + SETTLE) - SETTLE
    bits = sample(time, wave[f"q_{name}"], reads) > level
    complements = sample(time, wave[f"qb_{name}"], reads) > level
    errors = int(np.sum(bits != (drive > 0)) + np.sum(complements == bits))

    q_edges = np.concatenate([crossings(time, wave[f"q_{name}"], level, True),
                              crossings(time, wave[f"q_{name}"], level, False)])
    to_q = edge_delays(edges, q_edges, PERIOD, missing="nan")
    toggled = np.append([False], bits[1:] != bits[:-1])
    small = np.abs(drive) == SMALL

    # the core evaluates on the slicer's own buffered clock
    inner = edge_delays(edges, crossings(time, wave[f"clki_{name}"], level, True),
                        PERIOD / 2, missing="nan")
    if np.any(np.isnan(inner)):
        raise ValueError(f"{name}: the inner clock missed a clk edge")
    figures = {
        "clock_buffer_delay_ps": np.max(inner) * 1e12,
        "decision_2mv_ps": np.max(decision[small]) * 1e12,
        "decision_50mv_ps": np.max(decision[~small]) * 1e12,
        "sign_errors": errors,
    }
    for key, mask in (("clk_to_q_2mv_ps", small & toggled),
                      ("clk_to_q_50mv_ps", ~small & toggled)):
        picked = to_q[mask]
        if picked.size == 0 or np.any(np.isnan(picked)):
            raise ValueError(f"{name}: q did not toggle on every {key} cycle")
        figures[key] = np.max(picked) * 1e12
    return figures


def main(argv=None):
    parser = ngspice.bench_parser(__doc__.splitlines()[0], "/tmp/work_slicer")
    args = ngspice.bench_arguments(parser, argv)
    workdir = Path(args.workdir)
    vdd = ngspice.corner_params(args.corner)["vdd"]

    cases = {"ctle": CM_CTLE, "half": vdd / 2}
    data = workdir / "slicer_tran.txt"
    log = ngspice.run(transient_deck(args.corner, cases, data.name), workdir, "slicer_tran")
    names = ["time"]
    for n in cases:
        names += [f"clk_{n}", f"q_{n}", f"qb_{n}", f"outp_n_{n}", f"outn_n_{n}", f"clki_{n}"]
    wave = ngspice.read_wrdata(data, names)
    found = ngspice.measures(log)

    figures = {}
    for n in cases:
        suffix = "" if n == "ctle" else "_half_vdd"
        for key, value in case_figures(wave, n, vdd).items():
            figures[key + suffix] = value
        supply, = ngspice.require(found, [f"i_{n}"], "slicer supply")
        figures["supply_ua" + suffix] = supply * 1e6

    log = ngspice.run(capacitance_deck(args.corner, CM_CTLE), workdir, "slicer_cap")
    found = ngspice.measures(log)
    caps = ngspice.require(found, ["c_lo", "c_hi", "ck_lo", "ck_hi"], "slicer AC run")
    for name, value in zip(("input_cap_precharge_ff", "input_cap_evaluate_ff",
                            "clk_cap_low_ff", "clk_cap_high_ff"), caps):
        figures[name] = value * 1e15

    ngspice.print_figures(figures)
    failed = figures["sign_errors"] + figures["sign_errors_half_vdd"]
    return 1 if failed else 0


if __name__ == "__main__":
    ngspice.run_main(main, "slicer_bench", 2)
