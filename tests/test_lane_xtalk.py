# ----------------------------------------------------------------------------
# test_lane_xtalk.py    crosstalk bench streams, pad check and eye width
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import lane
from model import eye, margin, prbs
from model.slice import PINS

from tests.test_model_slice import synthetic_params

UI = lane.UI
VDD = 0.7
STEP = 0.25e-12
SWING = 0.1
EDGE = 40e-12
FIRST = 1e-9


def nrz(bits, boundaries=None, high=SWING, low=-SWING, edge=EDGE):
    """NRZ wave with linear edges of `edge` centred on the bit boundaries.

    Bit n is centred at FIRST + n UI. boundaries maps n to the time of the
    boundary that ends bit n - 1 and starts bit n, in place of mid-way.
    """
    boundaries = boundaries or {}
    levels = np.where(np.asarray(bits) > 0, high, low)
    points = [(FIRST - UI, levels[0])]
    for n in range(1, len(bits)):
        at = boundaries.get(n, FIRST + (n - 0.5) * UI)
        points += [(at - edge / 2, levels[n - 1]), (at + edge / 2, levels[n])]
    points.append((FIRST + len(bits) * UI, levels[-1]))
    time = np.arange(FIRST - UI, FIRST + len(bits) * UI, STEP)
    times, values = zip(*points)
    return time, np.interp(time, times, values)


BITS = prbs.prbs7(60)
CENTRES = FIRST + UI * np.arange(BITS.size)


def inner(bits):
    """Instants and bits with one bit dropped at each end, so the fold
    stays inside the wave."""
    return CENTRES[1:-1], bits[1:-1]


# ----------------------------------------------------------------------------
# Width about the instant
# ----------------------------------------------------------------------------

def test_clean_eye_is_one_ui_at_the_crossing_level():
    time, volts = nrz(BITS)
    instants, truth = inner(BITS)
    width = lane.width_about_instant(time, volts, instants, truth, UI)
    assert width["eye_width_ui"] == pytest.approx(1.0, abs=2e-3)
    assert width["left_ps"] == pytest.approx(-62.5, abs=0.2)
    assert width["right_ps"] == pytest.approx(62.5, abs=0.2)


def test_threshold_off_the_crossing_narrows_by_the_edge_share():
    # each edge crosses 20 mV of a 200 mV swing 4 ps late on its own side
    time, volts = nrz(BITS)
    instants, truth = inner(BITS)
    width = lane.width_about_instant(time, volts, instants, truth, UI,
                                     threshold=0.02)
    assert width["eye_width_ui"] == pytest.approx(117e-12 / UI, abs=2e-3)
    assert width["left_ps"] == pytest.approx(-58.5, abs=0.2)
    assert width["right_ps"] == pytest.approx(58.5, abs=0.2)


def test_late_instant_moves_both_edges_earlier():
    time, volts = nrz(BITS)
    instants, truth = inner(BITS)
    width = lane.width_about_instant(time, volts, instants + 10e-12, truth, UI,
                                     threshold=0.02)
    assert width["left_ps"] == pytest.approx(-68.5, abs=0.2)
    assert width["right_ps"] == pytest.approx(48.5, abs=0.2)
    assert width["eye_width_ui"] == pytest.approx(117e-12 / UI, abs=2e-3)


def one_then_zero(bits, after=5):
    return next(n for n in range(after, bits.size - 1)
                if bits[n] == 1 and bits[n + 1] == 0)


def zero_after_one(bits, after=5):
    return next(n for n in range(after, bits.size)
                if bits[n] == 0 and bits[n - 1] == 1)


@pytest.mark.parametrize("early_first", [True, False])
def test_worst_bits_set_each_edge_in_either_order(early_first):
    # one '1' falls through 0 V 30 ps after its centre and one '0' rises
    # out of the preceding '1' only 20 ps before its centre
    if early_first:
        falls = one_then_zero(BITS, 5)
        rises = zero_after_one(BITS, 40)
    else:
        rises = zero_after_one(BITS, 5)
        falls = one_then_zero(BITS, 40)
    boundaries = {falls + 1: CENTRES[falls] + 30e-12,
                  rises: CENTRES[rises] - 20e-12}
    time, volts = nrz(BITS, boundaries)
    instants, truth = inner(BITS)
    width = lane.width_about_instant(time, volts, instants, truth, UI)
    assert width["left_ps"] == pytest.approx(-20.0, abs=0.2)
    assert width["right_ps"] == pytest.approx(30.0, abs=0.2)
    assert width["eye_width_ui"] == pytest.approx(50e-12 / UI, abs=2e-3)


def test_eye_closed_at_the_instant_has_no_width():
    # the instants sit on the crossings, where half the bits are wrong
    time, volts = nrz(BITS)
    instants, truth = inner(BITS)
    width = lane.width_about_instant(time, volts, instants + UI / 2, truth, UI)
    assert width == {"eye_width_ui": 0.0, "left_ps": None, "right_ps": None}


def test_wrong_truth_closes_the_eye():
    time, volts = nrz(BITS)
    instants, truth = inner(BITS)
    wrong = truth.copy()
    wrong[10] ^= 1
    width = lane.width_about_instant(time, volts, instants, wrong, UI)
    assert width["eye_width_ui"] == 0.0


def test_width_rejects_bad_input():
    time, volts = nrz(BITS)
    instants, truth = inner(BITS)
    broken = volts.copy()
    broken[500] = np.nan
    with pytest.raises(eye.EyeError, match="NaN"):
        lane.width_about_instant(time, broken, instants, truth, UI)
    with pytest.raises(eye.EyeError, match="other than 0 and 1"):
        lane.width_about_instant(time, volts, instants, truth * 2, UI)
    with pytest.raises(eye.EyeError, match="one true bit"):
        lane.width_about_instant(time, volts, instants[:-1], truth, UI)
    with pytest.raises(eye.EyeError, match="not increasing"):
        lane.width_about_instant(time[::-1], volts, instants, truth, UI)
    with pytest.raises(eye.EyeError, match="outside the waveform"):
        lane.width_about_instant(time, volts, CENTRES, BITS, UI)
    with pytest.raises(eye.EyeError, match="odd count"):
        lane.width_about_instant(time, volts, instants, truth, UI, points=512)


# ----------------------------------------------------------------------------
# Neighbour streams and the pad check
# ----------------------------------------------------------------------------

def test_neighbours_send_the_lane_pattern_advanced():
    count = 160
    victim = prbs.prbs7(count)
    streams = lane.neighbour_streams(count)
    assert set(streams) == {"n0", "n2"}
    period = prbs.prbs7(prbs.PERIOD)
    for prefix, shift in lane.NEIGHBOUR_SHIFTS.items():
        stream = streams[prefix]
        assert stream.size == count
        assert np.array_equal(stream, period[(np.arange(count) + shift) % 127])
    # unrelated to the lane and to each other, even inverted
    for a, b in ((victim, streams["n0"]), (victim, streams["n2"]),
                 (streams["n0"], streams["n2"])):
        agree = np.mean(a == b)
        assert 0.3 < agree < 0.7


def pad_wave(streams, lead=3e-9, stop=22e-9):
    """TX pads about VDD / 2, bit n centred at lead + n UI."""
    time = np.arange(0, stop, 1e-12)
    wave = {"time": time}
    for net, bits in streams.items():
        levels = np.where(np.asarray(bits) > 0, VDD / 2 + 0.15, VDD / 2 - 0.15)
        centres = lead + UI * np.arange(len(bits))
        wave[f"v_{net}"] = np.interp(time, centres, levels)
    return wave


def stated_pads(count=170):
    streams = lane.neighbour_streams(count)
    return {"tx_pad1": prbs.prbs7(count), "tx_pad0": streams["n0"],
            "tx_pad2": streams["n2"]}


def test_pad_check_reads_the_stated_shifts():
    wave = pad_wave(stated_pads())
    lags = lane.check_neighbours(wave, VDD, 3.5e-9, 21e-9)
    assert lags == {"n0": 42, "n2": 85}


def test_pad_check_catches_swapped_neighbours():
    pads = stated_pads()
    pads["tx_pad0"], pads["tx_pad2"] = pads["tx_pad2"], pads["tx_pad0"]
    with pytest.raises(lane.BenchError, match="85 bits ahead"):
        lane.check_neighbours(pad_wave(pads), VDD, 3.5e-9, 21e-9)


def test_pad_check_catches_a_quiet_neighbour():
    pads = stated_pads()
    pads["tx_pad2"] = np.ones_like(pads["tx_pad2"])
    with pytest.raises(lane.BenchError, match="tx_pad2 sent"):
        lane.check_neighbours(pad_wave(pads), VDD, 3.5e-9, 21e-9)


def test_pad_check_catches_one_wrong_bit():
    pads = stated_pads()
    pads["tx_pad0"] = pads["tx_pad0"].copy()
    pads["tx_pad0"][60] ^= 1
    with pytest.raises(lane.BenchError, match="tx_pad0 sent 1 of"):
        lane.check_neighbours(pad_wave(pads), VDD, 3.5e-9, 21e-9)


def test_pad_check_needs_the_probes_and_enough_bits():
    wave = pad_wave(stated_pads())
    del wave["v_tx_pad2"]
    with pytest.raises(lane.BenchError, match="v_tx_pad2"):
        lane.check_neighbours(wave, VDD, 3.5e-9, 21e-9)
    with pytest.raises(lane.BenchError, match="127 are needed"):
        lane.check_neighbours(pad_wave(stated_pads()), VDD, 10e-9, 21e-9)


# ----------------------------------------------------------------------------
# The model with the bench's neighbours
# ----------------------------------------------------------------------------

MODEL_CODES = {"pu": 32, "pd": 32, "vref": 32, "deskew": 0}
MODEL_SWING = 0.35 * 28 / 100
RAMP = np.convolve(np.ones(125), np.ones(20) / 20)


def test_model_bus_gives_every_pin_the_lane_bits_neighbours():
    # pin k sending the PRBS7 advanced by 85 k bits
    assert lane.MODEL_NEIGHBOURS == {-1: 42, 1: 85}
    for pin in range(1, PINS - 1):
        for side, advance in lane.MODEL_NEIGHBOURS.items():
            assert (85 * (pin + side) - 85 * pin) % prbs.PERIOD == advance


@pytest.mark.parametrize("coupling", [0.0, 0.25])
def test_model_width_of_an_offset_ramp_eye(coupling):
    # 20 ps ramps of +-A through a CTLE offset u narrow every zero by
    # 10 ps u / A at each end; neighbours in step make A (1 + 2 k) times
    # the pin's swing
    params = synthetic_params(RAMP)
    params["response"]["neighbour"] = list(coupling * RAMP)
    params["ctle"]["offset_mv"] = 40.0
    width = lane.model_xtalk_width(params, MODEL_CODES, neighbours={-1: 0, 1: 0})
    swing = MODEL_SWING * (1 + 2 * coupling)
    assert width["eye_width_ui"] == pytest.approx(1 - 20.0 * 0.040 / swing / 125.0,
                                                  abs=1e-3)
    assert width["right_ps"] - width["left_ps"] == pytest.approx(
        125.0 * width["eye_width_ui"])
    assert width["bits"] >= 2 * prbs.PERIOD
    assert width["bit_errors_noise_free"] == 0


def test_model_width_takes_the_bench_neighbours_by_default():
    params = synthetic_params(RAMP)
    params["response"]["neighbour"] = list(0.3 * np.ones(125)) + [0.0] * 19
    quiet = lane.model_xtalk_width(params, MODEL_CODES, neighbours={})
    switching = lane.model_xtalk_width(params, MODEL_CODES)
    assert switching == lane.model_xtalk_width(params, MODEL_CODES,
                                               neighbours={-1: 42, 1: 85})
    assert quiet["eye_width_ui"] > 0.99
    assert 0.5 < switching["eye_width_ui"] < quiet["eye_width_ui"] - 0.05


def test_model_width_fails_on_garbled_input():
    with pytest.raises(margin.MarginError):
        lane.model_xtalk_width(synthetic_params(), MODEL_CODES, neighbours=[42, 85])
    with pytest.raises(KeyError):
        lane.model_xtalk_width(synthetic_params(), {"pu": 32, "pd": 32, "vref": 32})


def test_width_error_is_taken_against_the_transistor_width():
    assert lane.width_error(0.40, 0.44) == (pytest.approx(10.0), pytest.approx(10.0))
    assert lane.width_error(0.44, 0.40) == (pytest.approx(100 * 0.04 / 0.44),
                                            pytest.approx(-100 * 0.04 / 0.44))


@pytest.mark.parametrize("widths", [(0.0, 0.44), (-0.1, 0.44), (float("nan"), 0.4),
                                    (0.4, float("nan")), (0.4, -0.1)])
def test_width_error_needs_two_widths_and_an_open_transistor_eye(widths):
    with pytest.raises(lane.BenchError):
        lane.width_error(*widths)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

CODES = {"pu": 41, "pd": 40, "vref": 30, "deskew": 47, "deskew_codes": [47] * 8}


def deck(neighbours):
    text, names, _ = lane.deck_text("* header", "* cells", "* channel", CODES,
                                    VDD, dict(lane.LANE_TIMING), "tt", 0.35,
                                    neighbours)
    return text, names


def test_lane_deck_keeps_quiet_neighbours():
    text, names = deck(None)
    assert "lane_top.sp" in text and "lane_top_xtalk.sp" not in text
    assert "n0d" not in text and "v_tx_pad0" not in names


def test_xtalk_deck_drives_both_neighbours():
    timing = lane.LANE_TIMING
    streams = lane.neighbour_streams(4 * timing["words"])
    text, names = deck(streams)
    assert "lane_top_xtalk.sp" in text
    assert names[-2:] == ["v_tx_pad0", "v_tx_pad2"]

    # the level a quarter word after each change
    for prefix, stream in streams.items():
        for k in range(4):
            line = next(l for l in text.splitlines()
                        if l.startswith(f"B{prefix}d{k}_src "))
            values = [float(v) for v in
                      line.split("pwl(time, ")[1].rstrip(")").split(", ")]
            times, levels = values[0::2], values[1::2]
            probes = (timing["clock_start"] + timing["data_change"] + lane.WORD / 4
                      + lane.WORD * np.arange(1, stream.size // 4))
            read = np.interp(probes, times, levels) > VDD / 2
            assert np.array_equal(read, stream[k::4][1:].astype(bool))
            assert f"Xb{prefix}d{k} {prefix}d{k}_src {prefix}d{k} " in text


def test_top_files_differ_only_in_the_neighbours():
    folder = lane.ROOT / "benches"

    def body(name):
        lines = (folder / name).read_text().splitlines()
        start = lines.index("* DQ transmitter")
        return [l for l in lines[start:]
                if "nb0" not in l and "nb2" not in l and not l.startswith("* ")
                and not l.startswith("+         en_tx tx_pad0")
                and not l.startswith("+         en_tx tx_pad2")]

    assert body("lane_top.sp") == body("lane_top_xtalk.sp")
    xtalk = (folder / "lane_top_xtalk.sp").read_text()
    assert "Xser_nb0  n0d0 n0d1 n0d2 n0d3 ck0" in xtalk
    assert "Xser_nb2  n2d0 n2d1 n2d2 n2d3 ck0" in xtalk


def test_top_files_carry_the_model_s_compensation():
    from model import characterise

    folder = lane.ROOT / "benches"
    farad = f"{{{characterise.RX_COUPLING_FARAD * 1e15:.0f}f*cscale}}"
    for name in ("lane_top.sp", "lane_top_xtalk.sp"):
        lines = [l.split() for l in (folder / name).read_text().splitlines()
                 if l.startswith("Crx_c")]
        assert sorted(lines) == [["Crx_c01", "rx_pad0", "rx_pad1", farad],
                                 ["Crx_c12", "rx_pad1", "rx_pad2", farad]]
        # no capacitor joins the TX pads or the strobe pads
        text = (folder / name).read_text()
        assert not any(l.startswith("C") and "tx_pad0" in l and "tx_pad1" in l
                       for l in text.splitlines())
        assert not any(l.startswith("C") and "rx_padp" in l and "rx_padn" in l
                       for l in text.splitlines())
