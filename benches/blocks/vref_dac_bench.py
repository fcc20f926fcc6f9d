# ----------------------------------------------------------------------------
# vref_dac_bench.py    linearity, ladder current and settling of vref_dac
# ----------------------------------------------------------------------------
"""DC transfer of all 64 codes and large-step settling of vref_dac.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/vref_dac_bench.py --corner tt
"""

import re
import sys
from pathlib import Path

import numpy as np

from benches import ngspice

CODES = 64
LOAD_CAP = "5f"          # CTLE reference gate and its route
SOURCE_OHM = 1000        # register output driving a code bit
ROUTE_CAP = "2f"         # code bit route
STEPS = [(0, 63), (63, 0), (31, 32), (32, 31)]
STEP_AT = 1e-9           # s
EDGE = 20e-12            # s
HOLD = 400e-9            # run after the step, s


def inl_dnl(volts):
    """End-point INL and DNL in LSB of a DAC's output for codes 0, 1, ..."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < 3:
        raise ValueError(f"inl_dnl: need one value a code, got shape {volts.shape}")
    if not np.all(np.isfinite(volts)):
        raise ValueError("inl_dnl: output holds NaN or inf")
    span = volts[-1] - volts[0]
    if span == 0:
        raise ValueError("inl_dnl: first and last codes give the same output")
    lsb = span / (volts.size - 1)
    line = volts[0] + lsb * np.arange(volts.size)
    inl = (volts - line) / lsb
    dnl = np.diff(volts) / lsb - 1.0
    return {"lsb": lsb, "inl": inl, "dnl": dnl,
            "monotonic": bool(np.all(np.diff(volts) * np.sign(span) > 0))}


def settling_time(time, value, start, final, band):
    """Time from `start` until `value` enters and stays within `band` of `final`.

    The record must run past `start`, and the value must end inside the
    band, or the settling is unknown and an error is raised.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("settling_time: time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("settling_time: waveform holds NaN or inf")
    if band <= 0:
        raise ValueError("settling_time: band must be positive")
    window = time >= start
    if not window.any() or time[-1] <= start:
        raise ValueError("settling_time: record ends before the step")
    t, v = time[window], value[window]
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise ValueError(f"settling_time: still {abs(v[-1] - final):.3g} off at "
                         "the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the crossing into the band after the last outside sample
    v0, v1 = abs(v[last] - final), abs(v[last + 1] - final)
    fraction = (v0 - band) / (v0 - v1) if v0 != v1 else 1.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return [(code >> bit) & 1 for bit in range(6)]


def supply_of(header):
    # the last definition wins, as it does in ngspice
    matches = re.findall(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", header, re.MULTILINE)
    if not matches:
        raise ngspice.SimulationError("corner header has no numeric vdd")
    return float(matches[-1])


def bench_drivers(sources):
    """Code bits through the register output's resistance, and the load."""
    lines = []
    for bit in range(6):
        lines += [sources[bit], f"Rsource{bit} in{bit} c{bit} {SOURCE_OHM}",
                  f"Croute{bit} c{bit} 0 {ROUTE_CAP}"]
    lines += ["vdac vdd_dac 0 {vdd}",
              "Xdac c0 c1 c2 c3 c4 c5 vref vdd_dac 0 vref_dac",
              f"Cload vref 0 {LOAD_CAP}"]
    return "\n".join(lines)


def dc_deck(header, cells, vdd):
    sources = [f"vin{bit} in{bit} 0 dc 0" for bit in range(6)]
    control = [".control", "set noaskquit"]
    for code in range(CODES):
        for bit, level in enumerate(code_bits(code)):
            control.append(f"alter vin{bit} dc = {vdd if level else 0.0}")
        control += ["op", f"let vref_{code} = v(vref)",
                    f"let ladder_{code} = -i(vdac)", f"print vref_{code} ladder_{code}"]
    control += ["echo deck_finished_ok", ".endc", ".end"]
    return header + cells + "\n" + bench_drivers(sources) + "\n" + "\n".join(control) + "\n"


def step_deck(header, cells, vdd, first, second, workdir):
    """One code step early in its own transient.

    The code bits come from PWL sources through a resistor, not from bench
    inverters. The output of a bench inverter stopped the solver with a time
    step too small on code edges, a fault of the kit's gate-current model.
    """
    sources = []
    for bit in range(6):
        before = vdd * code_bits(first)[bit]
        after = vdd * code_bits(second)[bit]
        sources.append(f"vin{bit} in{bit} 0 pwl(0 {before:.6g} {STEP_AT:.6g} {before:.6g} "
                       f"{STEP_AT + EDGE:.6g} {after:.6g})")
    stop = STEP_AT + HOLD
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 0.1n {stop:.6g} 0 0.5n",
               f"wrdata {workdir}/vref_step_{first}_{second}.dat v(vref)",
               "echo deck_finished_ok", ".endc", ".end"]
    return header + cells + "\n" + bench_drivers(sources) + "\n" + "\n".join(control) + "\n"


def measure(corner, workdir):
    workdir = Path(workdir)
    header, cells = ngspice.environment_inputs(corner, cells=["vref_dac"])
    vdd = supply_of(header)

    log = ngspice.run(dc_deck(header, cells, vdd), workdir, name=f"vref_dc_{corner}")
    values = ngspice.measures(log)
    volts = np.array(ngspice.require(values, [f"vref_{c}" for c in range(CODES)], "vref dc"))
    ladder = np.array(ngspice.require(values, [f"ladder_{c}" for c in range(CODES)], "vref dc"))
    linearity = inl_dnl(volts)

    band = 0.5 * linearity["lsb"]
    settle = {}
    for first, second in STEPS:
        name = f"vref_step_{first}_{second}"
        ngspice.run(step_deck(header, cells, vdd, first, second, workdir), workdir,
                    name=f"{name}_{corner}")
        wave = ngspice.read_wrdata(workdir / f"{name}.dat", ["time", "vref"])
        settle[(first, second)] = settling_time(wave["time"], wave["vref"], STEP_AT,
                                                volts[second], band)

    figures = {
        "vref_code0_frac": volts[0] / vdd,
        "vref_code63_frac": volts[-1] / vdd,
        "lsb_pct_vdd": 100 * linearity["lsb"] / vdd,
        "inl_max_lsb": float(np.max(np.abs(linearity["inl"]))),
        "dnl_max_lsb": float(np.max(np.abs(linearity["dnl"]))),
        "monotonic": 1.0 if linearity["monotonic"] else 0.0,
        "ladder_current_ua": 1e6 * float(np.max(ladder)),
    }
    for (first, second), seconds in settle.items():
        figures[f"settle_{first}_to_{second}_ns"] = seconds * 1e9
    figures["settle_worst_ns"] = max(settle.values()) * 1e9
    return figures


def main(argv=None):
    parser = ngspice.bench_parser(__doc__.splitlines()[0], "/tmp/work_vref_dac")
    return ngspice.report_figures(measure, ngspice.bench_arguments(parser, argv), "vref_dac")


if __name__ == "__main__":
    sys.exit(main())
