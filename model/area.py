# ----------------------------------------------------------------------------
# area.py    area estimate of the analog blocks from their netlists
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Rules and assumptions
# ----------------------------------------------------------------------------

FIN_PITCH        = 0.027    # um, FIN.S.1
GATE_PITCH       = 0.054    # um, GATE.S.1
GATE_LENGTH      = 20e-9    # m, GATE.W.1
FIN_OVERHEAD     = 2        # fin pitches a device, ACTIVE.S.1 and the well edge
DIFFUSION_BREAK  = 1        # gate pitches a device
LAYOUT_FACTOR    = 2.0      # taps, dummy gates and routing on the device area

CAP_DENSITY      = 2.0      # fF/um^2, MOM in M1 to M3, assumed
SHEET_RESISTANCE = 500.0    # ohm/square, assumed
RESISTOR_WIDTH   = 0.2      # um, assumed
RESISTOR_PITCH   = 0.4      # um, body and spacing, assumed
RESISTOR_HEADS   = 2.0      # squares for the two contact heads

MODELS = {"nmos_lvt", "pmos_lvt", "nmos_rvt", "pmos_rvt",
          "nmos_slvt", "pmos_slvt", "nmos_sram", "pmos_sram"}

# The deck parameters at their nominal values, so that passives are sized as drawn
GLOBALS = {"rscale": 1.0, "cscale": 1.0, "wire": 1.0}

# One driver_slice instance with n = 4 stands for four slices in simulation.
# Its resistors are then a quarter of the drawn value, and a resistor's area
# grows with its value, so the instance is expanded into four slices at n = 1.
PARALLEL_COPIES = {"driver_slice": "n", "zq_driver_slice": "n"}

BLOCKS = ["serialiser", "driver", "zq_replica", "termination", "vref_dac",
          "ctle", "strobe_rx", "deskew", "slicer", "demux"]

# Copies in one x8 slice, with the reason for each count
SLICE_COPIES = {
    "serialiser":  (10, "eight DQ pins and both DQS pins"),
    "driver":      (10, "eight DQ pins and both DQS pins"),
    "termination": (10, "one per line, DQS counted as two lines"),
    "zq_replica":  (1,  "one per slice, assumed"),
    "vref_dac":    (1,  "one per slice, assumed shared by the eight CTLEs"),
    "ctle":        (8,  "one a bit"),
    "strobe_rx":   (1,  "one strobe path"),
    "deskew":      (8,  "one a bit"),
    "slicer":      (16, "even and odd slicer a bit"),
    "demux":       (8,  "one a bit"),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)"
                    r"(meg|[tgkmunpf])?([A-Za-z]*)", re.IGNORECASE)
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")


def evaluate(text, scope, where):
    """A SPICE number or {expression} in the given parameter scope."""
    body = text[1:-1] if text.startswith("{") and text.endswith("}") else text

    def number(match):
        value = float(match.group(1))
        if match.group(2):
            value *= SUFFIXES[match.group(2).lower()]
        return repr(value)

    python = NUMBER.sub(number, body)
    for name in NAME.findall(python):
        if name not in scope:
            raise NetlistError(f"{where}: unknown parameter {name!r} in {text!r}")
    if not re.fullmatch(r"[\w.+\-*/() ]+", python):
        raise NetlistError(f"{where}: cannot evaluate {text!r}")
    try:
        value = eval(python, {"__builtins__": {}}, dict(scope))
    except Exception as error:
        raise NetlistError(f"{where}: cannot evaluate {text!r} ({error})") from None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetlistError(f"{where}: {text!r} is not a finite number")
    return float(value)


def split_parameters(tokens, where):
    """Positional tokens and key=value pairs, in that order."""
    positional, named = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: malformed parameter {token!r}")
            named[key.lower()] = value
        elif named:
            raise NetlistError(f"{where}: {token!r} after the parameters")
        else:
            positional.append(token)
    return positional, named


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    elements: list = field(default_factory=list)


def logical_lines(path):
    """Lines with continuations joined and comments removed, with line numbers."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def tokenise(text):
    """Whitespace split that keeps {expressions} and spaces around = together."""
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"[^\s{]*\{[^}]*\}[^\s]*|\S+", text)


def parse_file(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    subcircuits = {}
    current = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        tokens = tokenise(text)
        head = tokens[0].lower()

        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: nested .subckt")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports, defaults = split_parameters(tokens[2:], where)
            current = Subcircuit(tokens[1].lower(), ports, defaults)
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
            continue
        if current is None:
            raise NetlistError(f"{where}: line outside a subcircuit: {text}")
        if head[0] not in "nxrc":
            raise NetlistError(f"{where}: unparsed line: {text}")
        current.elements.append((where, tokens))

    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

@dataclass
class Tally:
    devices: int = 0
    folded: int = 0
    fins: int = 0
    device_area: float = 0.0
    resistors: int = 0
    resistor_area: float = 0.0
    capacitors: int = 0
    capacitor_area: float = 0.0

    @property
    def transistor_area(self):
        return LAYOUT_FACTOR * self.device_area

    @property
    def passive_area(self):
        return self.resistor_area + self.capacitor_area

    @property
    def total(self):
        return self.transistor_area + self.passive_area


def count_param(named, key, scope, where, default=1):
    if key not in named:
        return default
    value = evaluate(named[key], scope, where)
    if value < 1 or value != round(value):
        raise NetlistError(f"{where}: {key}={value:g} is not a positive whole number")
    return int(round(value))


def add_transistor(tally, tokens, scope, copies, where):
    positional, named = split_parameters(tokens, where)
    if len(positional) != 5:
        raise NetlistError(f"{where}: transistor needs four nodes and a model")
    model = positional[4].lower()
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown model {positional[4]!r}")
    unknown = set(named) - {"l", "nfin", "nf", "m"}
    if unknown:
        raise NetlistError(f"{where}: transistor parameter {', '.join(sorted(unknown))} "
                           f"not understood")
    if "nfin" not in named:
        raise NetlistError(f"{where}: transistor without nfin")
    if "l" in named and abs(evaluate(named["l"], scope, where) - GATE_LENGTH) > 1e-12:
        raise NetlistError(f"{where}: gate length {named['l']} is not the kit's 20 nm")
    fins = count_param(named, "nfin", scope, where)
    fingers = count_param(named, "nf", scope, where)
    multiplier = count_param(named, "m", scope, where)

    count = copies * multiplier
    height = (fins + FIN_OVERHEAD) * FIN_PITCH
    length = (fingers + DIFFUSION_BREAK) * GATE_PITCH
    tally.devices += count
    tally.folded += count if fingers > 1 else 0
    tally.fins += count * fins * fingers
    tally.device_area += count * height * length


def passive_value(tokens, scope, where):
    positional, named = split_parameters(tokens, where)
    if len(positional) != 3 or named:
        raise NetlistError(f"{where}: expected two nodes and one value")
    text = positional[2]
    names = set(NAME.findall(NUMBER.sub("0", text)))
    return evaluate(text, scope, where), names


def add_resistor(tally, tokens, scope, copies, where):
    value, names = passive_value(tokens, scope, where)
    if "rscale" not in names:
        raise NetlistError(f"{where}: resistor not scaled by rscale")
    if value <= 0:
        raise NetlistError(f"{where}: resistor of {value:g} ohm")
    squares = value / SHEET_RESISTANCE + RESISTOR_HEADS
    tally.resistors += copies
    tally.resistor_area += copies * squares * RESISTOR_WIDTH * RESISTOR_PITCH


def add_capacitor(tally, tokens, scope, copies, where):
    value, names = passive_value(tokens, scope, where)

    # wire loads stand for routing, not drawn capacitors
    if "wire" in names:
        return
    if "cscale" not in names:
        raise NetlistError(f"{where}: capacitor scaled by neither cscale nor wire")
    if value <= 0:
        raise NetlistError(f"{where}: capacitor of {value:g} F")
    tally.capacitors += copies
    tally.capacitor_area += copies * value * 1e15 / CAP_DENSITY


def flatten(subcircuits, name, tally, scope, copies=1, stack=()):
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {name!r} not defined")
    if name in stack:
        raise NetlistError(f"subcircuit {name!r} instantiates itself")
    cell = subcircuits[name]

    for where, tokens in cell.elements:
        kind = tokens[0][0].lower()
        if kind == "n":
            add_transistor(tally, tokens[1:], scope, copies, where)
        elif kind == "r":
            add_resistor(tally, tokens[1:], scope, copies, where)
        elif kind == "c":
            add_capacitor(tally, tokens[1:], scope, copies, where)
        else:
            instance(subcircuits, cell, tokens, scope, tally, copies, stack, where)


def instance(subcircuits, parent, tokens, scope, tally, copies, stack, where):
    positional, named = split_parameters(tokens[1:], where)
    if not positional:
        raise NetlistError(f"{where}: instance without a subcircuit")
    child_name = positional[-1].lower()
    if child_name not in subcircuits:
        raise NetlistError(f"{where}: subcircuit {positional[-1]!r} not defined")
    child = subcircuits[child_name]
    if len(positional) - 1 != len(child.ports):
        raise NetlistError(f"{where}: {len(positional) - 1} nodes for "
                           f"{len(child.ports)} ports of {child_name}")
    unknown = set(named) - set(child.defaults) - {"m"}
    if unknown:
        raise NetlistError(f"{where}: {child_name} has no parameter "
                           f"{', '.join(sorted(unknown))}")

    child_scope = dict(GLOBALS)
    for key, text in child.defaults.items():
        child_scope[key] = evaluate(text, GLOBALS, where)
    for key, text in named.items():
        if key != "m":
            child_scope[key] = evaluate(text, scope, where)
    multiplier = count_param(named, "m", scope, where)

    key = PARALLEL_COPIES.get(child_name)
    if key:
        if key not in child_scope:
            raise NetlistError(f"{where}: {child_name} has no copy parameter {key!r}")
        parallel = child_scope[key]
        if parallel < 1 or parallel != round(parallel):
            raise NetlistError(f"{where}: {key}={parallel:g} is not a whole count")
        multiplier *= int(round(parallel))
        child_scope[key] = 1.0

    flatten(subcircuits, child_name, tally, child_scope, copies * multiplier,
            stack + (parent.name,))


def block_tally(path, name):
    subcircuits = parse_file(path)
    if name not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {name!r}")
    top = subcircuits[name]
    scope = dict(GLOBALS)
    for key, text in top.defaults.items():
        scope[key] = evaluate(text, GLOBALS, f"{path}: .subckt {name}")
    tally = Tally()
    flatten(subcircuits, name, tally, scope)
    return tally


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def netlist_revision(folder):
    """Last commit that changed the netlists, marked when they differ from it."""
    folder = Path(folder).resolve()
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "."],
                                cwd=folder, capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--", "."],
                                 cwd=folder, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "netlists outside a git checkout"
    if not commit.stdout.strip():
        return "netlists not committed"
    revision = f"netlists of commit {commit.stdout.strip()}"
    return revision + (" with local changes" if changes.stdout.strip() else "")


def estimate(folder=ROOT / "spice"):
    rows = []
    for name in BLOCKS:
        copies, reason = SLICE_COPIES[name]
        path = Path(folder) / f"{name}.sp"
        tally = block_tally(path, name)
        if tally.devices == 0:
            raise NetlistError(f"{path}: {name} holds no transistor")
        rows.append((name, copies, reason, tally))
    return rows


def table_lines(rows):
    header = ("Block", "Copies", "Devices", "Fins", "Transistors", "Passives",
              "One copy", "In slice")
    units = ("", "", "", "", "(um^2)", "(um^2)", "(um^2)", "(um^2)")
    lines = []
    for name, copies, _, tally in rows:
        lines.append((name, str(copies), str(tally.devices), str(tally.fins),
                      f"{tally.transistor_area:.1f}", f"{tally.passive_area:.1f}",
                      f"{tally.total:.1f}", f"{copies * tally.total:.1f}"))
    total = sum(copies * tally.total for _, copies, _, tally in rows)
    lines.append(("slice", "", "", "", "", "", "", f"{total:.1f}"))
    return header, units, lines, total


def text_table(rows):
    header, units, lines, _ = table_lines(rows)
    widths = [max(len(r[i]) for r in (header, units, *lines)) for i in range(len(header))]

    def row(cells):
        first = cells[0].ljust(widths[0])
        rest = [c.rjust(w) for c, w in zip(cells[1:], widths[1:])]
        return "  ".join([first, *rest]).rstrip()

    rule = "  ".join("-" * w for w in widths)
    return "\n".join([row(header), row(units), rule, *map(row, lines[:-1]), rule,
                      row(lines[-1])])


def rst_table(rows):
    header, units, lines, _ = table_lines(rows)
    cells = [[f"{h} {u}".strip() for h, u in zip(header, units)], *lines]
    out = [".. list-table:: Area estimate of the analog blocks",
           "   :header-rows: 1", ""]
    for cell_row in cells:
        out.append(f"   * - {cell_row[0]}")
        out.extend(f"     - {cell}" if cell else "     -" for cell in cell_row[1:])
    return "\n".join(out)


def copies_table(rows):
    out = [".. list-table:: Copies of each block in one slice",
           "   :header-rows: 1", "", "   * - Block", "     - Copies", "     - Count"]
    for name, copies, reason, _ in rows:
        out += [f"   * - {name}", f"     - {copies}", f"     - {reason}"]
    return "\n".join(out)


def reflow(text, width=76):
    """Paragraphs rewrapped, headings, comments, lists and tables kept."""
    blocks = []
    for block in text.split("\n\n"):
        lines = block.splitlines()
        kept = any(line[:1].isspace() or line.startswith("..") or
                   set(line) <= set("=-") for line in lines)
        blocks.append(block if kept else textwrap.fill(" ".join(lines), width))
    return "\n\n".join(blocks)


def fingers_sentence(rows):
    folded = sum(tally.folded for _, _, _, tally in rows)
    if folded == 0:
        return ("Every transistor in the netlists is a single finger, so each "
                "counts two gate pitches.")
    return (f"Only {folded} transistors in one copy of each block have more than "
            f"one finger, and every other one counts two gate pitches.")


def document(rows, revision):
    _, _, _, total = table_lines(rows)
    return reflow(f"""\
.. Generated by ``make area`` (python3 -m model.area --write doc/area.rst).
.. Edit model/area.py and run ``make area`` again in place of editing this file.

11. Area estimate
=================

The slice is not drawn, so the area of each analog block is estimated from
the transistors, resistors and capacitors of its netlist. Every subcircuit
is flattened into its block, with instance counts multiplied and each
parameter resolved as the block sets it. The figures come from ``make area``
on the {revision},
from schematic netlists and not from a layout. No simulation is involved. The analog blocks of one slice take an estimated
{total:,.0f} um^2.

11.1 Transistors
----------------

The rules are those of the ASAP7 design rule manual (PDK release 1p).
Section 3.3 gives the fin pitch of {FIN_PITCH * 1e3:.0f} nm (FIN.S.1), section
3.4 the contacted gate pitch of {GATE_PITCH * 1e3:.0f} nm (GATE.S.1) and the
gate length of 20 nm (GATE.W.1), and section 3.5 the ACTIVE rules. A
transistor of nfin fins and nf fingers is taken as (nfin + {FIN_OVERHEAD}) fin
pitches high and (nf + {DIFFUSION_BREAK}) gate pitches long, and one with
m = k counts k times. The extra fin pitches stand for the
ACTIVE spacing of ACTIVE.S.1 (27 nm) and a share of the ACTIVE to WELL
spacing and enclosure at the N to P boundary (ACTIVE.WELL.S.4 and
ACTIVE.WELL.EN.1, 27 nm each). The extra gate pitch is the diffusion break
to the next device.

{fingers_sentence(rows)} A folded layout shares diffusion between fingers
and would need up to about half of this for the wide input pairs, drivers
and switches.

The device area of every block is multiplied by {LAYOUT_FACTOR:g}. The factor
covers well and substrate taps, the dummy gates that GATE.S.3 requires
beside the gates at a device edge, and the M1 to M3 tracks that do not fit
over the devices. It is an assumption for hand-drawn analog layout at this
size and is not derived from the manual.

11.2 Resistors and capacitors
-----------------------------

The blocks use ideal resistors and capacitors scaled by ``rscale`` and
``cscale``, and they are sized here at their nominal values. The kit on
this machine has no resistor or capacitor device, and its design rule manual
gives neither a sheet resistance nor dielectric data, so both densities
below are assumptions.

.. list-table:: Assumed passive densities
   :header-rows: 1

   * - Element
     - Assumption
   * - Capacitor
     - MOM in M1 to M3 at {CAP_DENSITY:g} fF/um^2
   * - Resistor
     - {SHEET_RESISTANCE:g} ohm/square, {RESISTOR_WIDTH:g} um wide on a
       {RESISTOR_PITCH:g} um pitch, plus {RESISTOR_HEADS:g} squares for the
       contact heads

The manual's M1 to M3 lines of 18 nm at 36 nm pitch (section 3.12) give
about 1.5 fF/um^2 a layer from the side walls alone, for an assumed metal
thickness of 36 nm and a relative permittivity of 3. The assumed density
for three layers is lower than three times that, to allow for vias, plate
edges and spacing to other nets.

Wire loads (``wire`` x 0.15 fF on every net and the 10 fF pad route) stand
for routing and are not counted. A resistor is sized by its value alone and
not by its current. The termination legs and the largest driver legs carry
milliamperes and will be drawn wider than assumed here. The 1 pF decoupling
capacitor of vref_dac takes most of that block's area as a MOM capacitor
and would be several times smaller as a MOS capacitor.

The driver simulates its four slices as one slice scaled by four (``n`` =
4), which divides its resistors by four. The estimate counts four slices at
``n`` = 1, because a resistor's area grows with its value.

11.3 Blocks
-----------

The table gives for one copy of each block its devices (a transistor with
m = k counts k times), its total fins, its transistor area with the layout
factor, its passive area and its estimate, and then the area of all copies
in one slice.

{rst_table(rows)}

11.4 Copies in one slice
------------------------

One slice holds eight DQ pins and one differential strobe pair. The strobe
pair is driven by two serialisers and two drivers with their terminations,
as in the lane testbench, and received by one strobe_rx. The counts of
zq_replica and vref_dac are assumptions, because the architecture does not
state whether they are shared.

{copies_table(rows)}

The strobe tree (a stated 20 fF wire load feeding the eight deskew lines)
and the pad routes are not blocks and are left out. Pads and ESD protection
are outside the slice.
""")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area estimate of the analog blocks")
    parser.add_argument("--spice", default=ROOT / "spice", type=Path)
    parser.add_argument("--write", type=Path, help="reStructuredText output")
    args = parser.parse_args(argv)

    try:
        rows = estimate(args.spice)
    except NetlistError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print(text_table(rows))
    if args.write:
        args.write.write_text(document(rows, netlist_revision(args.spice)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
