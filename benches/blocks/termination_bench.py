# ----------------------------------------------------------------------------
# termination_bench.py    Thevenin, switch share and leakage of termination
# ----------------------------------------------------------------------------
"""DC and small-signal bench of the centre-tap termination at one corner.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/termination_bench.py --corner tt
"""

import math
import sys

from benches import ngspice

SWING = 0.1             # pad excursion about vdd/2 at the receiver, V
FREQUENCY = 4e9         # Nyquist of 8 Gb/s, Hz


def thevenin(v_low, i_low, v_high, i_high):
    """Thevenin resistance and voltage of a one-port from two DC points.

    Currents flow from the source into the port. Returns (ohm, V).
    """
    values = (v_low, i_low, v_high, i_high)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise ValueError(f"thevenin: non-numeric or non-finite input {values}")
    if v_high == v_low:
        raise ValueError("thevenin: the two port voltages are equal")
    if i_high == i_low:
        raise ValueError("thevenin: the port current does not change")
    resistance = (v_high - v_low) / (i_high - i_low)
    if resistance <= 0:
        raise ValueError(f"thevenin: resistance {resistance} ohm is not positive")
    voltage = v_low - i_low * resistance
    return resistance, voltage


def switch_share(v_pad, v_leg, v_rail):
    """Fraction of a leg's voltage that falls across its switch.

    The leg runs from the pad through the resistor to v_leg and through the
    switch to the rail.
    """
    values = (v_pad, v_leg, v_rail)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise ValueError(f"switch_share: non-numeric or non-finite input {values}")
    if v_pad == v_rail:
        raise ValueError("switch_share: no voltage across the leg")
    share = (v_leg - v_rail) / (v_pad - v_rail)
    if not 0 <= share <= 1:
        raise ValueError(f"switch_share: {share} lies outside 0..1, "
                         "the leg node is not between pad and rail")
    return share


def nodesets():
    lines = []
    for name in ["xlo", "xhi", "xop", "xac", "xen1"]:
        lines.append(f".nodeset v({name}.en_n)=0 v({name}.gate_n)={{vdd}} "
                     f"v({name}.gate_p)=0")
    for name, pad in [("xolo", "vlow"), ("xomi", "vdd/2"), ("xohi", "vhigh"),
                      ("xen0", "vdd/2")]:
        lines.append(f".nodeset v({name}.en_n)={{vdd}} v({name}.gate_n)=0 "
                     f"v({name}.gate_p)={{vdd}} v({name}.leg_up)={{{pad}}} "
                     f"v({name}.leg_down)={{{pad}}}")
    lines.append(".nodeset v(en_on)={vdd} v(en_off)=0")
    return "\n".join(lines)


def deck_text(corner):
    header, cells = ngspice.environment_inputs(corner, cells=["termination"])
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.param vlow={{vdd/2-{SWING}}} vhigh={{vdd/2+{SWING}}}

* enable levels through a bench inverter
vsup   sup   0  {{vdd}}
vzero  zero  0  0
Nbp1   en_on  zero sup sup pmos_lvt l=20n nfin=4
Nbn1   en_on  zero 0   0   nmos_lvt l=20n nfin=4
Nbp0   en_off sup  sup sup pmos_lvt l=20n nfin=4
Nbn0   en_off sup  0   0   nmos_lvt l=20n nfin=4

* on, pad forced low, high and left open
vdd_lo  vdd_lo  0 {{vdd}}
vdd_hi  vdd_hi  0 {{vdd}}
vdd_op  vdd_op  0 {{vdd}}
vpad_lo pad_lo  0 {{vlow}}
vpad_hi pad_hi  0 {{vhigh}}
Xlo pad_lo en_on vdd_lo 0 termination
Xhi pad_hi en_on vdd_hi 0 termination
Xop pad_op en_on vdd_op 0 termination

* off, pad forced low, middle and high
vpad_olo opad_lo 0 {{vlow}}
vpad_omi opad_mi 0 {{vdd/2}}
vpad_ohi opad_hi 0 {{vhigh}}
Xolo opad_lo en_off sup 0 termination
Xomi opad_mi en_off sup 0 termination
Xohi opad_hi en_off sup 0 termination

* small-signal pad and enable loads
vpad_ac pad_ac 0 dc {{vdd/2}} ac 1
Xac pad_ac en_on sup 0 termination
ven_lo  en_lo 0 dc 0 ac 1
ven_hi  en_hi 0 dc {{vdd}} ac 1
vpad_e0 pad_e0 0 {{vdd/2}}
vpad_e1 pad_e1 0 {{vdd/2}}
Xen0 pad_e0 en_lo sup 0 termination
Xen1 pad_e1 en_hi sup 0 termination

* Nodesets on the enable chains and on the floating legs of the disabled
* copies, because without them gmin stepping met a singular matrix at ss.
* Newton from the nodesets needs more than the default 100 iterations at
* ss_cold with the wider switches, and its gmin-stepping fallback meets the
* same singular matrix.
{nodesets()}
.options itl1=300

.control
op
let pad_lo_v     = v(pad_lo)
let pad_hi_v     = v(pad_hi)
let pad_lo_i     = -i(vpad_lo)
let pad_hi_i     = -i(vpad_hi)
let open_v       = v(pad_op)
let supply_a     = -i(vdd_op)
let lo_up_v      = v(xlo.leg_up)
let lo_down_v    = v(xlo.leg_down)
let hi_up_v      = v(xhi.leg_up)
let hi_down_v    = v(xhi.leg_down)
let vdd_v        = v(sup)
let off_lo_i     = -i(vpad_olo)
let off_mi_i     = -i(vpad_omi)
let off_hi_i     = -i(vpad_ohi)
print pad_lo_v pad_hi_v pad_lo_i pad_hi_i open_v supply_a
print lo_up_v lo_down_v hi_up_v hi_down_v vdd_v
print off_lo_i off_mi_i off_hi_i
ac lin 1 {FREQUENCY} {FREQUENCY}
let pad_cap_f    = -imag(i(vpad_ac))/(2*pi*{FREQUENCY})
let pad_res_ohm  = 1/real(-i(vpad_ac))
let en_lo_cap_f  = -imag(i(ven_lo))/(2*pi*{FREQUENCY})
let en_hi_cap_f  = -imag(i(ven_hi))/(2*pi*{FREQUENCY})
print pad_cap_f pad_res_ohm en_lo_cap_f en_hi_cap_f
echo deck_finished_ok
.endc
.end
"""


def measure(corner, workdir):
    log = ngspice.run(deck_text(corner), workdir, name=f"termination_{corner}")
    values = ngspice.measures(log)
    (pad_lo, pad_hi, i_lo, i_hi, open_v, supply, lo_up, lo_down, hi_up, hi_down,
     vdd, off_lo, off_mi, off_hi, pad_cap, pad_res, en_lo_cap, en_hi_cap) = ngspice.require(
        values, ["pad_lo_v", "pad_hi_v", "pad_lo_i", "pad_hi_i", "open_v",
                 "supply_a", "lo_up_v", "lo_down_v", "hi_up_v", "hi_down_v",
                 "vdd_v", "off_lo_i", "off_mi_i", "off_hi_i", "pad_cap_f",
                 "pad_res_ohm", "en_lo_cap_f", "en_hi_cap_f"], f"termination {corner}")

    resistance, voltage = thevenin(pad_lo, i_lo, pad_hi, i_hi)
    shares_up = [switch_share(pad_lo, lo_up, vdd), switch_share(pad_hi, hi_up, vdd)]
    shares_down = [switch_share(pad_lo, lo_down, 0.0),
                   switch_share(pad_hi, hi_down, 0.0)]
    return {
        "rth_ohm": resistance,
        "vth_v": voltage,
        "vth_from_half_vdd_mv": (voltage - vdd / 2) * 1e3,
        "open_pad_v": open_v,
        "switch_share_up_pct": 100 * max(shares_up),
        "switch_share_down_pct": 100 * max(shares_down),
        "switch_share_pct": 100 * max(shares_up + shares_down),
        "supply_on_ma": supply * 1e3,
        "off_leakage_ua": 1e6 * max(abs(off_lo), abs(off_mi), abs(off_hi)),
        "pad_cap_ff": pad_cap * 1e15,
        "pad_shunt_ohm_at_4ghz": pad_res,
        "en_cap_ff": 1e15 * max(en_lo_cap, en_hi_cap),
    }


def main(argv=None):
    parser = ngspice.bench_parser(__doc__.splitlines()[0], "/tmp/work_termination")
    return ngspice.report_figures(measure, ngspice.bench_arguments(parser, argv), "termination")


if __name__ == "__main__":
    sys.exit(main())
