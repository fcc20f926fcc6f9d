# ----------------------------------------------------------------------------
# compensation.py    crosstalk compensation candidates on the model
# ----------------------------------------------------------------------------
"""Compares crosstalk compensation candidates at the slice's RX pads on the
model: capacitors between adjacent RX pads, and capacitors from each
neighbour's CTLE pad-branch output into the bit's own CTLE reference node.

    python3 -m model.compensation --corner ss_cold
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from benches import ngspice
from model import channel, characterise, prbs
from model.slice import Responses

UI = 125
SPAN = 40e-9
STEP = 1e-12
KEEP = int(characterise.STEP_KEEP_PS)
BITS = 140
LEAD = 40
ADVANCES = ((42, 85), (21, 106), (16, 64), (100, 27))
PAD_FARADS = (0.0, 300e-15, 500e-15, 600e-15, 800e-15, 1e-12)
REFERENCE = ((10e-15, 1000.0), (15e-15, 500.0), (20e-15, 500.0), (30e-15, 350.0))
AC_PROBES = ("outp_v", "outn_v", "ref_v")


class CompensationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reference-node candidate, small signal on transistors
# ----------------------------------------------------------------------------

def reference_deck(header, cells, farad, ohm, drive, compensated=True):
    """Three CTLEs (victim v, neighbours a and b), each with both slicers
    as load and its reference node fed from vref through ohm. A capacitor
    joins each neighbour's outn to the victim's reference node and the
    victim's outn to each neighbour's. The neighbours' far sides carry the
    same capacitor to ground. One pad carries the AC source."""
    lines = ["CTLE reference compensation, small signal", header, cells,
             ".options rshunt=1e9", "Vdd vdd 0 {vdd}", "Vvr vref 0 {vdd/2}"]
    for side in "vab":
        source = " ac 1" if side == drive else ""
        feed = f"{ohm:.6g}" if compensated else "1m"
        lines += [f"Vpad_{side} pad_{side} 0 dc {{vdd/2}}{source}",
                  f"Rref_{side} vref ref_{side} {feed}",
                  f"Xctle_{side} pad_{side} ref_{side} outp_{side} outn_{side} vdd vdd 0 ctle",
                  f"Xse_{side} outp_{side} outn_{side} 0 qe_{side} qbe_{side} vdd 0 slicer",
                  f"Xso_{side} outp_{side} outn_{side} 0 qo_{side} qbo_{side} vdd 0 slicer"]
    if compensated:
        value = f"{{{farad * 1e15:.6g}f*cscale}}"
        lines += [f"Cc_av outn_a ref_v {value}", f"Cc_bv outn_b ref_v {value}",
                  f"Cc_va outn_v ref_a {value}", f"Cc_vb outn_v ref_b {value}",
                  f"Cc_fa ref_a 0 {value}", f"Cc_fb ref_b 0 {value}",
                  f"Cc_oa outn_a 0 {value}", f"Cc_ob outn_b 0 {value}"]
    probes = " ".join(f"v({node})" for node in AC_PROBES)
    lines += [".control", "ac dec 40 1e6 5e11", f"wrdata ac.txt {probes}",
              f"echo {ngspice.DONE_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 * len(AC_PROBES):
        raise CompensationError(f"{path} does not hold {len(AC_PROBES)} complex vectors")
    return data[:, 0], {node: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
                        for k, node in enumerate(AC_PROBES)}


def reference_path(corner, farad, ohm, workdir):
    """Frequencies, the victim's through response with the compensation
    against without it, and the victim's reference node per volt on a
    neighbour's pad."""
    header, cells = ngspice.environment_inputs(corner)
    results = {}
    for name, drive, compensated in (("bare", "v", False), ("through", "v", True),
                                     ("reference", "a", True)):
        folder = Path(workdir) / name
        ngspice.run(reference_deck(header, cells, farad, ohm, drive, compensated),
                    folder, "ac")
        results[name] = read_ac(folder / "ac.txt")
    f = results["bare"][0]
    bare, through = (results[k][1]["outp_v"] - results[k][1]["outn_v"]
                     for k in ("bare", "through"))
    return f, through / bare, results["reference"][1]["ref_v"]


def on_grid(f_grid, f, values):
    """Complex response resampled on the transform's grid, zero above the
    sweep and real at DC."""
    out = np.interp(f_grid, f, values.real, left=values.real[0], right=0.0) \
        + 1j * np.interp(f_grid, f, values.imag, left=0.0, right=0.0)
    out[0] = out[0].real
    return out


# ----------------------------------------------------------------------------
# Responses at the slicer input
# ----------------------------------------------------------------------------

def candidate_responses(params, rx_coupling=0.0, reference=None):
    """Linear slicer-input pulse responses (through, neighbour) of the
    candidate, from the channel at the characterised driver and the
    characterised CTLE. reference holds (f, through ratio, reference pickup)
    from reference_path: the victim's input is its pad less its reference
    node, so a neighbour's pad reaches it through the channel's crosstalk
    less the pickup."""
    corner = params["corner"]
    terms = channel.Terminations(
        driver=params["channel"]["driver_ohm"], stub_resistor=characterise.STUB_OHM,
        termination=characterise.TERMINATION_OHM * corner["rscale"],
        pad=characterise.PAD_FARAD * corner["cscale"],
        rx_coupling=rx_coupling * corner["cscale"])
    dq, _ = channel.design()
    count = int(round(SPAN / STEP))
    f = np.arange(count // 2 + 1) / SPAN
    inside = f <= 100e9
    pulse = channel.Pulse(amplitude=1.0, start=characterise.SOURCE_START,
                          width=SPAN / 2, edge=characterise.SOURCE_EDGE)
    weight = pulse.spectrum(f) / STEP
    pads = {}
    for driven in (0, 1):
        rx = np.zeros((len(f), dq.lines), dtype=complex)
        _, rx[inside] = channel.pad_responses(dq, f[inside], terms, driven)
        pads[driven] = rx
    through, crosstalk = pads[1][:, 1], pads[0][:, 1]
    ratio = np.ones(len(f), dtype=complex)
    if reference is not None:
        f_ac, through_ratio, pickup = reference
        ratio = on_grid(f, f_ac, through_ratio)
        crosstalk = crosstalk - on_grid(f, f_ac, pickup) * pads[0][:, 0]
    gain = abs(channel.pad_responses(dq, [0.0], terms)[1][0, 1])
    steps = {"launch_ps": (characterise.SOURCE_START
                           + characterise.SOURCE_EDGE / 2) * 1e12}
    for name, spectrum in (("through", through), ("neighbour", crosstalk)):
        step = np.fft.irfft(spectrum * weight * ratio, n=count)
        steps[name] = (step[:KEEP] - step[0]) / gain
    _, through, neighbour = characterise.slicer_responses(
        steps, np.asarray(params["ctle"]["response"], dtype=float),
        params["ctle"]["grid_ps"])
    return through, neighbour


# ----------------------------------------------------------------------------
# Eyes
# ----------------------------------------------------------------------------

def superposed(through, neighbour, streams, high, low):
    """Linear slicer input on a 1 ps grid, bit n launched at n UI, for the
    victim's stream and any neighbour streams."""
    count = len(streams[0])
    out = np.zeros(count * UI + len(through))
    for k, bits in enumerate(streams):
        pulse = through if k == 0 else neighbour
        levels = np.where(np.asarray(bits) == 1, high, low)
        for n, level in enumerate(levels):
            out[n * UI:n * UI + len(pulse)] += level * pulse
    return out


def opening(level, bits, phases):
    """Lowest one and highest zero of the measured bits at each phase."""
    index = np.arange(LEAD, LEAD + BITS)
    values = level[index[None, :] * UI + phases[:, None]]
    ones = np.asarray(bits)[index] == 1
    return values[:, ones].min(axis=1), values[:, ~ones].max(axis=1)


def width_about(lowest_one, highest_zero, centre):
    """Span (UI) of phases about centre where every bit lies on its side
    of 0 V; none when the centre itself is closed."""
    good = (lowest_one > 0) & (highest_zero < 0)
    if not good[centre]:
        return 0.0
    first = last = centre
    while first > 0 and good[first - 1]:
        first -= 1
    while last < good.size - 1 and good[last + 1]:
        last += 1
    return (last - first) / UI


def eye_figures(params, through, neighbour):
    """Quiet eye over 0.5 UI at its best window, and the width with both
    neighbours switching about that window's centre, for each pair of
    neighbour advances; the bench's pair comes first."""
    responses = Responses(params)
    high, low = responses.swing(*params["driver"]["calibrated_codes"])
    total = LEAD + BITS + 30
    victim = prbs.prbs7(total)
    period = prbs.prbs7(prbs.PERIOD)
    peak = int(np.argmax(through))
    phases = np.arange(peak - UI, peak + UI)
    quiet = responses.static(superposed(through, neighbour, [victim], high, low))
    lowest_one, highest_zero = opening(quiet, victim, phases)
    inner = lowest_one - highest_zero
    half = UI // 4
    held = np.array([inner[max(0, k - half):k + half + 1].min()
                     for k in range(phases.size)])
    centre = int(np.argmax(held))
    figures = {"quiet_mv_over_half_ui": 1e3 * held[centre],
               "quiet_height_mv": 1e3 * inner.max(),
               "quiet_width_ui": width_about(lowest_one, highest_zero, centre),
               "crosstalk_peak_mv": 1e3 * np.abs(neighbour).max() * (high - low) / 2}
    widths = []
    for first, second in ADVANCES:
        streams = [victim, period[(np.arange(total) + first) % prbs.PERIOD],
                   period[(np.arange(total) + second) % prbs.PERIOD]]
        level = responses.static(superposed(through, neighbour, streams, high, low))
        widths.append(width_about(*opening(level, victim, phases), centre))
    figures["switching_width_ui"] = widths[0]
    figures["switching_width_worst_ui"] = min(widths)
    return figures


def far_end_pulse_mv(rx_coupling, cscale=1.0, rscale=1.0, driver=52.0):
    """Far-end crosstalk pulse at the RX pad of one neighbour's 0.7 V source
    pulse of one UI, as `python3 -m model.channel --write` gives it."""
    dq, _ = channel.design()
    terms = channel.Terminations(driver=driver, termination=28.0 * rscale,
                                 pad=200e-15 * cscale,
                                 rx_coupling=rx_coupling * cscale)
    _, _, rx = channel.exact_pulse_response(dq, channel.Pulse(), terminations=terms,
                                            driven=0)
    return 1e3 * np.abs(rx[:, 1]).max()


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.compensation",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--params", help="parameter file (default "
                                         "model/params/CORNER.json)")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    path = Path(args.params or characterise.PARAM_FOLDER / f"{args.corner}.json")
    params = json.loads(path.read_text())
    workdir = Path(args.workdir or f"/tmp/compensation_{args.corner}")
    rows = [(f"rx pads {farad * 1e15:.0f} fF", candidate_responses(params, farad))
            for farad in PAD_FARADS]
    for farad, ohm in REFERENCE:
        path_ac = reference_path(args.corner, farad, ohm,
                                 workdir / f"ref_{farad * 1e15:.0f}_{ohm:.0f}")
        rows.append((f"reference {farad * 1e15:.0f} fF {ohm:.0f} ohm",
                     candidate_responses(params, reference=path_ac)))
    print(f"corner {args.corner}, parameters {path}")
    print(f"{'candidate':28s} {'quiet/0.5UI mV':>14s} {'quiet h mV':>10s} "
          f"{'quiet w UI':>10s} {'xtalk mV':>8s} {'both w UI':>9s} {'worst UI':>8s}")
    print("far-end pulse at the RX pad, 0.7 V one-UI source pulse behind 52 ohm, "
          "nominal passives: " + ", ".join(
              f"{farad * 1e15:.0f} fF {far_end_pulse_mv(farad):.1f} mV"
              for farad in PAD_FARADS))
    for name, (through, neighbour) in rows:
        f = eye_figures(params, through, neighbour)
        print(f"{name:28s} {f['quiet_mv_over_half_ui']:14.1f} {f['quiet_height_mv']:10.1f} "
              f"{f['quiet_width_ui']:10.3f} {f['crosstalk_peak_mv']:8.1f} "
              f"{f['switching_width_ui']:9.3f} {f['switching_width_worst_ui']:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
