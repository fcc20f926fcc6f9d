# ----------------------------------------------------------------------------
# test_logic_bench.py    judging of the logic bench's training records
# ----------------------------------------------------------------------------

import pytest

from benches.logic import bench, simulate
from benches.logic.bench import training_misses


def passing_record(**changes):
    record = {"hung": False, "ignored": False, "done": True, "failed": False,
              "error_code": 0, "error_pins": 0, "prbs_errors": 0, "prbs_bits": 16384,
              "word_mismatches": 0, "latency_word_clocks": 5, "latency_stated": 5,
              "fifo_margin_ps": 1100}
    record.update(changes)
    return record


def test_a_clean_training_passes():
    assert training_misses(passing_record()) == []


def test_wrong_data_is_named_beside_a_failed_measurement():
    record = passing_record(prbs_errors=42, word_mismatches=12,
                            measure_error="fifo_margins: pin 1 wrote 3 wrong words")
    del record["fifo_margin_ps"]
    misses = training_misses(record)
    assert misses == ["42 PRBS errors", "12 words wrong on rx_data",
                      "measurement: fifo_margins: pin 1 wrote 3 wrong words"]


def test_a_failed_measurement_alone_still_fails():
    record = passing_record(measure_error="pad_latencies: no word of pin 2 was captured")
    assert training_misses(record) == [
        "measurement: pad_latencies: no word of pin 2 was captured"]


@pytest.mark.parametrize("margin, fails", [(249, True), (250, False)])
def test_fifo_margin_limit(margin, fails):
    assert bool(training_misses(passing_record(fifo_margin_ps=margin))) == fails


def test_a_latency_one_word_late_fails():
    assert training_misses(passing_record(latency_word_clocks=6)) == [
        "latency 6 word clocks, design states 5"]


def test_a_failed_training_reports_its_error_code():
    record = passing_record(done=False, failed=True, error_code=0xA7, error_pins=0x20)
    assert training_misses(record) == ["training failed with error code 0xa7, pins 0x20"]



def test_a_listed_miss_is_printed_but_not_counted(monkeypatch, capsys):
    monkeypatch.setattr(bench, "KNOWN_MISSES", {"train_ss_cold": "crosstalk"})
    verdicts = [("train_ss_cold", ["42 PRBS errors"]), ("train_tt", ["1 PRBS errors"]),
                ("reset", [])]
    assert bench.report(verdicts, {}) == 1
    printed = capsys.readouterr().err
    assert "train_ss_cold: listed miss (crosstalk): 42 PRBS errors" in printed
    assert "train_tt: FAIL: 1 PRBS errors" in printed
    assert "reset: pass" in printed


def test_case_paths_become_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    case = {"kind": "training", "trainings": [{"params": "p/tt.json", "seed": 1},
                                              {"seed": 2}]}
    moved = simulate.absolute_case(case)
    assert moved["trainings"][0]["params"] == str(tmp_path / "p" / "tt.json")
    assert moved["trainings"][1] == {"seed": 2}
    assert case["trainings"][0]["params"] == "p/tt.json"


def test_case_without_trainings_is_unchanged():
    assert simulate.absolute_case({"kind": "reset"}) == {"kind": "reset"}
