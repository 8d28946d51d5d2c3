"""What the SET benches need to know of a cell: its function from Liberty, and its devices and nodes from a netlist."""

import argparse
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from char import liberty, logic

KIT = "ihp-sg13g2"
KIT_PREFIX = "sg13g2_"
ROOT = Path(__file__).resolve().parent.parent
OUR_LIBERTY = ROOT / "views/lib/beset_tt.lib"
# the function does not depend on the corner, so one library serves
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RAILS = ("VDD", "VSS")


class CellError(RuntimeError):
    pass


def liberty_path(name, pdk_root=None):
    if name.startswith(KIT_PREFIX):
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CellError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
        return Path(pdk_root) / KIT / KIT_LIBERTY
    return OUR_LIBERTY


def cell_group(text, name):
    """The text of one cell's group in a Liberty file, found by its braces."""
    found = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not found:
        raise CellError(f"no cell {name} in the Liberty text")
    depth, position = 1, found.end()
    while depth:
        brace = re.compile(r"[{}]").search(text, position)
        if not brace:
            raise CellError(f"the Liberty group of {name} is not closed")
        depth += 1 if brace.group(0) == "{" else -1
        position = brace.end()
    return text[found.start():position]


def operators(function):
    """Liberty's '*' and '+' as the '&' and '|' that char.logic reads."""
    return function.replace("*", "&").replace("+", "|")


def liberty_cell(name, path):
    """A char.logic.Cell with the function, inputs and single output that Liberty gives."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CellError(f"cannot read {path}: {error}") from None
    try:
        group = liberty.parse(cell_group(text, name))
    except liberty.LibertyError as error:
        raise CellError(f"{path}, cell {name}: {error}") from None
    inputs, outputs = [], []
    for pin in group.all("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin)
        else:
            raise CellError(f"{path}, cell {name}: pin {pin.name} has direction {direction!r}")
    if len(outputs) != 1:
        raise CellError(f"{path}, cell {name}: {len(outputs)} outputs, the benches take one")
    output = outputs[0]
    if "function" not in output.attributes:
        raise CellError(f"{path}, cell {name}: output {output.name} has no function")
    try:
        return logic.Cell(name, tuple(inputs), output.name, operators(output.attributes["function"]),
                          operators(output.attributes.get("three_state", "")))
    except logic.FunctionError as error:
        raise CellError(f"{path}, cell {name}: {error}") from None


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    @property
    def diffusion(self):
        if "nmos" in self.model:
            return "n"
        if "pmos" in self.model:
            return "p"
        raise CellError(f"device {self.name}: model {self.model} is neither an NMOS nor a PMOS")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)     # (node, node, farads)

    def diffusions(self, skip=()):
        """{node: 'n', 'p' or 'np'} for every node that touches a source or drain, other than the rails and skip."""
        found = {}
        for device in self.devices:
            for node in (device.drain, device.source):
                if node in RAILS or node in skip:
                    continue
                found[node] = "".join(sorted(set(found.get(node, "")) | {device.diffusion}))
        return found

    def capacitance(self, node):
        """Farads of the netlist's capacitors on a node, to anything."""
        return sum(value for first, second, value in self.capacitors if node in (first, second))


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise CellError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * _SCALE.get(found.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def read_subckt(text, name):
    """The devices and capacitors of one flat .subckt (MOS devices as X or M lines)."""
    subckt, inside = None, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CellError("a .subckt line without a name")
            inside = words[1] == name
            if inside:
                if subckt is not None:
                    raise CellError(f"two .subckt {name} in the netlist")
                subckt = Subckt(name, words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] in "xm":
            if len(words) < 6:
                raise CellError(f"{name}: device line too short: {line}")
            model = words[5].lower()
            if "mos" not in model:
                raise CellError(f"{name}: {words[0]} is a call of {words[5]}, and the netlist must be flat")
            subckt.devices.append(Device(words[0], *words[1:5], model))
        elif keyword[0] == "c":
            if len(words) < 4:
                raise CellError(f"{name}: capacitor line too short: {line}")
            subckt.capacitors.append((words[1], words[2], spice_number(words[3])))
        elif keyword[0] in "r":
            continue
        else:
            raise CellError(f"{name}: cannot read netlist line {line}")
    if subckt is None:
        raise CellError(f"no .subckt {name} in the netlist")
    if not subckt.devices:
        raise CellError(f"{name}: no transistors in the netlist")
    for rail in RAILS:
        if rail not in subckt.ports:
            raise CellError(f"{name}: no port {rail}")
    return subckt


def expose(text, name, nodes):
    """The netlist with the given inner nodes of one .subckt added to its ports, so that a bench can reach them."""
    lines, done = [], False
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            extra = [node for node in nodes if node not in words[2:]]
            line = " ".join(words + extra)
            done = True
        lines.append(line)
    if not done:
        raise CellError(f"no .subckt {name} in the netlist")
    return "\n".join(lines)


def bench_parser(prog, description, table):
    """The command line that both benches take: the SIGNOFF_ variables, with options that stand in for them."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--table", help=f"default: {table}")
    parser.add_argument("--liberty", help="default: views/lib for our cells, the kit's for sg13g2 cells")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    return parser
