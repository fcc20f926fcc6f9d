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


def test_trace_path_becomes_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    case = {"kind": "training", "trainings": [], "trace": "out/trace.csv"}
    assert simulate.absolute_case(case)["trace"] == str(tmp_path / "out" / "trace.csv")
    assert case["trace"] == "out/trace.csv"


def test_drift_params_path_becomes_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    case = {"kind": "training", "trainings": [{"params": "a/params.json", "seed": 1}],
            "drift": {"params": "b/params.json", "steps": 20}}
    moved = simulate.absolute_case(case)
    assert moved["drift"] == {"params": str(tmp_path / "b" / "params.json"), "steps": 20}
    assert case["drift"]["params"] == "b/params.json"


def test_drift_plan_without_params_is_unchanged():
    case = {"kind": "training", "trainings": [],
            "drift": {"strobe_shift_ps": 45.0, "steps": 20}}
    assert simulate.absolute_case(case)["drift"] == case["drift"]


def test_case_without_trainings_is_unchanged():
    assert simulate.absolute_case({"kind": "reset"}) == {"kind": "reset"}


# ----------------------------------------------------------------------------
# Tracking after drift
# ----------------------------------------------------------------------------

def drift_result(track_codes=None, **changes):
    trained = passing_record(deskew_codes=[80] * 8, slips=[6] * 8, drv_pu=31, drv_pd=31,
                             vref_code=32)
    track = passing_record(deskew_codes=track_codes or [70] * 8, slips=[6] * 8,
                           track_passes=1)
    drift = {"held": passing_record(deskew_codes=[80] * 8), "track": track,
             "fifo_before": [1] * 8, "fifo_after": [1] * 8,
             "fifo_commands": {"centre": 0, "adjust": 0}}
    drift.update(changes)
    return trained, {"trainings": [trained], "drift": drift}


def drift_case(expect_error=None, **rules):
    plan = {"strobe_shift_ps": 20.0, **rules}
    if expect_error is not None:
        plan["expect_error"] = expect_error
    return {"kind": "training", "trainings": [{"params": "nokit.json", "seed": 7}],
            "drift": plan}


@pytest.fixture
def margins(monkeypatch):
    """The model's margins of the held and tracked codes, pin by pin; the
    deskew table rises 2 ps a code."""
    from tests.test_model_slice import synthetic_params

    table = {"held": [0.21] * 8, "tracked": [0.35] * 8, "zero": [0.0] * 8}
    params = synthetic_params()
    params["deskew"]["even_ps"] = [100.0 + 2.0 * c for c in range(256)]
    monkeypatch.setattr(bench, "load_params", lambda path: params)

    def fake(params, pu, pd, vref, codes, skews, seed):
        if list(codes) == [0] * 8:
            return table["zero"]
        return table["held"] if list(codes) == [80] * 8 else table["tracked"]

    monkeypatch.setattr(bench.measure, "timing_margins", fake)
    return table


def test_a_recovered_drift_passes(margins):
    trained, result = drift_result()
    assert bench.drift_misses(drift_case(), result, trained) == []
    assert result["drift"]["code_moves_ps"] == [-20.0] * 8


def test_tracking_that_changes_alignment_or_fifo_fails(margins):
    trained, result = drift_result(fifo_after=[2] + [1] * 7,
                                   fifo_commands={"centre": 1, "adjust": 0})
    result["drift"]["track"]["slips"] = [7] + [6] * 7
    misses = bench.drift_misses(drift_case(), result, trained)
    assert len(misses) == 3
    assert "word alignment" in misses[0] and "FIFO offsets" in misses[1]


def test_a_step_tracked_in_too_few_passes_fails(margins):
    trained, result = drift_result()
    result["drift"]["track"]["track_passes"] = 1
    assert bench.drift_misses(drift_case(min_passes=2), result, trained) == [
        "tracking took 1 passes, at least 2 expected"]
    result["drift"]["track"]["track_passes"] = 3
    assert bench.drift_misses(drift_case(min_passes=2), result, trained) == []


def test_a_tracking_without_its_pass_count_fails(margins):
    trained, result = drift_result()
    del result["drift"]["track"]["track_passes"]
    assert bench.drift_misses(drift_case(), result, trained) == [
        "the tracking pass count was not read"]


def test_a_code_may_move_more_than_a_quarter_ui_over_several_passes(margins):
    trained, result = drift_result(track_codes=[64] + [70] * 7)
    assert bench.drift_misses(drift_case(), result, trained) == []
    assert result["drift"]["code_moves_ps"][0] == -32.0


@pytest.mark.parametrize("zero, fails", [([0.0] * 8, True),
                                         ([0.05] + [0.0] * 7, False),
                                         ([0.0] * 7 + [0.05], False)])
def test_an_early_edge_below_code_0_is_required_when_planned(margins, zero, fails):
    margins["zero"] = zero
    trained, result = drift_result()
    misses = bench.drift_misses(drift_case(edge_below_zero=True), result, trained)
    assert misses == (["no pin had its early edge below code 0 after the drift"]
                      if fails else [])
    assert bench.drift_misses(drift_case(), result, trained) == []


@pytest.mark.parametrize("tracked, pin", [([0.19] + [0.35] * 7, 0),
                                         ([0.35] * 7 + [0.19], 7)])
def test_a_margin_left_below_the_limit_fails_on_any_pin(margins, tracked, pin):
    margins["held"] = [0.1] * 8
    margins["tracked"] = tracked
    trained, result = drift_result()
    assert bench.drift_misses(drift_case(), result, trained) == [
        f"timing margin 0.190 UI after tracking (pin {pin})"]


def test_a_margin_that_did_not_rise_fails(margins):
    margins["held"] = [0.3] * 8
    margins["tracked"] = [0.25] * 8
    trained, result = drift_result()
    assert bench.drift_misses(drift_case(), result, trained) == [
        "tracking did not raise the timing margin (0.300 to 0.250 UI)"]


def test_a_slip_must_end_tracking_with_its_code(margins):
    trained, result = drift_result()
    assert bench.drift_misses(drift_case(0xD6), result, trained) == [
        "tracking ended with error code 0x00, expected 0xd6"]
    result["drift"]["track"].update(done=False, failed=True, error_code=0xD4)
    assert bench.drift_misses(drift_case(0xD6), result, trained) == [
        "tracking ended with error code 0xd4, expected 0xd6"]
    result["drift"]["track"].update(error_code=0xD6)
    assert bench.drift_misses(drift_case(0xD6), result, trained) == []


def test_a_drift_that_never_ran_fails():
    trained, result = drift_result()
    result["drift"] = None
    assert bench.drift_misses(drift_case(), result, trained) == [
        "not run, the training before it failed"]


def prbs_start_record(**changes):
    record = passing_record(prbs_read_after=32, prbs_bits_at_read=1600, prbs_bits=2112)
    record.update(changes)
    return record


def test_a_prbs_check_read_without_a_clear_passes_when_clean():
    assert bench.prbs_start_misses(prbs_start_record()) == []


def test_prbs_errors_read_without_a_clear_fail():
    misses = bench.prbs_start_misses(prbs_start_record(prbs_errors=221))
    assert misses == ["221 PRBS errors read 32 word clocks after the first PRBS word, "
                      "with no clear"]


@pytest.mark.parametrize("counted, fails", [(1664, False), (1728, True), (2048, True)])
def test_bits_counted_before_the_first_word_can_arrive_fail(counted, fails):
    # 32 word clocks less the latency of 5 and the clock of the count: 26 words
    misses = bench.prbs_start_misses(prbs_start_record(prbs_bits_at_read=counted))
    assert bool(misses) == fails
    if fails:
        assert misses == [f"{counted} PRBS bits counted 32 word clocks after the first "
                          "PRBS word, where at most 1664 can have reached the checkers"]


def test_the_bound_follows_the_stated_latency():
    assert bench.prbs_start_misses(prbs_start_record(latency_stated=6)) == []
    assert bench.prbs_start_misses(prbs_start_record(latency_stated=7,
                                                     prbs_bits_at_read=1600)) == [
        "1600 PRBS bits counted 32 word clocks after the first PRBS word, "
        "where at most 1536 can have reached the checkers"]


def test_a_prbs_check_that_counted_nothing_fails():
    assert bench.prbs_start_misses(prbs_start_record(prbs_bits=0, prbs_bits_at_read=0)) == [
        "no PRBS bit was counted"]


def test_a_prbs_check_with_a_counter_not_read_fails():
    record = prbs_start_record()
    del record["prbs_bits_at_read"]
    assert bench.prbs_start_misses(record) == ["not read: prbs_bits_at_read"]


def test_a_prbs_check_that_never_started_fails():
    record = prbs_start_record(prbs_start_error="the slice sent no PRBS word after "
                                                "prbs_mode was set")
    assert bench.prbs_start_misses(record) == [
        "the slice sent no PRBS word after prbs_mode was set"]


def test_a_prbs_check_after_a_failed_training_names_the_failure():
    record = prbs_start_record(done=False, failed=True, error_code=0xB9, error_pins=0x01)
    assert bench.prbs_start_misses(record) == ["training failed with error code 0xb9, pins 0x01"]


def test_a_prbs_start_case_is_judged_by_its_own_rule():
    case = {"kind": "prbs_start", "when": "mission", "trainings": [{"seed": 14}]}
    result = {"trainings": [prbs_start_record(prbs_errors=3)]}
    assert bench.judge("prbs_from_mission", case, result) == [
        ("prbs_from_mission", ["3 PRBS errors read 32 word clocks after the first PRBS "
                               "word, with no clear"])]
    assert bench.judge("prbs_from_mission", case, None, "no result") == [
        ("prbs_from_mission", ["no result"])]
