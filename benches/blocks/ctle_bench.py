# ----------------------------------------------------------------------------
# ctle_bench.py    AC response, common mode and current of the CTLE
# ----------------------------------------------------------------------------
"""AC and operating-point bench of the CTLE at one corner.

Run from the repository root:
    PYTHONPATH=. python3 benches/blocks/ctle_bench.py --corner tt
"""

import argparse
from pathlib import Path

import numpy as np

from benches import ngspice
from benches.measure import waveform

PAD_OHM = 28                # Thevenin of the centre-tap termination
VREF_OHM = 10e3             # ladder DAC output resistance, about
VREF_CAP = "1p"             # decoupling at the DAC output
LOW_HZ = 10e6               # taken as DC
PEAK_HZ = 4e9
STOP_HZ = 40e9

# input common mode of each copy; the second is the low end at the slow corners
CASES = {"nominal": 0.35, "low_cm": 0.33}


# ----------------------------------------------------------------------------
# Frequency-response measurement
# ----------------------------------------------------------------------------

def response_figures(freq, gain_db, low_hz, peak_hz):
    """DC gain, gain at peak_hz, peaking, largest gain and its frequency.

    gain_db is the magnitude in dB on an increasing frequency grid that must
    cover low_hz and peak_hz. The gains at low_hz and peak_hz are interpolated
    on a log-frequency axis.
    """
    freq, (gain_db,) = waveform(freq, gain_db)
    if freq.size < 3 or freq[0] <= 0:
        raise ValueError("response_figures: need three or more positive frequencies")
    if not (freq[0] <= low_hz < peak_hz <= freq[-1]):
        raise ValueError("response_figures: the grid does not cover the requested points")
    log_f = np.log10(freq)
    dc = float(np.interp(np.log10(low_hz), log_f, gain_db))
    at_peak = float(np.interp(np.log10(peak_hz), log_f, gain_db))
    k = int(np.argmax(gain_db))
    return {"dc_gain_db": dc, "gain_4ghz_db": at_peak, "peaking_db": at_peak - dc,
            "max_gain_db": float(gain_db[k]), "max_gain_ghz": float(freq[k] / 1e9)}


def dc_polarity(freq, real_part, low_hz):
    """+1 when the output follows the input at low_hz, -1 when it inverts.

    real_part is the real part of the transfer on the frequency grid. A value
    too small to carry a sign raises.
    """
    freq, (real_part,) = waveform(freq, real_part)
    if not freq[0] <= low_hz <= freq[-1]:
        raise ValueError("dc_polarity: the grid does not cover low_hz")
    value = float(np.interp(low_hz, freq, real_part))
    if abs(value) < 1e-3:
        raise ValueError(f"dc_polarity: real part {value:.3g} at {low_hz:g} Hz carries no sign")
    return 1 if value > 0 else -1


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def copy_text(name, level, enable):
    """One CTLE from the pad and vref sources, loaded by two slicers.

    Even and odd slicers sample on opposite clock phases, so one load is
    held in evaluation and the other in precharge.
    """
    return f"""
* {name}
vpad_{name}   spad_{name}  0  dc {level} ac 1
vref_{name}   sref_{name}  0  dc {level}
rpad_{name}   spad_{name}  pad_{name}   {PAD_OHM}
rref_{name}   sref_{name}  vref_{name}  {VREF_OHM:g}
cref_{name}   vref_{name}  0  {VREF_CAP}
vi_{name}     sup  vdd_{name}  0
x_{name}      pad_{name}  vref_{name}  outp_{name}  outn_{name}  {enable}  vdd_{name}  0  ctle
xse_{name}    outp_{name}  outn_{name}  sup  qe_{name}  qbe_{name}  sup  0  slicer
xso_{name}    outp_{name}  outn_{name}  0    qo_{name}  qbo_{name}  sup  0  slicer
"""


def deck_text(corner, data_path):
    header, cells = ngspice.environment_inputs(corner, cells=["ctle", "slicer"])
    copies = "".join(copy_text(name, level, "sup") for name, level in CASES.items())
    copies += copy_text("off", CASES["nominal"], "0")
    ops = " ".join(f"v(outp_{n}) v(outn_{n}) i(vi_{n})" for n in list(CASES) + ["off"])
    gains = " ".join(f"gain_{n} real_{n}" for n in CASES)
    lets = "\n".join(f"let gain_{n} = db(v(outp_{n}) - v(outn_{n}))\n"
                     f"let real_{n} = real(v(outp_{n}) - v(outn_{n}))" for n in CASES)
    caps = "\n".join(f"let cin_{n} = -imag(i(vpad_{n})) / (2 * pi * {PEAK_HZ:g})"
                     for n in CASES)
    return header + cells + f"""
* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

vsup  sup  0  {{vdd}}
{copies}
.control
op
print {ops}
ac dec 40 {LOW_HZ:g} {STOP_HZ:g}
{lets}
{ngspice.wrdata_text(data_path, gains)}
ac lin 1 {PEAK_HZ:g} {PEAK_HZ:g}
{caps}
print {" ".join(f"cin_{n}" for n in CASES)}
echo deck_finished_ok
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default="/tmp/work_ctle")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir)

    data = workdir / "ctle_ac.txt"
    log = ngspice.run(deck_text(args.corner, data.name), workdir, "ctle")
    columns = ["freq"]
    for name in CASES:
        columns += [name, "real_" + name]
    wave = ngspice.read_wrdata(data, columns)

    figures = {}
    for name in CASES:
        suffix = "" if name == "nominal" else "_" + name
        for key, value in response_figures(wave["freq"], wave[name], LOW_HZ, PEAK_HZ).items():
            figures[key + suffix] = value
        figures["dc_polarity" + suffix] = dc_polarity(wave["freq"], wave["real_" + name], LOW_HZ)
        outp = ngspice.printed(log, f"v(outp_{name})")
        outn = ngspice.printed(log, f"v(outn_{name})")
        figures["output_cm_v" + suffix] = (outp + outn) / 2
        figures["supply_ua" + suffix] = ngspice.printed(log, f"i(vi_{name})") * 1e6
        figures["pad_cap_ff" + suffix] = ngspice.printed(log, f"cin_{name}") * 1e15
    figures["supply_off_ua"] = ngspice.printed(log, "i(vi_off)") * 1e6
    figures["output_off_v"] = ngspice.printed(log, "v(outp_off)")

    ngspice.print_figures(figures)
    inverted = any(figures["dc_polarity" + s] < 0 for s in ("", "_low_cm"))
    return 1 if inverted else 0


if __name__ == "__main__":
    ngspice.run_main(main, "ctle_bench", 2)
