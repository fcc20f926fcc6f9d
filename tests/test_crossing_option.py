# ----------------------------------------------------------------------------
# test_crossing_option.py    --at overrides of the corner header
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from benches import ngspice
from benches.blocks import termination_bench


@pytest.fixture(autouse=True)
def clean_crossing(monkeypatch):
    monkeypatch.setattr(ngspice, "pdk_root", lambda: Path("/nokit"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    ngspice.use_crossing({})
    yield
    ngspice.use_crossing({})


def header_values(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".param"] and "=" in words[1]:
            key, value = words[1].split("=", 1)
            if key in ("vdd", "rscale", "cscale", "wire"):
                values.setdefault(key, float(value))
        elif words[:1] == [".temp"]:
            values["temp"] = float(words[1])
        elif words[:1] == [".include"]:
            values["model"] = Path(words[1]).name
    return values


def test_parse_known_text():
    assert ngspice.parse_crossing(" process=SS, vdd=0.735,temp=-40 ") == {
        "process": "ss", "vdd": 0.735, "temp": -40.0}
    assert ngspice.parse_crossing("rscale=0.85,cscale=0.9") == {
        "rscale": 0.85, "cscale": 0.9}
    assert ngspice.parse_crossing("") == {}


@pytest.mark.parametrize("text", [
    "vdd", "vdd=", "=0.7", "speed=1", "vdd=fast", "vdd=0.7,vdd=0.7",
    "process=nokit", "rscale=-1", "cscale=0", "vdd=nan", "temp=inf",
])
def test_parse_rejects_garbled_text(text):
    with pytest.raises(ValueError):
        ngspice.parse_crossing(text)


# the slow corner at the fast corner's supply
def test_crossing_changes_only_the_named_keys():
    named = header_values(ngspice.header_text("ss_cold"))
    ngspice.use_crossing({"vdd": 0.735})
    crossed = header_values(ngspice.header_text("ss_cold"))
    assert crossed["vdd"] == pytest.approx(0.735)
    assert named["vdd"] == pytest.approx(0.665)
    for key in ("temp", "rscale", "cscale", "wire", "model"):
        assert crossed[key] == named[key]


def test_crossing_sets_process_temperature_and_passives():
    ngspice.use_crossing({"process": "ff", "temp": 125.0, "rscale": 1.15,
                          "cscale": 1.1})
    values = header_values(ngspice.header_text("tt"))
    assert values["model"] == "7nm_FF.pm"
    assert values["temp"] == 125.0
    assert (values["rscale"], values["cscale"]) == (1.15, 1.1)
    assert values["vdd"] == pytest.approx(0.700)


def test_no_crossing_leaves_the_named_corner():
    before = ngspice.header_text("ff_hot")
    ngspice.use_crossing({"vdd": 0.665})
    ngspice.use_crossing({})
    assert ngspice.header_text("ff_hot") == before
    assert ngspice.corner_params("ff_hot")["vdd"] == pytest.approx(0.735)


def test_bench_deck_follows_the_crossing():
    named = header_values(termination_bench.deck_text("ss_hot"))
    ngspice.use_crossing({"rscale": 0.85, "cscale": 0.9})
    crossed = header_values(termination_bench.deck_text("ss_hot"))
    assert (named["rscale"], crossed["rscale"]) == (1.15, 0.85)
    assert crossed["model"] == "7nm_SS.pm"
    assert math.isclose(crossed["vdd"], named["vdd"])


def test_bench_rejects_a_garbled_option(capsys):
    with pytest.raises(SystemExit) as stop:
        termination_bench.main(["--corner", "tt", "--at", "vdd=fast"])
    assert stop.value.code == 2
    assert "not a number" in capsys.readouterr().err


def test_crossing_refused_under_signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "netlist.sp"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert ngspice.environment_inputs("tt")[0] == "* tt\n"
    ngspice.use_crossing({"vdd": 0.665})
    with pytest.raises(ngspice.SimulationError, match="signoff"):
        ngspice.environment_inputs("tt")
