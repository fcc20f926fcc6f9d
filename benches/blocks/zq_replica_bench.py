# ----------------------------------------------------------------------------
# zq_replica_bench.py    chopped SAR calibration on the zq_replica transistors
# ----------------------------------------------------------------------------
"""Impedance calibration through the transistor zq_replica, and the driver's
resistance at the codes found.

Every comparator decision is one short transient of zq_replica with the
reference resistor at zq. The successive-approximation search runs here in
Python, once with swap = 0 and once with swap = 1 for each phase, and the
two codes are averaged and rounded as the calibration logic does.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/zq_replica_bench.py --corner tt
"""

import re
import sys
from pathlib import Path

from benches import ngspice

BITS = 6
CODES = 1 << BITS
RZQ = 208.0              # off-chip, 1 %, no corner spread
ZQ_PAD_CAP = "200f"      # zq pad and ESD
OUT_LOAD = "2f"          # route to the calibration logic
LOGIC_OHM = 1000         # output resistance of a static logic level
CLOCK_OHM = 200          # source resistance of the bench clock
SUPPLY_RAMP = 50e-12     # s
CLOCK_RISE = 1.5e-9      # s
CLOCK_EDGE = 20e-12      # s
TMAX = "3p"
DECISION_WAIT = 400e-12  # from the clock edge to the read of out, s
HIGH_FRACTION = 0.518 / 0.700   # pull-up output level over vdd
LOW_FRACTION = 0.182 / 0.700    # pull-down output level over vdd
BALANCE_AT = 1.5e-9     # s
DRIVER_AT = 0.6e-9      # s
WINDOW = range(-3, 5)    # codes about the result whose balance is printed


class CalibrationError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def sar_search(above, clear_when_above, bits=BITS):
    """Successive approximation from the MSB.

    above(code) tells whether the compared node is above vdd/2 at that code.
    In phase 0 a high zq means the pull-up is too strong, so the trial bit
    is cleared (clear_when_above=True). In phase 1 a high mid means the
    pull-down is too weak, so the bit is kept. Returns the code and the list
    of decisions, MSB first.
    """
    code = 0
    decisions = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        decision = above(trial)
        if decision not in (True, False):
            raise CalibrationError(f"comparator gave {decision!r} at code {trial}")
        decisions.append(int(decision))
        if decision != clear_when_above:
            code = trial
    return code, decisions


def average_code(first, second):
    """Mean of the two chopped codes, halves rounded up."""
    for code in (first, second):
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise CalibrationError(f"code {code!r} outside 0..{CODES - 1}")
    return (first + second + 1) // 2


def ideal_code(codes, differences, clear_when_above):
    """Code that the search would find with an ideal comparator.

    codes and differences (node minus vdd/2, V) cover a window of adjacent
    codes. The decision must change inside the window.
    """
    if len(codes) != len(differences) or len(codes) < 2:
        raise CalibrationError("ideal_code: need matching codes and differences")
    pairs = sorted(zip(codes, differences))
    ordered = [c for c, _ in pairs]
    if ordered != list(range(ordered[0], ordered[0] + len(ordered))):
        raise CalibrationError(f"ideal_code: codes {ordered} are not adjacent")
    keep = [(d > 0) != clear_when_above for _, d in pairs]
    if all(keep) or not any(keep):
        raise CalibrationError("ideal_code: the balance lies outside the window")
    if any(keep[i + 1] and not keep[i] for i in range(len(keep) - 1)):
        raise CalibrationError("ideal_code: the node is not monotonic in code")
    return max(c for (c, _), k in zip(pairs, keep) if k)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def logic_level(net, value):
    """A static logic input through its source resistance."""
    rail = "sup" if value else "0"
    return f"Rset_{net} {rail} {net} {LOGIC_OHM}"


def replica_text(suffix, pu_code, pd_code, phase, swap, clock):
    lines = []
    pins = []
    for kind, code in (("pu", pu_code), ("pd", pd_code)):
        for bit in range(BITS):
            net = f"{kind}{bit}_{suffix}"
            lines.append(logic_level(net, (code >> bit) & 1))
            pins.append(net)
    lines += [logic_level(f"phase_{suffix}", phase), logic_level(f"swap_{suffix}", swap),
              f"Rzq_{suffix} zq_{suffix} 0 {RZQ}",
              f"Cpad_{suffix} zq_{suffix} 0 {ZQ_PAD_CAP}",
              f"Cout_{suffix} out_{suffix} 0 {OUT_LOAD}",
              f"Xzq_{suffix} zq_{suffix} {' '.join(pins)} phase_{suffix} swap_{suffix} "
              f"{clock} out_{suffix} sup 0 zq_replica"]
    return "\n".join(lines)


def cell_inputs(corner, overrides=None):
    return ngspice.environment_inputs(corner, overrides,
                                      cells=["driver", "slicer", "zq_replica"])


def with_comparator_offset(cells, offset_mv):
    """Cell text with the slicer's inp transistor shifted in threshold.

    A positive shift makes the comparator need inp above inn by about that
    much, which lets the bench check that chopping removes an offset.
    """
    pattern = re.compile(r"^(Nminp\s[^$\n]*?)(\s*\$.*)?$", re.MULTILINE)
    if len(pattern.findall(cells)) != 1:
        raise CalibrationError("slicer netlist has no single Nminp to shift")
    return pattern.sub(lambda m: f"{m.group(1)} delvtrand={offset_mv * 1e-3:g}"
                       f"{m.group(2) or ''}", cells)


def decision_deck(corner, pu_code, pd_code, phase, swap, overrides=None,
                  offset_mv=0.0):
    header, cells = cell_inputs(corner, overrides)
    if offset_mv:
        cells = with_comparator_offset(cells, offset_mv)
    read = CLOCK_RISE + DECISION_WAIT
    before = CLOCK_RISE - CLOCK_EDGE - 10e-12
    stop = read + 50e-12
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

* The supply ramps up from zero and the operating point is skipped, because
* the operating point of the slicer's SR latch failed at the cold corners.
vsup   sup    0  pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
vck    ck_src 0  pwl(0 0 {CLOCK_RISE - CLOCK_EDGE:g} 0 {CLOCK_RISE:g} {{vdd}})
Rck    ck_src clk   {CLOCK_OHM}
Cclk   clk    0     2f
{replica_text("d", pu_code, pd_code, phase, swap, "clk")}

* hold capacitors start near their final value
.ic v(xzq_d.sense)={{vdd/2}} v(xzq_d.ref_s)={{vdd/2}} v(xzq_d.ref)={{vdd/2}}

.control
tran 1p {stop:g} 0 {TMAX} uic
meas tran sense_v find v(xzq_d.sense) at={before:g}
meas tran ref_v   find v(xzq_d.ref)   at={before:g}
meas tran out_v   find v(out_d)       at={read:g}
meas tran sup_v   find v(sup)         at={read:g}
echo deck_finished_ok
.endc
.end
"""


def balance_deck(corner, codes, pu_code, phase):
    """Several replicas at once, clock low, for the balance at each code."""
    header, cells = cell_inputs(corner)
    parts = []
    for code in codes:
        pu, pd = (code, 0) if phase == 0 else (pu_code, code)
        parts.append(replica_text(f"c{code}", pu, pd, phase, 0, "0"))
    starts = "\n".join(
        f".ic v(xzq_c{code}.sense)={{vdd/2}} v(xzq_c{code}.ref_s)={{vdd/2}} "
        f"v(xzq_c{code}.ref)={{vdd/2}}" for code in codes)
    reads = "\n".join(
        f"meas tran sense_{code} find v(xzq_c{code}.sense) at={BALANCE_AT:g}\n"
        f"meas tran ref_{code} find v(xzq_c{code}.ref_s) at={BALANCE_AT:g}"
        for code in codes)
    return header + cells + f"""
vsup   sup    0  pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
{chr(10).join(parts)}
{starts}

.control
tran 1p {BALANCE_AT + 50e-12:g} 0 {TMAX} uic
{reads}
echo deck_finished_ok
.endc
.end
"""


def driver_deck(corner, pu_code, pd_code):
    """The whole driver held at its two output levels.

    A short transient from a supply ramp stands in for the operating point,
    which failed for the driver at ss_cold even with source stepping.
    """
    header, cells = ngspice.environment_inputs(corner, cells=["driver"])
    ramp = f"0 0 {SUPPLY_RAMP:g}"
    codes = []
    for kind, code in (("pu", pu_code), ("pd", pd_code)):
        codes += [f"v{kind}{bit} {kind}{bit} 0 pwl({ramp} {{vdd*{(code >> bit) & 1}}})"
                  for bit in range(BITS)]
    pins = " ".join(f"pu{b}" for b in range(BITS)) + " " + \
        " ".join(f"pd{b}" for b in range(BITS))
    return header + cells + f"""
vsup   sup    0  pwl({ramp} {{vdd}})
{chr(10).join(codes)}
vlow   low    0  0
vpad_up   pad_up   0  pwl({ramp} {{vdd*{HIGH_FRACTION:.6f}}})
vpad_down pad_down 0  pwl({ramp} {{vdd*{LOW_FRACTION:.6f}}})
Xup   low  low  {pins} sup pad_up   sup 0 driver
Xdown sup  sup  {pins} sup pad_down sup 0 driver

.control
tran 1p {DRIVER_AT + 10e-12:g} 0 {TMAX} uic
meas tran up_pad_v   find v(pad_up)       at={DRIVER_AT:g}
meas tran up_i       find i(vpad_up)      at={DRIVER_AT:g}
meas tran down_pad_v find v(pad_down)     at={DRIVER_AT:g}
meas tran down_i     find i(vpad_down)    at={DRIVER_AT:g}
meas tran vdd_v      find v(sup)          at={DRIVER_AT:g}
echo deck_finished_ok
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def decide(corner, workdir, pu_code, pd_code, phase, swap, overrides=None,
           offset_mv=0.0):
    name = f"zq_{corner}_p{phase}_s{swap}_u{pu_code}_d{pd_code}"
    deck = decision_deck(corner, pu_code, pd_code, phase, swap, overrides, offset_mv)
    log = ngspice.run(deck, workdir, name)
    sense, ref, out, supply = ngspice.require(ngspice.measures(log),
                                      ["sense_v", "ref_v", "out_v", "sup_v"], name)
    if 0.2 * supply < out < 0.8 * supply:
        raise CalibrationError(f"{name}: no decision, out at {out:.3f} V")
    return out > 0.5 * supply, sense - ref


def chopped_search(corner, workdir, phase, pu_code=0, overrides=None, offset_mv=0.0):
    """SAR for one phase with both swap settings; returns codes and decisions."""
    result = {}
    for swap in (0, 1):
        def above(code):
            pu, pd = (code, 0) if phase == 0 else (pu_code, code)
            return decide(corner, workdir, pu, pd, phase, swap, overrides,
                          offset_mv)[0]
        result[swap] = sar_search(above, clear_when_above=(phase == 0))
    code = average_code(result[0][0], result[1][0])
    return code, result


def search_codes(corner="tt", workdir="/tmp/work_zq_replica", overrides=None,
                 offset_mv=0.0):
    """Pull-up then pull-down calibration at one corner.

    Returns pu_code and pd_code (averaged over swap), the codes and the
    decisions (MSB first) of each swap setting, and whether a code sits at
    an end of its range, which the calibration logic flags as a failure.
    overrides are corner parameters set on top of the header (wire=2), and
    offset_mv shifts the comparator for a check of the chopping.
    """
    workdir = Path(workdir)
    pu_code, pu_runs = chopped_search(corner, workdir, 0, 0, overrides, offset_mv)
    pd_code, pd_runs = chopped_search(corner, workdir, 1, pu_code, overrides, offset_mv)
    out = {"pu_code": pu_code, "pd_code": pd_code}
    for kind, runs in (("pu", pu_runs), ("pd", pd_runs)):
        for swap, (code, decisions) in runs.items():
            out[f"{kind}_code_swap{swap}"] = code
            out[f"{kind}_decisions_swap{swap}"] = decisions
    out["at_limit"] = any(c in (0, CODES - 1) for c in (pu_code, pd_code))
    return out


def driver_resistance(corner, workdir, pu_code, pd_code):
    log = ngspice.run(driver_deck(corner, pu_code, pd_code), workdir,
                      f"zq_driver_{corner}")
    up_pad, up_i, down_pad, down_i, vdd = ngspice.require(
        ngspice.measures(log),
        ["up_pad_v", "up_i", "down_pad_v", "down_i", "vdd_v"], "driver dc")
    down_i = -down_i
    if up_i <= 0 or down_i <= 0:
        raise CalibrationError(f"driver dc: pad currents {up_i}, {down_i} have "
                               "the wrong sign")
    return (vdd - up_pad) / up_i, down_pad / down_i


def balance(corner, workdir, phase, centre, pu_code):
    codes = [c for c in (centre + k for k in WINDOW) if 0 <= c < CODES]
    log = ngspice.run(balance_deck(corner, codes, pu_code, phase), workdir,
                      f"zq_balance_{corner}_p{phase}")
    values = ngspice.measures(log)
    senses = ngspice.require(values, [f"sense_{c}" for c in codes], f"balance phase {phase}")
    refs = ngspice.require(values, [f"ref_{c}" for c in codes], f"balance phase {phase}")
    return codes, [s - r for s, r in zip(senses, refs)]


def decisions_text(decisions):
    return "".join(str(d) for d in decisions)


def main(argv=None):
    parser = ngspice.bench_parser(__doc__.splitlines()[0], "/tmp/work_zq_replica")
    parser.add_argument("--offset-mv", type=float, default=0.0,
                        help="threshold shift on one slicer input transistor")
    args = ngspice.bench_arguments(parser, argv)
    workdir = Path(args.workdir)
    try:
        found = search_codes(args.corner, workdir, offset_mv=args.offset_mv)
        pullup, pulldown = driver_resistance(args.corner, workdir,
                                             found["pu_code"], found["pd_code"])
        residuals = {}
        for phase, kind in ((0, "pu"), (1, "pd")):
            codes, diffs = balance(args.corner, workdir, phase, found[f"{kind}_code"],
                                   found["pu_code"])
            ideal = ideal_code(codes, diffs, clear_when_above=(phase == 0))
            mean = (found[f"{kind}_code_swap0"] + found[f"{kind}_code_swap1"]) / 2
            residuals[kind] = (ideal, mean - ideal,
                               (found[f"{kind}_code_swap0"] - found[f"{kind}_code_swap1"]) / 2)
    except (ngspice.SimulationError, CalibrationError) as error:
        print(f"zq_replica bench failed: {error}", file=sys.stderr)
        return 1

    print(f"pu_code = {found['pu_code']}")
    print(f"pd_code = {found['pd_code']}")
    print(f"driver_pullup_ohm = {pullup:.4g}")
    print(f"driver_pulldown_ohm = {pulldown:.4g}")
    for kind in ("pu", "pd"):
        for swap in (0, 1):
            print(f"{kind}_code_swap{swap} = {found[f'{kind}_code_swap{swap}']}")
            print(f"{kind}_decisions_swap{swap} = "
                  f"{decisions_text(found[f'{kind}_decisions_swap{swap}'])}")
        ideal, residual, half = residuals[kind]
        print(f"{kind}_ideal_code = {ideal}")
        print(f"{kind}_chopped_residual_codes = {residual:.3g}")
        print(f"{kind}_offset_codes = {half:.3g}")
    print(f"code_at_limit = {int(found['at_limit'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
