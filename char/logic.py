"""Liberty functions, and the arcs that a cell's function gives."""

import itertools
import re
from dataclasses import dataclass

Z = "z"

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def parse(text):
    """A Liberty function ('!', '&', '|', '^', parentheses, constants) as a nested tuple."""
    tokens = []
    for match in _TOKEN.finditer(text.strip()):
        name, constant, symbol = match.groups()
        if symbol and symbol not in "!&|^()":
            raise FunctionError(f"unexpected {symbol!r} in function {text!r}")
        tokens.append(("name", name) if name else ("const", int(constant)) if constant else ("op", symbol))
    if not tokens:
        raise FunctionError("empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take(expected=None):
        nonlocal position
        token = peek()
        if token[0] is None or (expected and token != ("op", expected)):
            raise FunctionError(f"function {text!r} ends early or is garbled")
        position += 1
        return token

    def binary(operator, lower):
        def rule():
            left = lower()
            while peek() == ("op", operator):
                take()
                left = (operator, left, lower())
            return left
        return rule

    def unary():
        kind, value = peek()
        if (kind, value) == ("op", "!"):
            take()
            return ("!", unary())
        if (kind, value) == ("op", "("):
            take()
            inner = either()
            take(")")
            return inner
        if kind in ("name", "const"):
            take()
            return (kind, value)
        raise FunctionError(f"function {text!r} is garbled near token {position + 1}")

    both = binary("&", unary)
    differ = binary("^", both)
    either = binary("|", differ)
    tree = either()
    if position != len(tokens):
        raise FunctionError(f"function {text!r} has more after token {position}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise FunctionError(f"no level for {tree[1]}")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def condition(levels):
    """A Liberty 'when' string for the given pin levels, in the given order."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    three_state: str = ""

    def __post_init__(self):
        used = names(parse(self.function)) | (names(parse(self.three_state)) if self.three_state else set())
        if unknown := used - set(self.inputs):
            raise FunctionError(f"{self.name}: the function names {', '.join(sorted(unknown))}, which are not inputs")

    def output_level(self, levels):
        """0, 1 or Z for the given input levels."""
        if self.three_state and evaluate(parse(self.three_state), levels):
            return Z
        return evaluate(parse(self.function), levels)

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))


@dataclass(frozen=True)
class Edge:
    """One input edge with the other inputs held: the output level before and after."""
    pin: str
    side: tuple      # ((name, level), ...) of the other inputs
    rising: bool
    before: object
    after: object

    @property
    def kind(self):
        if self.before == self.after:
            return "quiet"
        if self.before == Z:
            return "enable"
        if self.after == Z:
            return "disable"
        return "combinational"

    @property
    def output_rises(self):
        """The Liberty sense of the output's table: rise for 0 to 1, Z to 1 and 0 to Z."""
        if self.kind == "disable":
            return self.before == 0
        return self.after == 1


def edges(cell):
    """Every single-input edge of the cell."""
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            for rising in (True, False):
                before = cell.output_level(dict(side) | {pin: int(not rising)})
                after = cell.output_level(dict(side) | {pin: int(rising)})
                found.append(Edge(pin, side, rising, before, after))
    return found


def timing_type(kind):
    return {"combinational": "combinational", "enable": "three_state_enable", "disable": "three_state_disable"}[kind]


def sense(edge_list):
    """positive_unate, negative_unate or non_unate for the edges of one arc.

    A three-state arc's sense is that of enabling or disabling the output, whatever level the output takes:
    positive where the related pin's rise does it.
    """
    if any(edge.kind in ("enable", "disable") for edge in edge_list):
        same = {edge.rising for edge in edge_list}
    else:
        same = {edge.rising == edge.output_rises for edge in edge_list}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"
