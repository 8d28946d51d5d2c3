"""Verilog models of gate primitives, with specify delays taken from a Liberty library."""

from . import liberty, logic

PRIMITIVES = {"&": "and", "|": "or", "^": "xor"}
INVERTED = {"&": "nand", "|": "nor", "^": "xnor"}


class VerilogError(ValueError):
    pass


class Netlist:
    def __init__(self):
        self.wires, self.gates = [], []

    def wire(self):
        name = f"net{len(self.wires)}"
        self.wires.append(name)
        return name

    def drive(self, tree, target=None):
        """The net that carries tree, adding gates; target names the net to drive where one is wanted."""
        kind = tree[0]
        if kind == "name" and target is None:
            return tree[1]
        if kind == "const" and target is None:
            return f"1'b{tree[1]}"
        if kind in ("name", "const"):
            self.gates.append(("buf", target, [tree[1] if kind == "name" else f"1'b{tree[1]}"]))
            return target
        if kind == "!" and tree[1][0] in INVERTED:
            inner = tree[1]
            operands = [self.drive(part) for part in inner[1:]]
            return self.gate(INVERTED[inner[0]], operands, target)
        if kind == "!":
            return self.gate("not", [self.drive(tree[1])], target)
        return self.gate(PRIMITIVES[kind], [self.drive(part) for part in tree[1:]], target)

    def gate(self, primitive, operands, target):
        net = target or self.wire()
        self.gates.append((primitive, net, operands))
        return net


def delay_at(table_group, slew, load):
    """A table's value at one of its grid points."""
    slews = liberty.numbers(table_group.attributes["index_1"])[0]
    loads = liberty.numbers(table_group.attributes["index_2"])[0]
    values = liberty.numbers(table_group.attributes["values"])
    if slew not in slews or load not in loads:
        raise VerilogError(f"slew {slew} ns and load {load} pF are not a grid point of {table_group.kind}")
    return values[slews.index(slew)][loads.index(load)]


def path_delays(pin_group, related, slew, load):
    """The delays of the path from related to the output: (rise, fall), or the six of a three-state output."""
    found = {}
    for timing in pin_group.all("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        kind = timing.attributes.get("timing_type", "combinational")
        for table in timing.groups:
            if table.kind in ("cell_rise", "cell_fall"):
                found[kind, table.kind] = delay_at(table, slew, load)
    if not found:
        raise VerilogError(f"no delay table from {related}")
    if "three_state" not in pin_group.attributes:
        try:
            return found["combinational", "cell_rise"], found["combinational", "cell_fall"]
        except KeyError:
            raise VerilogError(f"the combinational arc from {related} lacks a rise or fall table") from None

    def pick(*keys):
        for key in keys:
            if key in found:
                return found[key]
        raise VerilogError(f"no {keys[-1][0]} {keys[-1][1]} table from {related}")

    rise = pick(("combinational", "cell_rise"), ("three_state_enable", "cell_rise"))
    fall = pick(("combinational", "cell_fall"), ("three_state_enable", "cell_fall"))
    # order 01 10 0z z1 1z z0
    return (rise, fall, pick(("three_state_disable", "cell_rise")), pick(("three_state_enable", "cell_rise")),
            pick(("three_state_disable", "cell_fall")), pick(("three_state_enable", "cell_fall")))


def module(cell_group, slew, load, generator_line):
    outputs = [pin for pin in cell_group.all("pin") if pin.attributes.get("direction") == "output"]
    inputs = [pin.name for pin in cell_group.all("pin") if pin.attributes.get("direction") == "input"]
    if len(outputs) != 1:
        raise VerilogError(f"{cell_group.name} has {len(outputs)} outputs; one is written")
    output = outputs[0]
    netlist = Netlist()
    function = logic.parse(output.attributes["function"])
    if "three_state" in output.attributes:
        off = netlist.drive(logic.parse(output.attributes["three_state"]))
        if function[0] == "!":
            netlist.gate("notif0", [netlist.drive(function[1]), off], output.name)
        else:
            netlist.gate("bufif0", [netlist.drive(function), off], output.name)
    else:
        netlist.drive(function, output.name)

    lines = [f"// {generator_line}", "`timescale 1ns/1ps", "`celldefine", f"module {cell_group.name} ({', '.join([*inputs, output.name])});", ""]
    lines += [f"\tinput {', '.join(inputs)};", f"\toutput {output.name};"]
    if netlist.wires:
        lines.append(f"\twire {', '.join(netlist.wires)};")
    lines.append("")
    lines += [f"\t{primitive} ({', '.join([net, *operands])});" for primitive, net, operands in netlist.gates]
    lines += ["", "\tspecify"]
    for pin in inputs:
        delays = path_delays(output, pin, slew, load)
        lines.append(f"\t\t({pin} => {output.name}) = ({', '.join(f'{value:.3f}' for value in delays)});")
    lines += ["\tendspecify", "", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
