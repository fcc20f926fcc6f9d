# ----------------------------------------------------------------------------
# replica_copies.py    driver slice and slicer copies inside zq_replica
# ----------------------------------------------------------------------------
"""Writes the copies of driver_slice and slicer that zq_replica holds.

Each cell netlist must stand alone, so zq_replica.sp carries its own copies
of the driver's slice and of the slicer under zq_ names. They are written
here from spice/driver.sp and spice/slicer.sp, between two marker lines, and
`--check` fails when the copies in the file differ from the originals.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "* >>> copies written by python3 -m benches.replica_copies, do not edit"
END = "* <<< end of copies"
SOURCES = [("driver.sp", ["driver_inv", "driver_nand2", "driver_nor2",
                          "driver_slice"]),
           ("slicer.sp", ["slicer"])]


def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends(\s+{name})?\s*$",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SystemExit(f"replica_copies: no .subckt {name} found")
    return match.group(0)


def copies(folder=ROOT / "spice"):
    names = [n for _, group in SOURCES for n in group]
    pattern = re.compile(r"\b(" + "|".join(names) + r")\b")
    parts = []
    for file, group in SOURCES:
        path = Path(folder) / file
        if not path.is_file():
            raise SystemExit(f"replica_copies: {path} is missing")
        text = path.read_text()
        for name in group:
            parts.append(pattern.sub(lambda m: "zq_" + m.group(1),
                                     subckt(text, name)))
    return "\n\n".join(parts)


def section(folder=ROOT / "spice"):
    return f"{BEGIN}\n\n{copies(folder)}\n\n{END}"


def current(text):
    if BEGIN not in text or END not in text:
        raise SystemExit("replica_copies: zq_replica.sp has no copy markers")
    start = text.index(BEGIN)
    return start, text.index(END) + len(END)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true")
    parser.add_argument("--folder", default=str(ROOT / "spice"))
    args = parser.parse_args(argv)

    target = Path(args.folder) / "zq_replica.sp"
    text = target.read_text()
    start, end = current(text)
    fresh = section(args.folder)
    if args.check:
        if text[start:end] != fresh:
            print("zq_replica.sp: the copies differ from driver.sp and "
                  "slicer.sp; rerun python3 -m benches.replica_copies",
                  file=sys.stderr)
            return 1
        return 0
    target.write_text(text[:start] + fresh + text[end:])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
