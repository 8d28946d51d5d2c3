#!/usr/bin/env python3
"""Write two reordered copies of a circuit, CELL_rs and CELL_rl, each with every subcircuit it uses written inline.

In CELL_rs every series stack (devices of one type chained through nets that are no port and touch exactly two
source/drain terminals and nothing else) has its gate nets, w, l and ng in reverse order along the chain, while its
other nets and its device names stay in place. In CELL_rl the M and X lines of every subcircuit are in reverse order.
"""

import argparse
import dataclasses
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
DEVICE_PARAMETERS = ("w", "l", "ng")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[fpnumkFPNUMK]?")

# suffix of the copy and the rule it is written by
RULES = {
    "_rs": "every series stack reversed",
    "_rl": "the device lines of every subcircuit reversed",
}


class ReorderError(Exception):
    pass


@dataclasses.dataclass
class Card:
    source: str
    line: int
    text: str

    def at(self):
        return f"{self.source}:{self.line}"


@dataclasses.dataclass
class Element:
    card: Card
    name: str
    nets: list  # drain, gate, source, bulk of a device; the nets of a call in port order
    model: str = ""  # a device's
    parameters: list = dataclasses.field(default_factory=list)  # a device's (key, value) as written
    subckt: str = ""  # a call's

    @property
    def is_device(self):
        return not self.subckt

    def text(self):
        tail = [self.model] if self.is_device else [self.subckt]
        return " ".join([self.name, *self.nets, *tail] + [f"{key}={value}" for key, value in self.parameters])


@dataclasses.dataclass
class Subckt:
    card: Card
    name: str
    ports: list
    pininfo: list = dataclasses.field(default_factory=list)
    elements: list = dataclasses.field(default_factory=list)


def shown(path):
    """A path relative to the work tree when it is inside it."""
    absolute = Path(os.path.abspath(path))
    try:
        return str(absolute.relative_to(ROOT))
    except ValueError:
        return str(absolute)


# reading

def read_text(path, card=None):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) else "not text"
        if card is None:
            raise ReorderError(f"cannot read {path}: {reason}") from None
        raise ReorderError(f"{card.at()}: cannot read included file {path}: {reason}") from None


def cards_of(text, source):
    """Logical lines: comments dropped except *.PININFO, '+' lines joined to the card before them."""
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            if line.split()[0].lower() == "*.pininfo":
                cards.append(Card(source, number, line))
            continue
        if line.startswith("+"):
            if not cards:
                raise ReorderError(f"{source}:{number}: continuation line without a card before it")
            cards[-1].text += " " + line[1:].strip()
            continue
        cards.append(Card(source, number, line))
    return cards


def fields_of(card):
    """Positional fields, then (key, value) parameters."""
    positional, parameters = [], []
    for token in re.sub(r"\s*=\s*", "=", card.text).split():
        if "=" not in token:
            if parameters:
                raise ReorderError(f"{card.at()}: field {token!r} after the parameters")
            positional.append(token)
            continue
        key, value = token.split("=", 1)
        if not key or not value or "=" in value:
            raise ReorderError(f"{card.at()}: garbled parameter {token!r}")
        parameters.append((key, value))
    if not positional:
        raise ReorderError(f"{card.at()}: garbled card {card.text!r}")
    if any(key.lower() == "m" for key, _ in parameters):
        raise ReorderError(f"{card.at()}: m= on {positional[0]} is refused (repeat the line instead)")
    return positional, parameters


def device(card):
    positional, parameters = fields_of(card)
    name = positional[0]
    if len(positional) != 6:
        raise ReorderError(f"{card.at()}: device {name} needs exactly drain, gate, source, bulk and model")
    model = positional[5]
    if model.lower() not in MODELS:
        raise ReorderError(f"{card.at()}: model {model} of {name} is not one of {', '.join(MODELS)}")

    keys = [key.lower() for key, _ in parameters]
    for key, value in parameters:
        if key.lower() not in DEVICE_PARAMETERS:
            raise ReorderError(f"{card.at()}: parameter {key} on {name} is not one of w, l, ng")
        if not NUMBER.fullmatch(value):
            raise ReorderError(f"{card.at()}: bad number {value!r} for {key} on {name}")
    if len(set(keys)) != len(keys):
        raise ReorderError(f"{card.at()}: a parameter is given twice on {name}")
    if "w" not in keys or "l" not in keys:
        raise ReorderError(f"{card.at()}: device {name} needs w= and l=")
    return Element(card, name, positional[1:5], model=model, parameters=parameters)


def call(card):
    positional, parameters = fields_of(card)
    name = positional[0]
    if parameters:
        raise ReorderError(f"{card.at()}: parameters on subcircuit call {name} are not supported")
    if len(positional) < 2:
        raise ReorderError(f"{card.at()}: subcircuit call {name} names no subcircuit")
    return Element(card, name, positional[1:-1], subckt=positional[-1])


def include_path(card):
    parts = card.text.split(None, 1)
    rest = parts[1].strip() if len(parts) == 2 else ""
    if rest.startswith('"'):
        close = rest.find('"', 1)
        if close < 0 or rest[close + 1:].strip():
            raise ReorderError(f"{card.at()}: garbled .include")
        name = rest[1:close]
    else:
        words = rest.split()
        if len(words) != 1:
            raise ReorderError(f"{card.at()}: garbled .include")
        name = words[0]
    if not name:
        raise ReorderError(f"{card.at()}: .include without a file")
    return os.path.normpath(os.path.join(os.path.dirname(card.source), name))


class Reader:
    def __init__(self):
        self.subckts = {}  # in order of definition
        self.including = []

    def read(self, path, card=None):
        identity = os.path.realpath(path)
        if identity in self.including:
            raise ReorderError(f"{card.at()}: {path} includes itself")
        text = read_text(path, card)
        self.including.append(identity)

        open_subckt = None
        for card in cards_of(text, str(path)):
            words = card.text.split()
            head = words[0].lower()

            if head == "*.pininfo":
                if open_subckt:
                    open_subckt.pininfo.append(card.text)
            elif head == ".subckt":
                if open_subckt:
                    raise ReorderError(f"{card.at()}: .subckt inside .subckt {open_subckt.name}")
                open_subckt = self.subckt(card)
            elif head == ".ends":
                if not open_subckt:
                    raise ReorderError(f"{card.at()}: .ends without .subckt")
                if len(words) > 2 or (len(words) == 2 and words[1].lower() != open_subckt.name.lower()):
                    raise ReorderError(f"{card.at()}: {card.text!r} does not close .subckt {open_subckt.name}")
                self.subckts[open_subckt.name] = open_subckt
                open_subckt = None
            elif head in (".include", ".inc"):
                if open_subckt:
                    raise ReorderError(f"{card.at()}: .include inside .subckt {open_subckt.name}")
                self.read(include_path(card), card)
            elif head == ".end":
                break
            elif head.startswith("."):
                raise ReorderError(f"{card.at()}: card {words[0]} is not read")
            elif not open_subckt:
                raise ReorderError(f"{card.at()}: element {words[0]} outside .subckt")
            else:
                self.add(card, open_subckt)

        if open_subckt:
            raise ReorderError(f"{open_subckt.card.at()}: no .ends for .subckt {open_subckt.name}")
        self.including.pop()

    def subckt(self, card):
        positional, parameters = fields_of(card)
        if parameters:
            raise ReorderError(f"{card.at()}: parameters on .subckt are not supported")
        if len(positional) < 2:
            raise ReorderError(f"{card.at()}: .subckt without a name")
        name, ports = positional[1], positional[2:]
        if len(set(ports)) != len(ports):
            raise ReorderError(f"{card.at()}: .subckt {name} names a port twice")
        if name in self.subckts:
            raise ReorderError(f"{card.at()}: subcircuit {name} is defined twice "
                               f"(first at {self.subckts[name].card.at()})")
        return Subckt(card, name, ports)

    @staticmethod
    def add(card, subckt):
        letter = card.text[0].lower()
        if letter == "m":
            element = device(card)
        elif letter == "x":
            element = call(card)
        else:
            raise ReorderError(f"{card.at()}: element {card.text.split()[0]} is not read (only M and X lines are)")
        if any(other.name == element.name for other in subckt.elements):
            raise ReorderError(f"{card.at()}: element {element.name} appears twice in {subckt.name}")
        subckt.elements.append(element)


def read_circuit(path, top):
    """The subcircuit top and every subcircuit it calls, in the order they are defined."""
    reader = Reader()
    reader.read(str(path))
    if top not in reader.subckts:
        raise ReorderError(f"{path}: no .subckt {top}")

    used = set()

    def visit(name, calling):
        used.add(name)
        for element in reader.subckts[name].elements:
            if element.is_device:
                continue
            target = reader.subckts.get(element.subckt)
            if target is None:
                raise ReorderError(f"{element.card.at()}: call {element.name} to undefined subcircuit "
                                   f"{element.subckt}")
            if len(target.ports) != len(element.nets):
                raise ReorderError(f"{element.card.at()}: call {element.name} passes {len(element.nets)} nets to "
                                   f"{target.name}, which has {len(target.ports)} ports")
            if target.name in calling:
                raise ReorderError(f"{element.card.at()}: call {element.name} of {target.name} is recursive")
            if target.name not in used:
                visit(target.name, calling + [target.name])

    visit(top, [top])
    return [subckt for name, subckt in reader.subckts.items() if name in used]


# rules

def series_stacks(subckt):
    """Each chain of two or more devices of one type joined through internal nodes, from one end to the other,
    as indices into the subcircuit's elements."""
    devices = [index for index, element in enumerate(subckt.elements) if element.is_device]
    terminals = defaultdict(list)  # net -> the device on each of its source/drain terminals
    elsewhere = set(subckt.ports)  # nets on a port, a gate, a bulk or a call
    for element in subckt.elements:
        if not element.is_device:
            elsewhere.update(element.nets)
    for index in devices:
        drain, gate, source, bulk = subckt.elements[index].nets
        terminals[drain].append(index)
        terminals[source].append(index)
        elsewhere.update((gate, bulk))

    def kind(index):
        return MODELS[subckt.elements[index].model.lower()]

    links = defaultdict(list)  # device -> [(internal node, device across it)]
    for net, touching in terminals.items():
        if net in elsewhere or len(touching) != 2:
            continue
        first, second = touching
        if first != second and kind(first) == kind(second):
            links[first].append((net, second))
            links[second].append((net, first))

    stacks, seen = [], set()
    for start in devices:
        if start in seen or len(links[start]) != 1:
            continue
        chain, arrived_by = [start], None
        while True:
            onward = [(net, other) for net, other in links[chain[-1]] if net != arrived_by]
            if not onward:
                break
            arrived_by, following = onward[0]
            chain.append(following)
        seen.update(chain)
        stacks.append(chain)

    ring = [index for index in devices if links[index] and index not in seen]
    if ring:
        names = ", ".join(subckt.elements[index].name for index in ring)
        raise ReorderError(f"{subckt.card.at()}: devices {names} of {subckt.name} form a ring of internal nodes, "
                           f"which has no ends to reverse between")
    return stacks


def reverse_stacks(subckt):
    elements = [dataclasses.replace(element, nets=list(element.nets)) for element in subckt.elements]
    for chain in series_stacks(subckt):
        gates = [subckt.elements[index].nets[1] for index in chain]
        parameters = [subckt.elements[index].parameters for index in chain]
        for index, gate, sizes in zip(chain, reversed(gates), reversed(parameters)):
            elements[index].nets[1] = gate
            elements[index].parameters = list(sizes)
    return elements


def reverse_lines(subckt):
    return list(reversed(subckt.elements))


REORDER = {"_rs": reverse_stacks, "_rl": reverse_lines}


# writing

def reordered_text(subckts, top, suffix, source):
    lines = [f"* generated by tools/reorder_circuit.py from {shown(source)} by rule {suffix[1:]} "
             f"({RULES[suffix]}); do not edit"]
    for subckt in subckts:
        name = top + suffix if subckt.name == top else subckt.name
        lines += ["", " ".join([".subckt", name, *subckt.ports]), *subckt.pininfo]
        lines += [element.text() for element in REORDER[suffix](subckt)]
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_copies(circuit, top, out_dir):
    """Write TOP_rs.sp and TOP_rl.sp into out_dir; return [(cell, path)] of the copies."""
    subckts = read_circuit(circuit, top)
    texts = [(top + suffix, reordered_text(subckts, top, suffix, circuit)) for suffix in RULES]

    out_dir = Path(out_dir)
    written = []
    try:
        out_dir.mkdir(parents=True, exist_ok=True)
        for cell, text in texts:
            path = out_dir / f"{cell}.sp"
            path.write_text(text)
            written.append((cell, path))
    except OSError as error:
        raise ReorderError(f"cannot write into {out_dir}: {error.strerror}") from None
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("circuit", type=Path, help="SPICE file holding the cell")
    parser.add_argument("cell", help="the top .subckt")
    parser.add_argument("out_dir", type=Path, help="folder the copies are written into")
    arguments = parser.parse_args(argv)
    try:
        written = write_copies(arguments.circuit, arguments.cell, arguments.out_dir)
    except ReorderError as error:
        print(f"reorder_circuit: {error}", file=sys.stderr)
        return 1
    for _, path in written:
        print(f"reorder_circuit: wrote {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
