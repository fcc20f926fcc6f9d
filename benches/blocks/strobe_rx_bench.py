# ----------------------------------------------------------------------------
# strobe_rx_bench.py    delay, duty cycle and offset sensitivity of strobe_rx
# ----------------------------------------------------------------------------
"""Transient bench of the DQS receiver at one corner.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/strobe_rx_bench.py --corner tt
"""

import os
from pathlib import Path

import numpy as np

from benches import ngspice
from benches.measure import crossings, duty_cycle, edge_delays

FREQUENCY = 4e9             # DQS, Hz
LEG_AMPLITUDE = 0.061       # source amplitude a leg, about 60 mV at the pad
SOURCE_OHM = 28             # Thevenin of the centre-tap termination
PAD_CAP = "200f"            # pad and ESD
OFFSET = 0.002              # differential input offset for the sensitivity case
TREE_WIRE = "20f"           # strobe tree wire at wire = 1
DESKEW_INPUTS = 8           # one deskew line a bit
DESKEW_INPUT_NFIN = (4, 4)  # nmos, pmos fins of the deskew input inverter
EN_RISE = 0.5e-9            # en is low before this
WINDOW = (2.0e-9, 4.0e-9)   # measured window, eight periods
STOP = 4.1e-9

# input common mode and differential offset of each copy
CASES = {
    "nominal": (0.35, 0.0),
    "offset": (0.35, OFFSET),
    "cm_low": (0.33, 0.0),
    "cm_high": (0.37, 0.0),
}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def copy_text(name, vcm, offset):
    """One receiver with its sources, pads and tree load."""
    n_fins, p_fins = DESKEW_INPUT_NFIN
    amplitude = LEG_AMPLITUDE
    lines = [
        f"* {name}",
        f"vp_{name}  sp_{name}  0  sin({vcm + offset / 2} {amplitude} {FREQUENCY:g})",
        f"vn_{name}  sn_{name}  0  sin({vcm - offset / 2} {-amplitude} {FREQUENCY:g})",
        f"rp_{name}  sp_{name}  p_{name}  {SOURCE_OHM}",
        f"rn_{name}  sn_{name}  n_{name}  {SOURCE_OHM}",
        f"cp_{name}  p_{name}  0  {PAD_CAP}",
        f"cn_{name}  n_{name}  0  {PAD_CAP}",
        f"vi_{name}  sup  vdd_{name}  0",
        f"x_{name}  p_{name}  n_{name}  en  clk_{name}  vdd_{name}  0  strobe_rx",
        f"ct_{name}  clk_{name}  0  {{wire*{TREE_WIRE}}}",
    ]
    for k in range(DESKEW_INPUTS):
        lines += [
            f"nld{k}n_{name}  ld{k}_{name}  clk_{name}  0    0    nmos_lvt l=20n nfin={n_fins}",
            f"nld{k}p_{name}  ld{k}_{name}  clk_{name}  sup  sup  pmos_lvt l=20n nfin={p_fins}",
            f"cld{k}_{name}  ld{k}_{name}  0  1f",
        ]
    return "\n".join(lines)


def deck_text(corner, data_path):
    header, cells = ngspice.environment_inputs(corner, cells=["strobe_rx"])
    copies = "\n\n".join(copy_text(name, *case) for name, case in CASES.items())
    vectors = " ".join(f"v(p_{n}) v(n_{n}) v(clk_{n})" for n in CASES)
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

vsup  sup  0  {{vdd}}

* en through a bench inverter pair
ven   en_src  0  pulse(0 {{vdd}} {EN_RISE * 0.8:g} 20p 20p 1 2)
nenn1 en_b  en_src  0    0    nmos_lvt l=20n nfin=4
nenp1 en_b  en_src  sup  sup  pmos_lvt l=20n nfin=4
nenn2 en    en_b    0    0    nmos_lvt l=20n nfin=4
nenp2 en    en_b    sup  sup  pmos_lvt l=20n nfin=4

{copies}

.control
tran 0.5p {STOP:g} 0 0.5p
{ngspice.wrdata_text(data_path, vectors + " i(vi_nominal)")}
echo deck_finished_ok
.endc
.end
"""


def input_cap_deck(corner):
    """Small-signal capacitance into dqs_p at 4 GHz, balanced input, en high."""
    header, cells = ngspice.environment_inputs(corner, cells=["strobe_rx"])
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Input capacitance
* ----------------------------------------------------------------------------

vsup  sup  0  {{vdd}}
ven   en   0  {{vdd}}
vp    p    0  dc 0.35 ac 1
vn    n    0  dc 0.35
x1    p  n  en  clk  sup  0  strobe_rx
ct    clk  0  {{wire*{TREE_WIRE}}}

.control
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let cin = -imag(i(vp)) / (2 * pi * {FREQUENCY:g})
print cin
echo deck_finished_ok
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def case_figures(time, pad_p, pad_n, clk, vdd):
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    t, diff, out = time[inside], (pad_p - pad_n)[inside], clk[inside]
    in_rise = crossings(t, diff, 0.0, True)
    in_fall = crossings(t, diff, 0.0, False)
    out_rise = crossings(t, out, vdd / 2, True)
    out_fall = crossings(t, out, vdd / 2, False)
    period = 1 / FREQUENCY
    delay_rise = edge_delays(in_rise[:-1], out_rise, period)
    delay_fall = edge_delays(in_fall[:-1], out_fall, period)
    return {
        "delay_rise_ps": float(np.mean(delay_rise)) * 1e12,
        "delay_fall_ps": float(np.mean(delay_fall)) * 1e12,
        "duty_pct": duty_cycle(out_rise, out_fall) * 100,
        "pad_swing_mvpp": float(np.ptp(pad_p[inside])) * 1e3,
    }


def main(argv=None):
    parser = ngspice.bench_parser(__doc__, "/tmp/work_strobe_rx",
                                  os.environ.get("SIGNOFF_CORNER", "tt"))
    args = ngspice.bench_arguments(parser, argv)

    workdir = Path(args.workdir) / args.corner
    data = workdir / "strobe_rx.dat"
    if data.exists():
        data.unlink()
    vdd = ngspice.corner_params(args.corner)["vdd"]
    ngspice.run(deck_text(args.corner, data.name), workdir, "strobe_rx")

    names = ["time"]
    for n in CASES:
        names += [f"p_{n}", f"n_{n}", f"clk_{n}"]
    wave = ngspice.read_wrdata(data, names + ["supply"])
    time = wave["time"]

    figures = {}
    per_case = {}
    for n in CASES:
        per_case[n] = case_figures(time, wave[f"p_{n}"], wave[f"n_{n}"],
                                   wave[f"clk_{n}"], vdd)
    nominal = per_case["nominal"]
    figures["delay_rise_ps"] = nominal["delay_rise_ps"]
    figures["delay_fall_ps"] = nominal["delay_fall_ps"]
    figures["delay_ps"] = max(nominal["delay_rise_ps"], nominal["delay_fall_ps"])
    figures["duty_pct"] = nominal["duty_pct"]
    figures["pad_swing_mvpp"] = nominal["pad_swing_mvpp"]

    shift = (per_case["offset"]["duty_pct"] - nominal["duty_pct"]) / 100 / FREQUENCY
    figures["duty_shift_ps_per_mv"] = shift * 1e12 / (OFFSET * 1e3)

    for n in ("cm_low", "cm_high"):
        figures[f"{n}_delay_ps"] = max(per_case[n]["delay_rise_ps"],
                                       per_case[n]["delay_fall_ps"])
        figures[f"{n}_duty_pct"] = per_case[n]["duty_pct"]

    before_en = time < EN_RISE * 0.8
    settled_off = (time > EN_RISE * 0.4) & before_en
    figures["clk_max_en_low_mv"] = float(np.max(wave["clk_nominal"][before_en])) * 1e3
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    figures["supply_ua"] = float(np.mean(wave["supply"][inside])) * 1e6
    figures["supply_en_low_ua"] = float(np.mean(wave["supply"][settled_off])) * 1e6

    log = ngspice.run(input_cap_deck(args.corner), workdir, "strobe_rx_cin")
    figures["cin_dqs_ff"] = ngspice.input_capacitance(log) * 1e15

    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    ngspice.run_main(main, "strobe_rx_bench", 1)
