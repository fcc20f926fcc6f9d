# ----------------------------------------------------------------------------
# test_replica_copies.py    zq_replica copies match the driver and slicer
# ----------------------------------------------------------------------------

import re
import shutil

import pytest

from benches import replica_copies
from benches.ngspice import ROOT


def test_committed_copies_are_current():
    assert replica_copies.main(["--check"]) == 0


def test_changed_driver_is_caught(tmp_path):
    for name in ("driver.sp", "slicer.sp", "zq_replica.sp"):
        shutil.copy(ROOT / "spice" / name, tmp_path / name)
    driver = tmp_path / "driver.sp"
    text, count = re.subn(r"nfin=\{(\d+)\*n\}",
                          lambda m: f"nfin={{{int(m.group(1)) + 1}*n}}",
                          driver.read_text(), count=1)
    assert count == 1
    driver.write_text(text)
    assert replica_copies.main(["--check", "--folder", str(tmp_path)]) == 1


def test_missing_markers_fail(tmp_path):
    for name in ("driver.sp", "slicer.sp"):
        shutil.copy(ROOT / "spice" / name, tmp_path / name)
    (tmp_path / "zq_replica.sp").write_text(".subckt zq_replica a\n.ends\n")
    with pytest.raises(SystemExit, match="no copy markers"):
        replica_copies.main(["--check", "--folder", str(tmp_path)])
