# ----------------------------------------------------------------------------
# serialiser_bench.py    serialiser and driver bits at the pad
# ----------------------------------------------------------------------------
"""Serialiser block bench.

The serialiser drives the transistor driver at code 32. The first deck sends
PRBS7 into the pad capacitor and the 48 ohm lane equivalent, and measures
the crossing spread, the pu_n and pd overlap, dips inside runs of equal
bits and wrong bits. The second deck drives the lossless line load and moves
the data edge across the capture window, one offset a word, and counts
wrong bits at each offset.
"""

import sys
from pathlib import Path

import numpy as np

from benches import ngspice
from benches.measure import MeasureError, sample, signed_crossings
from model.prbs import prbs7

UI = 125e-12
PERIOD = 4 * UI
FIRST_EDGE = 200e-12
LEAD_WORDS = 3
PRBS_WORDS = 32
SAFE_OFFSET = 250e-12
SWEEP_OFFSETS = 1e-12 * np.array([0, 10, 20, 30, 40, 50, 75, 100, 150, 200,
                                   250, 300, 350, 400, 425, 450, 460, 470,
                                   480, 490])
EDGE = 20e-12
CODE = 32
SOURCE_OHM = 200
MAX_LAG = 8


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def crossings(time, wave, level):
    """Times where wave crosses level, and +1 or -1 for rising or falling."""
    times, directions = signed_crossings(time, wave, level, equal_above=True)
    if times.size == 0:
        raise MeasureError("wave never crosses its level")
    return times, directions


def grid_residuals(times, ui=UI):
    """Offsets of crossing times from the best ui grid, centred on zero."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasureError("a grid needs at least two crossings")
    angle = 2 * np.pi * times / ui
    phase = np.angle(np.mean(np.exp(1j * angle))) * ui / (2 * np.pi)
    residual = (times - phase + ui / 2) % ui - ui / 2
    return residual - np.mean(residual)


def crossing_spread(times, directions, ui=UI):
    """Peak-to-peak spread of crossings, and mean rising minus falling."""
    directions = np.asarray(directions)
    residual = grid_residuals(times, ui)
    if not (np.any(directions > 0) and np.any(directions < 0)):
        raise MeasureError("the spread needs rising and falling crossings")
    skew = np.mean(residual[directions > 0]) - np.mean(residual[directions < 0])
    return float(np.ptp(residual)), float(skew)


def crowbar_margin(pull_up_n, pull_down, vdd):
    """Smallest distance in volts from both outputs being on at once.

    At every time point at least one of pull_up_n above vdd/2 and pull_down
    below vdd/2 must hold; the margin is the smallest amount by which the
    better of the two holds. A negative margin is an overlap.
    """
    pull_up_n = np.asarray(pull_up_n, dtype=float)
    pull_down = np.asarray(pull_down, dtype=float)
    if pull_up_n.size == 0 or pull_up_n.shape != pull_down.shape:
        raise MeasureError("crowbar check needs two matching waves")
    off = np.maximum(pull_up_n - vdd / 2, vdd / 2 - pull_down)
    return float(np.min(off))


def overlap_time(time, pull_up_n, pull_down, vdd):
    """Total time during which pull_up_n is low and pull_down is high."""
    time = np.asarray(time, dtype=float)
    both = (np.asarray(pull_up_n) < vdd / 2) & (np.asarray(pull_down) > vdd / 2)
    if time.shape != both.shape:
        raise MeasureError("overlap needs matching time and waves")
    step = np.diff(time)
    return float(np.sum(step[both[:-1] & both[1:]]))


def bit_centres(cross_times, start, stop, ui=UI):
    """Bit centre times between start and stop, half a ui from the crossings."""
    residual_phase = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(
        cross_times, dtype=float) / ui))) * ui / (2 * np.pi)
    first = residual_phase + ui / 2
    first += np.ceil((start - first) / ui) * ui
    return np.arange(first, stop, ui)


def sample_bits(time, wave, centres, level):
    if np.size(centres) == 0:
        raise MeasureError("no bit centres inside the waveform")
    return (sample(time, wave, centres) > level).astype(np.uint8)


def align_bits(received, sent, first_index, max_lag=MAX_LAG):
    """Latency in bits and wrong-bit flags of received against sent.

    received[0] is the pad bit centred at the time of sent[first_index];
    with a latency of lag bits it is compared with sent[first_index - lag].
    The lag with the fewest wrong bits wins.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.size == 0 or sent.size == 0:
        raise MeasureError("nothing to compare")
    best = None
    for lag in range(max_lag + 1):
        start = first_index - lag
        if start < 0:
            break
        count = min(received.size, sent.size - start)
        if count < received.size // 2:
            continue
        wrong = received[:count] != sent[start:start + count]
        if best is None or np.count_nonzero(wrong) < np.count_nonzero(best[1]):
            best = (lag, wrong)
    if best is None:
        raise MeasureError("received stream too short to align")
    return best


def run_dip(time, wave, centres, bits):
    """Largest glitch of the pad inside pairs of equal neighbour bits.

    Between the centres of two equal ones the pad must not fall below the
    lower of the two centre values, and between two zeros it must not rise
    above the higher; settling towards the level does not count.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    centres = np.asarray(centres, dtype=float)
    bits = np.asarray(bits)
    if centres.size != bits.size or centres.size < 2:
        raise MeasureError("dip needs one centre a bit")
    worst = 0.0
    pairs = 0
    for i in np.nonzero(bits[1:] == bits[:-1])[0]:
        inside = (time >= centres[i]) & (time <= centres[i + 1])
        ends = np.interp([centres[i], centres[i + 1]], time, wave)
        if not np.any(inside):
            raise MeasureError("no samples between two bit centres")
        if bits[i]:
            dip = np.min(ends) - np.min(wave[inside])
        else:
            dip = np.max(wave[inside]) - np.max(ends)
        worst = max(worst, float(dip))
        pairs += 1
    if pairs == 0:
        raise MeasureError("no equal neighbour bits in the pattern")
    return worst


def time_average(time, values):
    """Mean over time of a wave sampled at uneven time steps."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape or time[-1] <= time[0]:
        raise MeasureError("an average needs a wave over a time span")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def error_free_window(offsets, errors, period=PERIOD):
    """First and last offset of the longest error-free run (circular) and
    its span from the first to the last passing offset."""
    offsets = np.asarray(offsets, dtype=float)
    errors = np.asarray(errors)
    if offsets.size < 2 or offsets.shape != errors.shape:
        raise MeasureError("window needs one error count an offset")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must rise")
    good = errors == 0
    if not np.any(good):
        return None, None, 0.0
    if np.all(good):
        return offsets[0], offsets[-1], offsets[-1] - offsets[0]
    count = offsets.size
    start = int(np.nonzero(~good)[0][0])
    best = (0, None)
    run = 0
    for step in range(1, count + 1):
        i = (start + step) % count
        run = run + 1 if good[i] else 0
        if run > best[0]:
            best = (run, i)
    last = best[1]
    first = (last - best[0] + 1) % count
    span = (offsets[last] - offsets[first]) % period
    return offsets[first], offsets[last], span


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pwl(times_values):
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v}" for t, v in times_values) + ")"


def data_source(bits, offsets):
    """PWL points of one d input; word w appears at edge w-1 plus its offset."""
    points = [(0.0, "{%d*vdd}" % bits[0])]
    for w in range(1, len(bits)):
        if bits[w] == bits[w - 1]:
            continue
        t = FIRST_EDGE + (w - 1) * PERIOD + offsets[w]
        points += [(t - EDGE / 2, "{%d*vdd}" % bits[w - 1]),
                   (t + EDGE / 2, "{%d*vdd}" % bits[w])]
    return pwl(points)


def bench_pair(name, source, pin):
    """Bench-only inverter pair between a source and a block pin.

    The pair sits behind 200 ohm and carries wire loads, as the lane's bench
    buffers do. Driven straight from the ideal sources, the sweep deck
    stopped with a time step too small at a bench gate at two crossed corners.
    """
    return [f"R{name}s {source} {name}_g {SOURCE_OHM}",
            f"N{name}1n {name}_m {name}_g 0 0 nmos_lvt l=20n nfin=2",
            f"N{name}1p {name}_m {name}_g vb vb pmos_lvt l=20n nfin=3",
            f"N{name}2n {pin} {name}_m 0 0 nmos_lvt l=20n nfin=4",
            f"N{name}2p {pin} {name}_m vb vb pmos_lvt l=20n nfin=5",
            f"C{name}m {name}_m 0 {{wire*0.15f}}",
            f"C{name}o {pin} 0 {{wire*0.15f}}"]


def deck(header, cells, words, offsets, load, wave_path, stop, max_step):
    code_bits = " ".join("vdd" if (CODE >> b) & 1 else "0" for b in range(6))
    # No operating point is found at ss_cold, so the run starts from zero
    # with the supplies ramped over the first 100 ps, and the lead words let
    # the flip-flops and the line settle.
    ramp = "pwl(0 0 100p {%s})"
    lines = [header, cells, "* serialiser and driver",
             "Vs vdds 0 " + ramp % "vdd", "Vd vddd 0 " + ramp % "vdd",
             "Vb vb 0 " + ramp % "vdd", "Vt vterm 0 " + ramp % "vdd/2"]
    for k, phase in enumerate((0, 90, 180, 270)):
        delay = FIRST_EDGE + k * UI - EDGE / 2
        lines.append(f"Vck{phase} src_ck{phase} 0 pulse(0 {{vdd}} "
                     f"{delay * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
                     f"{(PERIOD / 2 - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.0f}p)")
        lines += bench_pair(f"c{phase}", f"src_ck{phase}", f"ck{phase}")
    for bit in range(4):
        lines.append(f"Vd{bit} src_d{bit} 0 "
                     + data_source([w[bit] for w in words], offsets))
        lines += bench_pair(f"d{bit}", f"src_d{bit}", f"d{bit}")
    lines += ["Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 pu_n pd vdds 0 serialiser",
              f"Xdrv pu_n pd {code_bits} {code_bits} vddd pad vddd 0 driver",
              "Cpad pad 0 200f", "Rstub pad line 20"]
    if load == "line":
        lines += ["Tline line 0 far 0 z0=62 td=500p", "Cfar far 0 200f",
                  "Rterm far vterm 28"]
    else:
        lines += ["Rterm line vterm 28"]
    lines += [".control",
              f"tran 1p {stop * 1e12:.0f}p 0 {max_step * 1e12:.1f}p uic",
              ngspice.wrdata_text(wave_path, "v(pad) v(pu_n) v(pd) v(xdrv.xslices.gp_fix) "
                                  "v(xdrv.xslices.gn_fix) i(vs) v(ck0) v(d0) v(vb) i(vd)"),
              "echo deck_finished_ok", ".endc", ".end"]
    return "\n".join(lines) + "\n"


WAVES = ["time", "pad", "pu_n", "pd", "gp", "gn", "iser", "ck0", "d0", "vdd",
         "idrv"]


def words_from_bits(bits):
    bits = np.asarray(bits)
    return [tuple(int(b) for b in bits[4 * w:4 * w + 4])
            for w in range(bits.size // 4)]


def pin_offsets(wave, vdd, data_edges, clock_edges):
    """Time at the pins from each ck0 rising edge to its test d0 edge.

    Both lists give the set times; the edges found within half a ui of them
    at the pins are used.
    """
    clock, direction = crossings(wave["time"], wave["ck0"], vdd / 2)
    clock = clock[direction > 0]
    data, _ = crossings(wave["time"], wave["d0"], vdd / 2)
    out = []
    for set_data, set_clock in zip(data_edges, clock_edges):
        near_data = data[np.abs(data - set_data) < UI / 2]
        near_clock = clock[np.abs(clock - set_clock) < UI / 2]
        if near_data.size != 1 or near_clock.size != 1:
            raise MeasureError(
                f"no single d0 or ck0 edge near {set_data * 1e12:.0f} ps")
        out.append(near_data[0] - near_clock[0])
    return np.array(out)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def sent_stream(words):
    return np.array([b for w in words for b in w], dtype=np.uint8)


def decode(wave, words, settle_words):
    """Pad bits from the settle word on, aligned with the bits sent.

    Returns the pad crossings and their directions, the bit centres, the
    received bits, the latency in bits, the wrong-bit flags and the index of
    the sent bit that the first received bit is compared with.
    """
    vdd = float(np.median(wave["vdd"]))
    start = FIRST_EDGE + settle_words * PERIOD
    cross, directions = crossings(wave["time"], wave["pad"], vdd / 2)
    centres = bit_centres(cross[cross > start], start, wave["time"][-1] - UI)
    received = sample_bits(wave["time"], wave["pad"], centres, vdd / 2)
    first = int(np.floor((centres[0] - FIRST_EDGE) / UI))
    lag, wrong = align_bits(received, sent_stream(words), first)
    return cross, directions, centres, received, lag, wrong, first - lag


def prbs_run(header, cells, workdir, count=PRBS_WORDS):
    words = words_from_bits(prbs7(4 * (LEAD_WORDS + count)))
    offsets = np.full(len(words), SAFE_OFFSET)
    stop = FIRST_EDGE + (len(words) + 2) * PERIOD
    path = Path(workdir) / "serialiser_prbs.txt"
    ngspice.run(deck(header, cells, words, offsets, "resistor", path.name, stop,
                     1e-12), workdir, "serialiser_prbs")
    wave = ngspice.read_wrdata(path, WAVES)
    vdd = float(np.median(wave["vdd"]))
    cross, directions, centres, received, lag, wrong, first = decode(
        wave, words, LEAD_WORDS)
    settled = wave["time"] > FIRST_EDGE + LEAD_WORDS * PERIOD
    late = cross > FIRST_EDGE + LEAD_WORDS * PERIOD
    spread, skew = crossing_spread(cross[late], directions[late])
    current = -time_average(wave["time"][settled], wave["iser"][settled])
    driver_current = -time_average(wave["time"][settled], wave["idrv"][settled])
    results = {
        "serialiser_bit_errors": int(np.count_nonzero(wrong)),
        "serialiser_bits_compared": int(wrong.size),
        "serialiser_ddj_ps": spread * 1e12,
        "serialiser_rise_fall_skew_ps": skew * 1e12,
        "serialiser_crowbar_margin_mv": 1e3 * crowbar_margin(
            wave["pu_n"][settled], wave["pd"][settled], vdd),
        "serialiser_overlap_ps": 1e12 * overlap_time(
            wave["time"][settled], wave["pu_n"][settled], wave["pd"][settled],
            vdd),
        "serialiser_gate_crowbar_margin_mv": 1e3 * crowbar_margin(
            wave["gp"][settled], wave["gn"][settled], vdd),
        "serialiser_run_dip_mv": 1e3 * run_dip(
            wave["time"], wave["pad"], centres, received),
        "serialiser_supply_ua": 1e6 * current,
        "serialiser_energy_fj_per_bit": 1e15 * current * vdd * UI,
        "serialiser_driver_supply_ma": 1e3 * driver_current,
    }
    return results, lag


def sweep_run(header, cells, workdir, offsets=SWEEP_OFFSETS):
    """Every test word is the complement of the word before it and arrives
    at its test offset after the ck0 edge that captures that word.

    A change soon after the edge spoils the word before it (hold), a change
    just ahead of the next edge spoils the word after it (setup), so each
    offset is charged with the wrong bits of one of its two words.
    """
    lead = words_from_bits(prbs7(4 * LEAD_WORDS, seed=0x35))
    words = list(lead)
    changes = [SAFE_OFFSET] * LEAD_WORDS
    for offset in offsets:
        words.append(tuple(1 - b for b in words[-1]))
        changes.append(offset)
    words += [tuple(1 - b for b in words[-1])] * 2
    changes += [SAFE_OFFSET] * 2
    stop = FIRST_EDGE + (len(words) + 2) * PERIOD
    path = Path(workdir) / "serialiser_sweep.txt"
    ngspice.run(deck(header, cells, words, np.array(changes), "line", path.name,
                     stop, 2e-12), workdir, "serialiser_sweep")
    wave = ngspice.read_wrdata(path, WAVES)
    vdd = float(np.median(wave["vdd"]))
    _, _, _, _, lag, wrong, first = decode(wave, words, LEAD_WORDS - 1)
    errors = []
    for i, offset in enumerate(offsets):
        word = LEAD_WORDS + i - 1 if offset < PERIOD / 2 else LEAD_WORDS + i
        bits = np.arange(4 * word, 4 * word + 4) - first
        if bits[0] < 0 or bits[-1] >= wrong.size:
            raise MeasureError("a test word fell outside the compared bits")
        errors.append(int(np.count_nonzero(wrong[bits])))
    clock_edges = [FIRST_EDGE + (LEAD_WORDS + i - 1) * PERIOD
                   for i in range(len(offsets))]
    data_edges = [edge + offset for edge, offset in zip(clock_edges, offsets)]
    measured = pin_offsets(wave, vdd, data_edges, clock_edges)
    end = 4 * (LEAD_WORDS + len(offsets)) - first
    total = int(np.count_nonzero(wrong[:end]))
    return np.array(errors), measured, total, lag


def run(corner, workdir):
    header, cells = ngspice.environment_inputs(
        corner, cells=["serialiser", "driver"])
    results, lag = prbs_run(header, cells, workdir)
    if results["serialiser_bits_compared"] < 127:
        raise MeasureError("fewer than 127 PRBS bits compared")
    errors, measured, total, sweep_lag = sweep_run(header, cells, workdir)
    if sweep_lag != lag:
        raise MeasureError(f"sweep locked at lag {sweep_lag}, PRBS at {lag}")
    first_ok, last_ok, span = error_free_window(measured, errors)
    if first_ok is None:
        raise MeasureError("no offset of the data edge was free of errors")
    results["serialiser_sweep_errors"] = total
    results["serialiser_window_ps"] = span * 1e12
    results["serialiser_window_first_ps"] = first_ok * 1e12
    results["serialiser_window_last_ps"] = last_ok * 1e12
    for i, (offset, count) in enumerate(zip(measured, errors)):
        results[f"serialiser_sweep{i:02d}_offset_ps"] = offset * 1e12
        results[f"serialiser_sweep{i:02d}_errors"] = int(count)
    return results


def main(argv=None):
    args = ngspice.bench_arguments(ngspice.bench_parser(__doc__, "/tmp/work_serialiser"), argv)
    return ngspice.report_figures(run, args, "serialiser")


if __name__ == "__main__":
    sys.exit(main())
