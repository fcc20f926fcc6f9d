# ----------------------------------------------------------------------------
# test_deskew_step_study.py    crossings and pairing of the step study
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import deskew_line as bench
from benches import deskew_step_study as study
from benches.measure import MeasureError

PS = 1e-12
VDD = 0.7
HALF = VDD / 2


def charge(start, tau=3 * PS, step=1.25 * PS, stop=40 * PS, offset=0.3 * PS):
    """Exponential rise from `start`, sampled off the grid by `offset`; it
    crosses the middle at start + tau ln 2."""
    time = np.arange(offset, stop, step)
    return time, VDD * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def pulse(rise, fall, tau=2 * PS, step=1.25 * PS, stop=80 * PS):
    """Pulse with tanh edges through the middle at `rise` and `fall`."""
    time = np.arange(0, stop, step)
    up = 0.5 * (1 + np.tanh((time - rise) / tau))
    down = 0.5 * (1 + np.tanh((time - fall) / tau))
    return time, VDD * (up - down)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_cubic_crossing_of_a_curved_edge():
    time, wave = charge(10 * PS)
    expected = 10 * PS + 3 * PS * np.log(2)
    cubic, _ = study.cubic_crossings(time, wave, HALF, True)
    linear, _ = study.linear_crossings(time, wave, HALF, True)
    assert cubic == pytest.approx([expected], abs=0.005 * PS)
    # the linear crossing of the same points is visibly late or early
    assert abs(linear[0] - expected) > 0.02 * PS


def test_cubic_is_exact_for_a_cubic_wave():
    time = np.arange(0, 10 * PS, 1.1 * PS)
    x = time / PS
    wave = -0.002 * (x + 3) * (x - 4.3) * (x - 15) + HALF
    cubic, _ = study.cubic_crossings(time, wave, HALF, True)
    assert cubic == pytest.approx([4.3 * PS], abs=1e-6 * PS)


def test_crossings_keep_the_edge_direction():
    time, wave = pulse(20 * PS, 53.3 * PS)
    for find in (study.cubic_crossings, study.linear_crossings):
        rises, _ = find(time, wave, HALF, True)
        falls, _ = find(time, wave, HALF, False)
        assert rises == pytest.approx([20 * PS], abs=0.02 * PS)
        assert falls == pytest.approx([53.3 * PS], abs=0.02 * PS)


def test_a_crossing_without_four_points_fails():
    time, wave = charge(-1.5 * PS, offset=0.0)
    assert wave[0] < HALF < wave[1]
    with pytest.raises(MeasureError, match="no point on one side"):
        study.cubic_crossings(time, wave, HALF, True)


def test_garbled_waveforms_fail():
    time, wave = charge(10 * PS)
    with pytest.raises(MeasureError):
        study.cubic_crossings(time, np.where(time > 20 * PS, np.nan, wave), HALF, True)
    with pytest.raises(MeasureError):
        study.cubic_crossings(time[::-1], wave, HALF, True)
    with pytest.raises(MeasureError):
        study.cubic_crossings(time, wave[:-1], HALF, True)
    with pytest.raises(MeasureError):
        study.cubic_crossings(time[:1], wave[:1], HALF, True)


# ----------------------------------------------------------------------------
# Pairing and lateness
# ----------------------------------------------------------------------------

DELAYS = {"even_rise": 150 * PS, "even_fall": 154 * PS,
          "odd_rise": 161 * PS, "odd_fall": 147 * PS}


def line(stop=2.8e-9, step=1.25 * PS):
    """Input clock from the bench's first rise, and outputs with their own
    delay for each edge; ck_odd is the inverted output."""
    time = np.arange(0, stop, step)

    def edges(rises, falls, start_high=False):
        wave = np.full_like(time, VDD if start_high else 0.0)
        for t in rises:
            wave += VDD * 0.5 * (1 + np.tanh((time - t) / (2 * PS)))
        for t in falls:
            wave -= VDD * 0.5 * (1 + np.tanh((time - t) / (2 * PS)))
        return wave

    rises = [bench.edge_time(k) for k in range(0, 12, 2)]
    falls = [bench.edge_time(k) for k in range(1, 12, 2)]
    return {"time": time, "in": edges(rises, falls),
            "ck_even": edges([t + DELAYS["even_rise"] for t in rises],
                             [t + DELAYS["even_fall"] for t in falls]),
            "ck_odd": edges([t + DELAYS["odd_rise"] for t in falls],
                            [t + DELAYS["odd_fall"] for t in rises], start_high=True)}


@pytest.mark.parametrize("method", ["linear", "cubic"])
def test_window_delays_pair_each_output_edge(method):
    windows = [(0, 0.0, 4, None, None), (1, 0.0, 7, None, None)]
    delays = study.window_delays(line(), windows, HALF, method)
    for edge, expected in DELAYS.items():
        assert delays[edge] == pytest.approx([expected, expected], abs=0.02 * PS)


def test_window_delays_fail_past_the_record():
    with pytest.raises(study.StudyError, match="no edge"):
        study.window_delays(line(), [(0, 0.0, 20, None, None)], HALF, "linear")


def test_points_of_a_late_edge_are_late():
    fine_time, fine = charge(10 * PS, step=0.05 * PS)
    time, wave = charge(10.4 * PS, step=1.25 * PS)
    late, left_out = study.point_lateness({"time": time, "ck_even": wave},
                                          {"time": fine_time, "ck_even": fine},
                                          "ck_even", HALF, True, 0.0)
    assert late == pytest.approx([0.4 * PS], abs=0.01 * PS)
    assert left_out == 0
    time, wave = charge(9.6 * PS, step=1.25 * PS)
    early, _ = study.point_lateness({"time": time, "ck_even": wave},
                                    {"time": fine_time, "ck_even": fine},
                                    "ck_even", HALF, True, 0.0)
    assert early == pytest.approx([-0.4 * PS], abs=0.01 * PS)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_variant_replaces_every_period(tmp_path):
    text = study.deck_variant(tmp_path, period=250.37 * PS, reltol="1e-3").read_text()
    assert "250p" not in text
    assert text.count("250.37p") == 4
    assert "reltol=1e-3" in text and "reltol=3e-3" not in text


def test_deck_variant_fails_on_another_deck(tmp_path, monkeypatch):
    other = tmp_path / "other.sp"
    other.write_text("Bck ck 0 v = time / 250p\n.option reltol=3e-3\n")
    monkeypatch.setattr(bench, "DECK", other)
    with pytest.raises(study.StudyError, match="250p"):
        study.deck_variant(tmp_path, period=250.37 * PS)
