# ----------------------------------------------------------------------------
# test_plots.py    training trace and records of the model plots
# ----------------------------------------------------------------------------

import json
from types import SimpleNamespace

import numpy as np
import pytest

from benches import plots
from benches.logic import cocotb_slice

DESKEW = [82, 83, 83, 79, 73, 73, 70, 79]


def fake_harness(step, vref, deskew):
    signal = SimpleNamespace(value=SimpleNamespace(to_unsigned=lambda: step))
    return SimpleNamespace(dut=SimpleNamespace(dut=SimpleNamespace(step=signal)),
                           applied={"vref": vref, "pu": 33, "pd": 32, "deskew": deskew})


def trace_file(path, steps, first_clock=2, vref=None):
    rows = []
    for k, step in enumerate(steps):
        h = fake_harness(step, 32 if vref is None else vref[k], DESKEW)
        cocotb_slice.trace_recorder(h, rows)(first_clock + k)
    cocotb_slice.write_trace(path, rows)
    return path


def training_file(path, **changes):
    record = {"params": "model/params/tt.json", "seed": 1, "trained": True,
              "error_code": 0, "drv_pu": 33, "drv_pd": 32, "vref_code": 32,
              "deskew_codes": DESKEW, "training_word_clocks": 7}
    record.update(changes)
    for key in [k for k, v in changes.items() if v is None]:
        del record[key]
    path.write_text(json.dumps(record))
    return path


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------

def test_trace_reads_back_as_recorded(tmp_path):
    path = trace_file(tmp_path / "t.csv", [1, 2, 2, 9, 12, 12], vref=[32, 32, 31, 30, 35, 36])
    trace = plots.read_trace(path)
    assert list(trace["word_clock"]) == [2, 3, 4, 5, 6, 7]
    assert list(trace["step"]) == [1, 2, 2, 9, 12, 12]
    assert list(trace["vref"]) == [32, 32, 31, 30, 35, 36]
    assert list(trace["deskew_3"]) == [79] * 6
    assert list(trace["deskew_6"]) == [70] * 6
    assert list(trace["drv_pu"]) == [33] * 6 and list(trace["drv_pd"]) == [32] * 6
    assert path.read_text().splitlines()[2] == "3,2,ZQ,32,33,32," + ",".join(map(str, DESKEW))


def test_step_spans_known_answer():
    spans = plots.step_spans([2, 3, 4, 5, 6, 7], [1, 1, 2, 2, 2, 5])
    assert spans == [(2, 3, 1), (4, 6, 2), (7, 7, 5)]
    assert plots.step_spans([9], [12]) == [(9, 9, 12)]


@pytest.mark.parametrize("clocks,steps", [([], []), ([1, 2], [3])])
def test_step_spans_need_a_step_a_clock(clocks, steps):
    with pytest.raises(plots.PlotError):
        plots.step_spans(clocks, steps)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="trace"):
        plots.read_trace(tmp_path / "none.csv")


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:1],                                        # no rows
    lambda lines: [lines[0].replace(",vref", ",vreff")] + lines[1:],  # column renamed
    lambda lines: lines[:2] + [lines[2].replace(",32,", ",3x,", 1)] + lines[3:],
    lambda lines: lines[:2] + [lines[2].replace("ZQ", "FIFO")] + lines[3:],
    lambda lines: lines[:2] + lines[3:],                            # a clock dropped
    lambda lines: lines[:2] + [lines[2].replace("3,2,ZQ", "3,16,ZQ")] + lines[3:],
])
def test_garbled_trace_fails(tmp_path, garble):
    path = trace_file(tmp_path / "t.csv", [1, 2, 2, 9, 12])
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_trace(path)


# ----------------------------------------------------------------------------
# Training record
# ----------------------------------------------------------------------------

def test_training_record_reads(tmp_path):
    record = plots.read_training(training_file(tmp_path / "r.json"))
    assert record["deskew_codes"] == DESKEW


@pytest.mark.parametrize("changes", [{"vref_code": None}, {"trained": False},
                                     {"error_code": 0x54},
                                     {"deskew_codes": DESKEW[:7]}])
def test_bad_training_record_fails(tmp_path, changes):
    with pytest.raises(plots.PlotError):
        plots.read_training(training_file(tmp_path / "r.json", **changes))


def test_garbled_training_record_fails(tmp_path):
    path = tmp_path / "r.json"
    path.write_text('{"seed": 1,')
    with pytest.raises(plots.PlotError):
        plots.read_training(path)


@pytest.mark.parametrize("length", [6, 8])
def test_trace_of_another_length_than_the_training_fails(tmp_path, length):
    training = training_file(tmp_path / "r.json", training_word_clocks=length)
    trace = trace_file(tmp_path / "t.csv", [1, 2, 2, 9, 12, 12])
    bathtub, training_plot = tmp_path / "b.png", tmp_path / "t.png"
    status = plots.main(["--corner", "tt", "--training", str(training), "--trace",
                         str(trace), "--bathtub", str(bathtub), "--training-plot",
                         str(training_plot)])
    assert status == 1
    assert not bathtub.exists() and not training_plot.exists()


def test_trace_columns_hold_every_pin():
    assert [c for c in cocotb_slice.TRACE_COLUMNS if c.startswith("deskew_")] \
        == [f"deskew_{pin}" for pin in range(8)]
    assert np.all(np.isin(plots.TRACE_CODES, cocotb_slice.TRACE_COLUMNS))


# ----------------------------------------------------------------------------
# Supply term of the bathtub
# ----------------------------------------------------------------------------

def test_one_sensitivity_serves_every_pin():
    assert plots.supply_sensitivities("6.4") == [6.4] * 8


def test_sensitivities_keep_the_pin_order():
    text = "6.1,6.2,6.3,6.4,6.5,6.6,6.7,6.8"
    assert plots.supply_sensitivities(text) == [6.1, 6.2, 6.3, 6.4, 6.5, 6.6, 6.7, 6.8]


@pytest.mark.parametrize("text", ["", "6.4,", "6.4,6.5", "a", "nan", "1,2,3,4,5,6,7,8,9"])
def test_garbled_sensitivities_fail(text):
    with pytest.raises(plots.PlotError):
        plots.supply_sensitivities(text)


def test_each_pin_takes_its_own_supply_term(monkeypatch, tmp_path):
    taken = {}

    def fake_bathtub(params, pu, pd, vref, deskew, pin, supply_ps, **options):
        taken[pin] = supply_ps
        phases = np.arange(-60.0, 60.25, 0.25)
        return phases, np.where(np.abs(phases) < 40.0 - supply_ps, -20.0, 0.0), 254

    monkeypatch.setattr(plots.margin, "pin_bathtub", fake_bathtub)
    params = {"slicer": {"noise_mv": 1.0}, "jitter_ps": 1.0}
    record = plots.read_training(training_file(tmp_path / "r.json"))
    pins, _, _ = plots.bathtubs(params, record, [8.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 1.0])
    # 10 mV of peak noise: the term equals the sensitivity in ps
    assert [taken[pin] for pin in range(8)] == [8.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 1.0]
    assert [p["supply_ps"] for p in pins] == [8.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 1.0]
    # the wall at 1e-12 lies 0.4 of a step past the last -20 point
    assert pins[0]["right"] == pytest.approx(31.85)
    assert pins[7]["right"] == pytest.approx(38.85)
    plain, _, _ = plots.bathtubs(params, record)
    assert [taken[pin] for pin in range(8)] == [0.0] * 8
    assert all(p["supply_ps"] == 0.0 for p in plain)


def test_bad_sensitivity_fails_before_any_plot(tmp_path):
    training = training_file(tmp_path / "r.json", training_word_clocks=7)
    trace = trace_file(tmp_path / "t.csv", [1, 2, 2, 9, 12, 12])
    bathtub, training_plot = tmp_path / "b.png", tmp_path / "t.png"
    status = plots.main(["--corner", "tt", "--training", str(training), "--trace",
                         str(trace), "--bathtub", str(bathtub), "--training-plot",
                         str(training_plot), "--supply-ps-per-10mv", "6.4,6.5"])
    assert status == 1
    assert not bathtub.exists() and not training_plot.exists()
