# ----------------------------------------------------------------------------
# test_characterisation_cache.py    shared characterisation of a corner
# ----------------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, ngspice  # noqa: E402
from model.slice import ParameterError  # noqa: E402

HEADER = "* tt\n.param vdd=0.7\n"
NETLIST = ".subckt driver a b\n.ends\n"


def fake_root(tmp_path):
    root = tmp_path / "root"
    for folder in lane.CACHE_INPUTS:
        (root / folder).mkdir(parents=True)
        (root / folder / "a.py").write_text(f"# {folder}\n")
    return root


@pytest.fixture
def characterised(monkeypatch):
    """Counts the characterisations and writes the typical parameter file."""
    calls = []
    inputs = {"header": HEADER, "netlist": NETLIST}

    def write_params(corner, out, command, workdir):
        calls.append(corner)
        shutil.copyfile(ROOT / "model" / "params" / "tt.json", out)
        return 1.0

    monkeypatch.setattr(lane.characterise, "write_params", write_params)
    monkeypatch.setattr(ngspice, "environment_inputs",
                        lambda corner: (inputs["header"], inputs["netlist"]))
    return calls, inputs


def test_key_follows_every_input(tmp_path):
    root = fake_root(tmp_path)
    key = lane.characterisation_key("tt", HEADER, NETLIST, root)
    assert key == lane.characterisation_key("tt", HEADER, NETLIST, root)
    assert key != lane.characterisation_key("ss_cold", HEADER, NETLIST, root)
    assert key != lane.characterisation_key("tt", HEADER + "*\n", NETLIST, root)
    assert key != lane.characterisation_key("tt", HEADER, NETLIST + "R1 a b 1k\n", root)
    assert key == lane.characterisation_key(
        "tt", HEADER, "* The cells of bench model\n" + NETLIST, root)
    assert key != lane.characterisation_key(
        "tt", HEADER, NETLIST.replace("a b", "a  b"), root)
    (root / "spice" / "a.py").write_text("# changed\n")
    assert key != lane.characterisation_key("tt", HEADER, NETLIST, root)


def test_key_without_sources_fails(tmp_path):
    with pytest.raises(lane.BenchError):
        lane.characterisation_key("tt", HEADER, NETLIST, tmp_path)


def test_second_run_copies_the_first(tmp_path, characterised):
    calls, _ = characterised
    cache = tmp_path / "cache"
    first = lane.characterise_corner("tt", tmp_path / "lane", "first", cache)
    second = lane.characterise_corner("tt", tmp_path / "model", "second", cache)
    assert calls == ["tt"]
    assert first[1] == second[1]
    assert second[0] == tmp_path / "model" / "params.json"
    total = json.loads((ROOT / "model" / "params" / "tt.json").read_text())[
        "cpu_seconds"]["total"]
    assert second[2] == pytest.approx(total / 60)


def test_changed_netlist_characterises_again(tmp_path, characterised):
    calls, inputs = characterised
    cache = tmp_path / "cache"
    lane.characterise_corner("tt", tmp_path / "clean", "clean", cache)
    inputs["netlist"] = NETLIST.replace("a b", "b a")
    lane.characterise_corner("tt", tmp_path / "patched", "patched", cache)
    assert calls == ["tt", "tt"]


def test_garbled_stored_file_fails(tmp_path, characterised):
    cache = tmp_path / "cache"
    lane.characterise_corner("tt", tmp_path / "first", "first", cache)
    stored, = cache.glob("*/params.json")
    stored.write_text("{ not json")
    with pytest.raises(ParameterError):
        lane.characterise_corner("tt", tmp_path / "second", "second", cache)
