# ----------------------------------------------------------------------------
# demux_bench.py    bit order, setup margin and reset of the demux
# ----------------------------------------------------------------------------
"""Transient bench of the 2:4 demux behind two slicers at one corner.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/demux_bench.py --corner tt
"""

from pathlib import Path

import numpy as np

from benches import ngspice
from benches.measure import crossings, launch_delays, sample

UI = 125e-12                # one bit; ck_even has a period of two
RESET_FALL = 0.3e-9         # reset source falls here, clocks are static before
FIRST_EDGE = 0.6e-9         # first edge of the clock sources
BITS = 128                  # PRBS7 bits sent through the slicers
CLOCK_EDGE = 20e-12
INPUT_EDGE = 15e-12
SWING = 0.050               # differential amplitude at the slicer input, V
CM_CTLE = 0.55              # CTLE output common mode
SOURCE_OHM = 1000           # CTLE output resistance
OUTPUT_CAP = "1f"           # route from each q to the gearbox
RX_CLK2_CAP = "10f"         # gearbox clock tree input and route
LATENCY = 4 * UI            # q3 is sampled this long before the ck edge that launches rx_clk2
SETUP_MIN = 150e-12         # gearbox needs q0 to q3 this long before rx_clk2 rises
SUPPLY_RAMP = 50e-12
SETTLED = 0.2e-9            # supply and reset state settled
CAP_EDGE_AT = 0.3e-9        # input edge of the charge run
CAP_EDGE = 30e-12
TSTEP = "1p"
MAIN_VECTORS = "v(ck_even) v(reset) v(q0_main) v(q1_main) v(q2_main) v(q3_main) v(rx_clk2_main)"


# ----------------------------------------------------------------------------
# Bit stream and checks
# ----------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("prbs7: seed must be a nonzero 7-bit value")
    state, out = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def expected_groups(edges, instants, bits, latency):
    """Bits that q0 to q3 should hold at each rx_clk2 rising edge.

    instants are the sampling edges in order (even, odd, even, ...), and
    bits[n] is the bit sampled at instants[n]. q3 holds the latest bit sampled
    at least `latency` before the edge, and q0 to q2 the three before it.
    Returns one row of four bits an edge, or None where the group reaches
    before the first sampling edge, and the count of rows whose q0 would not
    be an even bit.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size != len(bits):
        raise ValueError(f"expected_groups: {instants.size} instants for {len(bits)} bits")
    if instants.size and np.any(np.diff(instants) <= 0):
        raise ValueError("expected_groups: instants must increase")
    rows, misplaced = [], 0
    for edge in np.asarray(edges, dtype=float):
        last = int(np.searchsorted(instants, edge - latency, side="right")) - 1
        if last < 3:
            rows.append(None)
            continue
        if last % 2 != 1:
            misplaced += 1
        rows.append(list(bits[last - 3:last + 1]))
    return rows, misplaced


def setup_hold(edges, transitions, window):
    """Smallest time from any output transition to the next edge (setup) and
    from an edge to the next transition (hold), over all edges and outputs.

    transitions holds one array of transition times an output. A side with no
    transition within `window` counts as `window`.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("setup_hold: no edges")
    setup, hold = window, window
    for times in transitions:
        times = np.asarray(times, dtype=float)
        for edge in edges:
            before = times[(times <= edge) & (times > edge - window)]
            after = times[(times > edge) & (times < edge + window)]
            if before.size:
                setup = min(setup, edge - before.max())
            if after.size:
                hold = min(hold, after.min() - edge)
    return setup, hold


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def data_pwl(bits, sign):
    """One slicer input leg: bit n is held around FIRST_EDGE + n * UI."""
    level = lambda bit: CM_CTLE + sign * (SWING if bit else -SWING) / 2
    points = [(0.0, level(bits[0]))]
    for n in range(1, len(bits)):
        change = FIRST_EDGE + n * UI - UI / 2
        points.append((change, level(bits[n - 1])))
        points.append((change + INPUT_EDGE, level(bits[n])))
    return " ".join(f"{t:.5e} {v:.5f}" for t, v in points)


def clock_text(name, start_high):
    """A bench clock pair: source, then two inverters into the named net."""
    low, high = ("{vdd}", "0") if start_high else ("0", "{vdd}")
    source = (f"pulse({low} {high} {FIRST_EDGE - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:g} "
              f"{CLOCK_EDGE:g} {UI - CLOCK_EDGE:.4e} {2 * UI:g})")
    return f"""vsrc_{name}  src_{name}  0  {source}
nb1n_{name}  mid_{name}  src_{name}  0    0    nmos_lvt l=20n nfin=8
nb1p_{name}  mid_{name}  src_{name}  sup  sup  pmos_lvt l=20n nfin=8
nb2n_{name}  {name}  mid_{name}  0    0    nmos_lvt l=20n nfin=16
nb2p_{name}  {name}  mid_{name}  sup  sup  pmos_lvt l=20n nfin=16
"""


def loads_text(tag):
    lines = []
    for k in range(4):
        lines += [f"nl{k}n_{tag}  l{k}_{tag}  q{k}_{tag}  0    0    nmos_lvt l=20n nfin=2",
                  f"nl{k}p_{tag}  l{k}_{tag}  q{k}_{tag}  sup  sup  pmos_lvt l=20n nfin=2",
                  f"cq{k}_{tag}  q{k}_{tag}  0  {OUTPUT_CAP}"]
    lines.append(f"crx_{tag}  rx_clk2_{tag}  0  {RX_CLK2_CAP}")
    return "\n".join(lines)


def reset_text():
    """reset from a source through a bench inverter pair."""
    source = f"pwl(0 {{vdd}} {RESET_FALL:.4e} {{vdd}} {RESET_FALL + 20e-12:.4e} 0)"
    return f"""vrst   rst_src  0  {source}
nr1n   rst_mid  rst_src  0    0    nmos_lvt l=20n nfin=2
nr1p   rst_mid  rst_src  sup  sup  pmos_lvt l=20n nfin=2
nr2n   reset    rst_mid  0    0    nmos_lvt l=20n nfin=2
nr2p   reset    rst_mid  sup  sup  pmos_lvt l=20n nfin=2
"""


def high_deck_text(corner, data_path):
    """The divider alone, with ck held high while reset is high."""
    header, cells = ngspice.environment_inputs(corner, cells=["demux"])
    stop = FIRST_EDGE + 8 * UI
    return header + cells + f"""
vsup   sup   0  pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
vdata  data  0  0
{reset_text()}
{clock_text("ck_high", True)}
xhigh  data  data  ck_high  reset  q0_high  q1_high  q2_high  q3_high  rx_clk2_high  sup  0  demux
{loads_text("high")}

.tran {TSTEP} {stop:.4e}

.control
run
{ngspice.wrdata_text(data_path, "v(ck_high) v(reset) v(rx_clk2_high)")}
echo deck_finished_ok
.endc
.end
"""


def capacitance_deck(corner):
    """Charge that ck, even and odd each draw on one rising edge, reset high.

    A transient is used because the operating point of the flops, which
    hold either way, fails at the slow corner. The charge over vdd is the
    load that the driving block sees.
    """
    header, cells = ngspice.environment_inputs(corner, cells=["demux"])
    ramp = (f"pwl(0 0 {CAP_EDGE_AT:.4e} 0 {CAP_EDGE_AT + CAP_EDGE:.4e} {{vdd}})")
    copies, measures = [], []
    for name in ("ck", "even", "odd"):
        pins = {"ck": "0", "even": "0", "odd": "0"}
        pins[name] = f"in_{name}"
        copies.append(f"v{name}  in_{name}  0  {ramp}\n"
                      f"x{name}  {pins['even']}  {pins['odd']}  {pins['ck']}  sup  "
                      f"q0_{name}  q1_{name}  q2_{name}  q3_{name}  rx_{name}  sup  0  demux")
        measures.append(f"meas tran charge_{name} integ i(v{name}) "
                        f"from={CAP_EDGE_AT - 10e-12:.4e} to={CAP_EDGE_AT + 4 * CAP_EDGE:.4e}")
    body = "\n".join(copies)
    return header + cells + f"""
vsup  sup  0  pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
{body}

.tran {TSTEP} {CAP_EDGE_AT + 5 * CAP_EDGE:.4e}

.control
run
{chr(10).join(measures)}
echo deck_finished_ok
.endc
.end
"""


def deck_text(corner, bits, data_path):
    header, cells = ngspice.environment_inputs(corner, cells=["slicer", "demux"])
    stop = FIRST_EDGE + len(bits) * UI - UI / 4
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

* The supply ramps up from zero with reset high. An operating point of the
* latches, which hold either way, can pass through a singular matrix.
vsup   sup  0  pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
{reset_text()}
* slicer inputs from the CTLE's output resistance
vp     sp   0  pwl({data_pwl(bits, +1)})
vn     sn   0  pwl({data_pwl(bits, -1)})
rp     sp   inp  {SOURCE_OHM}
rn     sn   inn  {SOURCE_OHM}

* sampling clocks, ck_even low while reset is high
{clock_text("ck_even", False)}{clock_text("ck_odd", True)}
xeven  inp  inn  ck_even  even  even_b  sup  0  slicer
xodd   inp  inn  ck_odd   odd   odd_b   sup  0  slicer
vi     sup  vdd_main  0
xmain  even  odd  ck_even  reset  q0_main  q1_main  q2_main  q3_main  rx_clk2_main  vdd_main  0  demux
{loads_text("main")}

.tran {TSTEP} {stop:.4e}

.control
run
{ngspice.wrdata_text(data_path, MAIN_VECTORS)}
meas tran i_main avg i(vi) from={FIRST_EDGE:.4e} to={stop:.4e}
echo deck_finished_ok
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def reset_figures(wave, clock, rx_clk2, level):
    """rx_clk2 edges while the clocks are static, and which ck falling edge
    after reset launches the first rx_clk2 rising edge (counted from 1).

    Edges before SETTLED belong to the supply ramp and are left out.
    """
    time = wave["time"]
    release = crossings(time, wave["reset"], level, rising=False)
    release = release[release > SETTLED]
    if release.size != 1:
        raise ValueError(f"reset: {release.size} falling edges of reset, expected 1")
    rises = crossings(time, wave[rx_clk2], level, rising=True)
    falls_rx = crossings(time, wave[rx_clk2], level, rising=False)
    rx_edges = np.concatenate([rises, falls_rx])
    held = int(np.sum((rx_edges > SETTLED) & (rx_edges < FIRST_EDGE)))
    rises = rises[rises > SETTLED]
    if rises.size == 0:
        raise ValueError(f"reset: {rx_clk2} never rises")
    falls = crossings(time, wave[clock], level, rising=False)
    falls = falls[falls > release[0]]
    launch = int(np.searchsorted(falls, rises[0]))
    return held, launch


def main(argv=None):
    parser = ngspice.bench_parser(__doc__.splitlines()[0], "/tmp/work_demux")
    args = ngspice.bench_arguments(parser, argv)
    workdir = Path(args.workdir)
    vdd = ngspice.corner_params(args.corner)["vdd"]
    level = vdd / 2

    bits = prbs7(BITS)
    data = workdir / "demux_tran.txt"
    log = ngspice.run(deck_text(args.corner, bits, data.name), workdir, "demux")
    names = ["time", "ck_even", "reset", "q0", "q1", "q2", "q3", "rx_clk2"]
    wave = ngspice.read_wrdata(data, names)
    time = wave["time"]

    rises = crossings(time, wave["ck_even"], level, rising=True)
    falls = crossings(time, wave["ck_even"], level, rising=False)
    if rises.size != BITS // 2 or falls.size != BITS // 2 or falls[0] < rises[0]:
        raise ValueError(f"ck_even: {rises.size} rising and {falls.size} falling edges, "
                         f"expected {BITS // 2} of each starting with a rise")
    instants = np.sort(np.concatenate([rises, falls]))

    edges = crossings(time, wave["rx_clk2"], level, rising=True)
    rows, misplaced = expected_groups(edges, instants, bits, LATENCY)
    checked, errors = 0, 0
    for edge, row in zip(edges, rows):
        if row is None:
            continue
        got = [int(sample(time, wave[f"q{k}"], [edge])[0] > level) for k in range(4)]
        checked += 1
        errors += int(sum(g != e for g, e in zip(got, row)))
    if checked == 0:
        raise ValueError("no rx_clk2 edge presented a whole group")

    used = edges[[row is not None for row in rows]]
    transitions = [np.concatenate([crossings(time, wave[f"q{k}"], level, True),
                                   crossings(time, wave[f"q{k}"], level, False)])
                   for k in range(4)]
    setup, hold = setup_hold(used, transitions, 4 * UI)
    delays = launch_delays(edges[edges > FIRST_EDGE], falls, UI)

    held_main, launch_main = reset_figures(wave, "ck_even", "rx_clk2", level)
    high = workdir / "demux_high.txt"
    ngspice.run(high_deck_text(args.corner, high.name), workdir, "demux_high")
    wave_high = ngspice.read_wrdata(high, ["time", "ck_high", "reset", "rx_clk2_high"])
    held_high, launch_high = reset_figures(wave_high, "ck_high", "rx_clk2_high", level)
    supply, = ngspice.require(ngspice.measures(log), ["i_main"], "demux supply")
    log = ngspice.run(capacitance_deck(args.corner), workdir, "demux_cap")
    charges = ngspice.require(ngspice.measures(log),
                              ["charge_ck", "charge_even", "charge_odd"], "demux charge run")
    ck_cap, even_cap, odd_cap = (-charge / vdd * 1e15 for charge in charges)

    figures = {
        "groups_checked": checked,
        "bit_errors": errors,
        "misplaced_groups": misplaced,
        "setup_min_ps": setup * 1e12,
        "hold_min_ps": hold * 1e12,
        "ck_fall_to_rx_clk2_min_ps": delays.min() * 1e12,
        "ck_fall_to_rx_clk2_max_ps": delays.max() * 1e12,
        "reset_rx_clk2_edges": held_main + held_high,
        "first_rx_clk2_launch_ck_low": launch_main,
        "first_rx_clk2_launch_ck_high": launch_high,
        "supply_ua": supply * 1e6,
        "ck_cap_ff": ck_cap,
        "even_cap_ff": even_cap,
        "odd_cap_ff": odd_cap,
    }
    ngspice.print_figures(figures)
    failed = (errors or misplaced or setup < SETUP_MIN or held_main or held_high
              or launch_main != 2 or launch_high != 2)
    return 1 if failed else 0


if __name__ == "__main__":
    ngspice.run_main(main, "demux_bench", 2)
