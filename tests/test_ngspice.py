# ----------------------------------------------------------------------------
# test_ngspice.py    log values, waveform files and bench command lines
# ----------------------------------------------------------------------------

import pytest

from benches import ngspice


@pytest.fixture(autouse=True)
def clean_crossing():
    ngspice.use_crossing({})
    yield
    ngspice.use_crossing({})


# ----------------------------------------------------------------------------
# Log values
# ----------------------------------------------------------------------------

LOG = """Note: Simulation executed
v(outp_nominal) = 5.591e-01
i(vi_off) = 7.2e-09
cin = 3.25e-16
cneg = -1.0e-16
"""


def test_measures_and_require_known_values():
    values = ngspice.measures(LOG)
    assert ngspice.require(values, ["i(vi_off)", "v(outp_nominal)"], "log") == pytest.approx(
        [7.2e-9, 0.5591])


def test_require_names_every_missing_value():
    values = {"a": 1.0}
    with pytest.raises(ngspice.SimulationError, match="dc run: no value for b, c"):
        ngspice.require(values, ["a", "b", "c"], "dc run")
    many = [f"v{k}" for k in range(8)]
    with pytest.raises(ngspice.SimulationError, match=r"v0, v1, v2, v3, v4 \.\.\.$"):
        ngspice.require(values, many, "dc run")


def test_printed_reads_and_fails_clearly():
    assert ngspice.printed(LOG, "v(outp_nominal)") == pytest.approx(0.5591)
    assert ngspice.printed(LOG, "I(VI_OFF)") == pytest.approx(7.2e-9)
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.printed(LOG, "v(outn_nominal)")
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.printed("v(outn_nominal) = garbled\n", "v(outn_nominal)")


def test_input_capacitance_must_be_positive():
    assert ngspice.input_capacitance(LOG) == pytest.approx(3.25e-16)
    with pytest.raises(ngspice.SimulationError, match="not measured"):
        ngspice.input_capacitance(LOG, "cneg")
    with pytest.raises(ngspice.SimulationError, match="not measured"):
        ngspice.input_capacitance(LOG, "c_absent")


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_wrdata_text_sets_the_form_that_is_read():
    text = ngspice.wrdata_text("wave.txt", ["v(a)", "i(vb)"])
    assert text.splitlines() == ["set wr_singlescale", "set wr_vecnames",
                                 "wrdata wave.txt v(a) i(vb)"]
    assert ngspice.wrdata_text("wave.txt", "v(a) i(vb)") == text


def test_read_wrdata_known_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) i(vb)\n0 0.1 -1e-6\n1e-12 0.2 -2e-6\n")
    wave = ngspice.read_wrdata(path, ["time", "a", "supply"])
    assert list(wave["a"]) == pytest.approx([0.1, 0.2])
    assert list(wave["supply"]) == pytest.approx([-1e-6, -2e-6])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("time v(a)\n", "empty"),
    ("time v(a)\n0 0.1\n1e-12 0.2\n", "2 columns"),
    ("time v(a) v(b)\n0 0.1 nan\n1e-12 0.2 0.3\n", "NaN"),
])
def test_read_wrdata_rejects_missing_or_garbled_files(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.read_wrdata(path, ["time", "a", "b"])


# ----------------------------------------------------------------------------
# Bench command lines
# ----------------------------------------------------------------------------

def test_bench_arguments_apply_the_crossing():
    parser = ngspice.bench_parser("bench", "/tmp/work_bench")
    args = ngspice.bench_arguments(parser, ["--corner", "ss_cold", "--at", "vdd=0.735"])
    assert (args.corner, args.workdir) == ("ss_cold", "/tmp/work_bench")
    assert ngspice.crossing == {"vdd": 0.735}
    args = ngspice.bench_arguments(parser, [])
    assert args.corner == "tt"
    assert ngspice.crossing == {}


def test_print_figures_digits(capsys):
    ngspice.print_figures({"delay_ps": 12.345678, "errors": 0})
    ngspice.print_figures({"delay_ps": 12.345678}, 6)
    assert capsys.readouterr().out.splitlines() == [
        "delay_ps = 12.35", "errors = 0", "delay_ps = 12.3457"]


def test_report_figures_prints_figures_or_the_fault(capsys):
    args = ngspice.bench_parser("bench", "/tmp/work_bench").parse_args([])
    assert ngspice.report_figures(lambda corner, workdir: {"x_ps": 1.5}, args, "block") == 0
    assert capsys.readouterr().out == "x_ps = 1.5\n"

    def failing(corner, workdir):
        raise ValueError("no edge")
    assert ngspice.report_figures(failing, args, "block") == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "block bench failed: no edge" in output.err


@pytest.mark.parametrize("fault, code", [(None, 0), (ngspice.SimulationError, 3),
                                         (ValueError, 3)])
def test_run_main_exit_codes(capsys, fault, code):
    def main():
        if fault:
            raise fault("broken deck")
        return 0
    with pytest.raises(SystemExit) as stop:
        ngspice.run_main(main, "block_bench", 3)
    assert stop.value.code == code
    if fault:
        assert "block_bench: broken deck" in capsys.readouterr().err


def test_run_main_passes_other_faults_on():
    def main():
        raise KeyError("figure")
    with pytest.raises(KeyError):
        ngspice.run_main(main, "block_bench", 3)


# ----------------------------------------------------------------------------
# Solver report
# ----------------------------------------------------------------------------

RUSAGE = """Total iterations = 14873
Transient iterations = 14873
Transient timepoints = 3708
Accepted timepoints = 3708
Rejected timepoints = 2
Transient load time = 187.016
Transient iterations for the last time point = 0
"""


def test_solver_counts_from_rusage():
    counts = ngspice.solver_counts(RUSAGE)
    assert counts == {"time_points": 3708, "rejected_points": 2,
                      "newton_iterations": 14873,
                      "device_load_seconds": pytest.approx(187.016)}
    assert ngspice.solver_text(counts) == ("3708 time points (2 rejected), "
                                           "14873 Newton iterations, "
                                           "187 s of device load")


def test_solver_counts_need_the_report():
    with pytest.raises(ngspice.SimulationError, match="Transient timepoints"):
        ngspice.solver_counts(RUSAGE.replace("Transient timepoints = 3708\n", ""))
    with pytest.raises(ngspice.SimulationError, match="2 lines"):
        ngspice.solver_counts(RUSAGE + "Transient load time = 1.0\n")
    with pytest.raises(ngspice.SimulationError, match="Transient iterations"):
        ngspice.solver_counts(RUSAGE.replace("= 14873\nTransient timepoints",
                                             "= 1x873\nTransient timepoints"))
