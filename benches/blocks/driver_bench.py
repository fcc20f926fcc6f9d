# ----------------------------------------------------------------------------
# driver_bench.py    driver resistance against code and pad edges
# ----------------------------------------------------------------------------
"""Driver block bench.

A DC deck holds 64 pull-up and 64 pull-down slices, one for every code, each
held at its own output level by a source at the pad. A transient deck runs
the whole driver at the calibrated codes into the lane load.
"""

import sys
from pathlib import Path

import numpy as np

from benches import ngspice
from benches.measure import MeasureError, signed_crossings

TARGET_OHM = 208.0
HIGH_FRACTION = 0.518 / 0.700
LOW_FRACTION = 0.182 / 0.700
CODES = 64
# The quantisation step is judged within STEP_SPAN codes of the calibrated
# code, and the wider span is printed as well.
STEP_SPAN = 4
WIDE_SPAN = 8
LEGS = ["fix", "5", "4", "3", "2", "1", "0"]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def code_bits(code):
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} outside 0..{CODES - 1}")
    return [(code >> bit) & 1 for bit in range(6)]


def resistance_table(drop, current):
    """Ohms from the leg voltage drop and the pad current of every code."""
    drop = np.asarray(drop, dtype=float)
    current = np.asarray(current, dtype=float)
    if drop.shape != current.shape or current.size != CODES:
        raise MeasureError(f"expected {CODES} drops and currents")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise MeasureError("a code drew no current or the wrong sign")
    return drop / current


def calibrated_code(ohms, target=TARGET_OHM):
    """Code whose resistance is nearest the target, and its error in %."""
    ohms = np.asarray(ohms, dtype=float)
    if ohms.size != CODES or not np.all(np.isfinite(ohms)):
        raise MeasureError(f"expected {CODES} finite resistances")
    if not target <= ohms[0] or not ohms[-1] <= target:
        raise MeasureError(
            f"{target} ohm lies outside the code range "
            f"{ohms[-1]:.1f} to {ohms[0]:.1f} ohm")
    code = int(np.argmin(np.abs(ohms - target)))
    return code, 100.0 * (ohms[code] / target - 1.0)


def largest_step(ohms, centre, span=STEP_SPAN):
    """Largest relative step in % between neighbour codes within span."""
    ohms = np.asarray(ohms, dtype=float)
    if ohms.size != CODES:
        raise MeasureError(f"expected {CODES} resistances")
    low = max(centre - span, 0)
    high = min(centre + span, CODES - 1)
    part = ohms[low:high + 1]
    steps = np.abs(np.diff(part)) / np.minimum(part[:-1], part[1:])
    return 100.0 * float(np.max(steps))


def is_monotonic(ohms):
    return bool(np.all(np.diff(np.asarray(ohms, dtype=float)) < 0))


def resistor_share(supply_side, middle, pad_side):
    """Smallest share in % of a leg's drop that falls on its resistor.

    Arguments are per-leg voltages: the transistor's supply, the node
    between transistor and resistor, and the pad.
    """
    supply_side = np.asarray(supply_side, dtype=float)
    middle = np.asarray(middle, dtype=float)
    pad_side = np.asarray(pad_side, dtype=float)
    if supply_side.size == 0 or not (
            supply_side.shape == middle.shape == pad_side.shape):
        raise MeasureError("share needs one supply, middle and pad value a leg")
    leg = supply_side - pad_side
    if np.any(np.abs(leg) < 1e-3):
        raise MeasureError("a leg has no drop across it")
    return 100.0 * float(np.min((middle - pad_side) / leg))


def edge_time(time, wave, start, stop, low_fraction=0.2, high_fraction=0.8):
    """20-80 % time of the one edge between start and stop.

    The levels are the wave at start and at stop. Returns (seconds, sign)
    with sign +1 for a rising edge.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 3 or time.shape != wave.shape:
        raise MeasureError("edge needs matching time and wave arrays")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("edge window outside the waveform")
    before = np.interp(start, time, wave)
    after = np.interp(stop, time, wave)
    if abs(after - before) < 1e-3:
        raise MeasureError("no edge in the window")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([before], wave[inside], [after]))
    sign = 1 if after > before else -1
    level = sign * (v - before) / abs(after - before)
    crossings = []
    for fraction in (low_fraction, high_fraction):
        above = np.nonzero(level >= fraction)[0]
        if above.size == 0 or above[0] == 0:
            raise MeasureError("edge does not cross its 20 or 80 % level")
        i = above[0]
        crossings.append(t[i - 1] + (fraction - level[i - 1])
                         * (t[i] - t[i - 1]) / (level[i] - level[i - 1]))
    return crossings[1] - crossings[0], sign


def single_crossing(time, wave, level, start, stop):
    inside = (time >= start) & (time <= stop)
    times, _ = signed_crossings(time[inside], wave[inside], level, equal_above=True)
    if times.size != 1:
        raise MeasureError(
            f"expected one crossing between {start * 1e12:.0f} and "
            f"{stop * 1e12:.0f} ps, found {times.size}")
    return times[0]


def switching_times(wave, rise_start, rise_stop, fall_start, fall_stop):
    """Input-to-pad delays and the dead time between the fixed legs' gates.

    pu_n and pd switch together. The dead time runs from the gate of the
    leg that turns off to the gate of the leg that turns on, both at half
    the supply; it is negative when both legs conduct.
    """
    time = wave["time"]
    half = float(np.median(wave["vdd"])) / 2
    out = {}
    for name, start, stop in (("rise", rise_start, rise_stop),
                              ("fall", fall_start, fall_stop)):
        at = {net: single_crossing(time, wave[net], half, start, stop)
              for net in ("pu_n", "pd", "gp", "gn", "pad")}
        out[f"delay_{name}_ps"] = at["pad"] - 0.5 * (at["pu_n"] + at["pd"])
        if name == "rise":
            out["dead_time_rise_ps"] = at["gp"] - at["gn"]
        else:
            out["dead_time_fall_ps"] = at["gn"] - at["gp"]
    return out


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_nets(code):
    return ["vdd" if bit else "0" for bit in code_bits(code)]


def dc_deck(header, cells):
    # Newton from the zero guess stalls on stacks that carry only leakage,
    # so the operating point goes straight to source stepping, and at
    # ss_cold that needs 1 Gohm from every node to ground as well. KLU keeps
    # the 128 slices from spending most of the run reordering the matrix.
    lines = [header, cells, "* resistance against code",
             ".options klu noopiter gminsteps=0 rshunt=1e9", "Vdd vdd 0 {vdd}",
             "Vhigh lvh 0 {%.6f*vdd}" % HIGH_FRACTION,
             "Vlow lvl 0 {%.6f*vdd}" % LOW_FRACTION]
    lets = []
    for code in range(CODES):
        nets = " ".join(code_nets(code))
        zeros = " ".join(["0"] * 6)
        lines.append(f"Xu{code} 0 0 {nets} {zeros} vdd padu{code} vdd 0 "
                     "driver_slice")
        lines.append(f"Vu{code} padu{code} lvh 0")
        lines.append(f"Xd{code} vdd vdd {zeros} {nets} vdd padd{code} vdd 0 "
                     "driver_slice")
        lines.append(f"Vd{code} padd{code} lvl 0")
        lets.append(f"let iu{code} = i(vu{code})")
        lets.append(f"let id{code} = -i(vd{code})")
        for leg in LEGS:
            lets.append(f"let xu{code}_{leg} = v(xu{code}.xp{leg})"
                        .replace("xpfix", "xp_fix"))
            lets.append(f"let xd{code}_{leg} = v(xd{code}.xn{leg})"
                        .replace("xnfix", "xn_fix"))
    lines += [".control", "op"] + lets
    names = [entry.split()[1] for entry in lets]
    for i in range(0, len(names), 16):
        lines.append("print " + " ".join(names[i:i + 16]))
    lines += ["let vhigh = v(lvh)", "let vlow = v(lvl)", "let vsupply = v(vdd)",
              "print vhigh vlow vsupply", "echo deck_finished_ok", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def bench_inverter(name, inp, out, fins):
    return [f"N{name}n {out} {inp} 0 0 nmos_lvt l=20n nfin={fins}",
            f"N{name}p {out} {inp} vbench vbench pmos_lvt l=20n "
            f"nfin={fins + fins // 3}"]


def tran_deck(header, cells, up_code, down_code, wave_path):
    """Whole driver at its codes, one rising and one falling edge."""
    up = " ".join(code_nets(up_code))
    down = " ".join(code_nets(down_code))
    lines = [header, cells, "* pad edges into the lane load", "Vdd vdd 0 {vdd}",
             "Vbench vbench 0 {vdd}", "Vterm vterm 0 {vdd/2}",
             "Vdata data 0 pwl(0 0 1500p 0 1520p {vdd} 3500p {vdd} 3520p 0)"]
    # data high sends a one: pu_n and pd both fall
    lines += bench_inverter("a1", "data", "data_b", 4)
    lines += bench_inverter("a2", "data_b", "sa", 8)
    lines += bench_inverter("a3", "sa", "pu_n", 16)
    lines += bench_inverter("b2", "data_b", "sb", 8)
    lines += bench_inverter("b3", "sb", "pd", 16)
    lines += [f"Xdut pu_n pd {up} {down} vdd pad vdd 0 driver",
              ".options noopiter gminsteps=0 rshunt=1e9",
              "Cpad pad 0 200f", "Rstub pad line 20",
              "Tline line 0 far 0 z0=62 td=500p",
              "Cfar far 0 200f", "Rterm far vterm 28",
              ".control", "tran 1p 4400p 0 2p",
              ngspice.wrdata_text(wave_path, "v(pad) v(far) i(vdd) v(pu_n) v(pd) "
                                  "v(xdut.xslices.gp_fix) v(xdut.xslices.gn_fix) v(vbench)"),
              "echo deck_finished_ok", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(corner, workdir):
    header, cells = ngspice.environment_inputs(corner, cells=["driver"])
    log = ngspice.run(dc_deck(header, cells), workdir, "driver_dc")
    values = ngspice.measures(log)
    vdd, high, low = ngspice.require(values, ["vsupply", "vhigh", "vlow"], "driver dc")
    results = {}
    codes = {}
    for side, level, drop in (("pullup", high, vdd - high), ("pulldown", low, low)):
        key = "iu" if side == "pullup" else "id"
        current = ngspice.require(values, [f"{key}{code}" for code in range(CODES)],
                                  "driver dc")
        ohms = resistance_table(np.full(CODES, drop), current)
        code, error = calibrated_code(ohms)
        codes[side] = code
        prefix = "xu" if side == "pullup" else "xd"
        bits = dict(zip(LEGS[1:], reversed(code_bits(code))))
        enabled = ["fix"] + [leg for leg in LEGS[1:] if bits[leg]]
        middle = ngspice.require(values, [f"{prefix}{code}_{leg}" for leg in enabled],
                                 "driver dc")
        supply = vdd if side == "pullup" else 0.0
        share = resistor_share(np.full(len(middle), supply), middle,
                               np.full(len(middle), level))
        results.update({
            f"driver_{side}_code": code,
            f"driver_{side}_ohm": ohms[code],
            f"driver_{side}_error_pct": error,
            f"driver_{side}_range_low": ohms[-1] / TARGET_OHM,
            f"driver_{side}_range_high": ohms[0] / TARGET_OHM,
            f"driver_{side}_step_pct": largest_step(ohms, code),
            f"driver_{side}_step_wide_pct": largest_step(ohms, code, WIDE_SPAN),
            f"driver_{side}_monotonic": int(is_monotonic(ohms)),
            f"driver_{side}_resistor_share_pct": share,
        })
        table = Path(workdir) / f"driver_{side}_ohms.txt"
        np.savetxt(table, ohms, fmt="%.3f")

    wave_path = Path(workdir) / "driver_tran.txt"
    ngspice.run(tran_deck(header, cells, codes["pullup"], codes["pulldown"],
                          wave_path.name), workdir, "driver_tran")
    wave = ngspice.read_wrdata(wave_path, ["time", "pad", "far", "idd", "pu_n",
                                           "pd", "gp", "gn", "vdd"])
    rise, sign_rise = edge_time(wave["time"], wave["pad"], 1.45e-9, 1.75e-9)
    fall, sign_fall = edge_time(wave["time"], wave["pad"], 3.45e-9, 3.75e-9)
    if sign_rise != 1 or sign_fall != -1:
        raise MeasureError("pad edges have the wrong direction")
    results["driver_edge_rise_ps"] = rise * 1e12
    results["driver_edge_fall_ps"] = fall * 1e12
    timing = switching_times(wave, 1.45e-9, 1.75e-9, 3.45e-9, 3.75e-9)
    results.update({f"driver_{name}": value * 1e12
                    for name, value in timing.items()})
    settled_high = (wave["time"] > 3.2e-9) & (wave["time"] < 3.45e-9)
    settled_low = (wave["time"] > 1.2e-9) & (wave["time"] < 1.45e-9)
    results["driver_pad_high_v"] = float(np.mean(wave["pad"][settled_high]))
    results["driver_pad_low_v"] = float(np.mean(wave["pad"][settled_low]))
    results["driver_supply_ma"] = -1e3 * float(np.mean(wave["idd"][settled_high]))
    return results


def main(argv=None):
    args = ngspice.bench_arguments(ngspice.bench_parser(__doc__, "/tmp/work_driver"), argv)
    return ngspice.report_figures(run, args, "driver")


if __name__ == "__main__":
    sys.exit(main())
