"""Liberty text: a writer for our cells and a reader for any library of plain groups and attributes."""

import re
from dataclasses import dataclass, field

HEADER_UNITS = [
    ("delay_model", "table_lookup"),
    ("time_unit", '"1ns"'),
    ("voltage_unit", '"1V"'),
    ("current_unit", '"1uA"'),
    ("pulling_resistance_unit", '"1kohm"'),
    ("leakage_power_unit", '"1pW"'),
]

THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
}


class LibertyError(ValueError):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(name, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  index_1 ({row(index_1)});"]
    if index_2 is not None:
        lines.append(f"{pad}  index_2 ({row(index_2)});")
        body = [f"{pad}    {row(values_row)}" for values_row in values]
    else:
        body = [f"{pad}    {row(values)}"]
    lines += [f"{pad}  values ( \\", ", \\\n".join(body) + " \\", f"{pad}  );", f"{pad}}}"]
    return lines


def write(name, corner, grid, cells, generator_line):
    """The text of one Liberty library."""
    slews, loads = grid.slews, grid.loads
    lines = [f"/* {generator_line} */", f"library ({name}) {{"]
    lines += [f"  {key} : {value};" for key, value in HEADER_UNITS] + ["  capacitive_load_unit (1,pf);"]
    lines += [f"  {key} : {value};" for key, value in THRESHOLDS.items()]
    lines += ["  slew_derate_from_library : 1;", f"  nom_process : 1;", f"  nom_temperature : {corner.temp:g};",
              f"  nom_voltage : {corner.vdd:g};", "  default_max_transition : " + number(slews[-1]) + ";",
              "  default_input_pin_cap : 0.006;", "  default_output_pin_cap : 0;", "  default_inout_pin_cap : 0.006;",
              "  default_fanout_load : 1;", "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
              f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {corner.temp:g};",
              f"    voltage : {corner.vdd:g};", "  }", f"  default_operating_conditions : {name};"]
    lines += ["  lu_table_template (delay_7x7) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", f"    index_1 ({row(slews)});", f"    index_2 ({row(loads)});", "  }",
              "  power_lut_template (energy_7x7) {", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", f"    index_1 ({row(slews)});", f"    index_2 ({row(loads)});", "  }",
              "  power_lut_template (energy_7) {", "    variable_1 : input_transition_time;", f"    index_1 ({row(slews)});", "  }"]
    for data in cells:
        lines += cell_lines(data, grid)
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_lines(data, grid):
    cell, slews, loads = data.cell, grid.slews, grid.loads
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(data.area)};", f"    cell_leakage_power : {number(data.cell_leakage)};"]
    for when, watts in data.leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(watts)};", f'      when : "{when}";', "    }"]
    lines += [f"    pin ({cell.output}) {{", '      direction : "output";', f'      function : "{cell.function}";']
    if cell.three_state:
        lines += [f'      three_state : "{cell.three_state}";', f"      capacitance : {number(data.output_capacitance)};"]
    lines += [f"      min_capacitance : {number(loads[0])};", f"      max_capacitance : {number(loads[-1])};"]
    for arc in data.arcs:
        lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};",
                  f"        timing_type : {arc.timing_type};"]
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if name in arc.tables:
                lines += table_lines(name, "delay_7x7", slews, loads, arc.tables[name], 8)
        lines.append("      }")
    for related, tables in data.power.items():
        lines += power_lines(f'related_pin : "{related}"', tables, "energy_7x7", slews, loads)
    lines.append("    }")
    for pin in cell.inputs:
        rise, fall = data.capacitance[pin]["rise"], data.capacitance[pin]["fall"]
        lines += [f"    pin ({pin}) {{", '      direction : "input";', f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(slews[-1])};"]
        for hidden_pin, when, tables in data.hidden:
            if hidden_pin == pin:
                lines += power_lines(f'when : "{when}"', tables, "energy_7", slews, None)
        lines.append("    }")
    lines.append("  }")
    return lines


def power_lines(condition, tables, template, slews, loads):
    lines = ["      internal_power () {", f"        {condition};"]
    for name in ("rise_power", "fall_power"):
        if name in tables:
            lines += table_lines(name, template, slews, loads, tables[name], 8)
    return lines + ["      }"]


# reader


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)   # simple: text; complex: list of texts
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} {kind} groups named {name}")
        return found[0]


_LEX = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    position = 0
    for match in _LEX.finditer(text):
        if match.start() != position:
            raise LibertyError(f"cannot read Liberty at character {position}")
        position = match.end()
        token = match.group(0)
        if token.isspace() or token.startswith(("/*", "//", "\\")):
            continue
        yield token
    if position != len(text):
        raise LibertyError(f"cannot read Liberty at character {position}")


def parse(text):
    """The top group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError("Liberty text ends early")
        token = stream[position]
        if expected is not None and token != expected:
            raise LibertyError(f"expected {expected!r}, found {token!r}")
        position += 1
        return token

    def arguments():
        take("(")
        found = []
        while stream[position] != ")":
            found.append(take().strip('"'))
            if stream[position] == ",":
                take()
        take(")")
        return found

    def group(kind, name):
        found = Group(kind, name)
        while take_if("}") is None:
            key = take()
            if stream[position] == ":":
                take()
                value = take().strip('"')
                take(";")
                found.attributes[key] = value
            else:
                values = arguments()
                if stream[position] == "{":
                    take()
                    found.groups.append(group(key, values[0] if values else ""))
                else:
                    take_if(";")
                    found.attributes[key] = values
        return found

    def take_if(token):
        nonlocal position
        if position < len(stream) and stream[position] == token:
            position += 1
            return token
        if position >= len(stream):
            raise LibertyError("Liberty text ends early")
        return None

    kind = take()
    name = arguments()
    take("{")
    top = group(kind, name[0] if name else "")
    if position != len(stream):
        raise LibertyError("text after the library group")
    return top


def numbers(values):
    """A complex attribute's quoted lists as rows of floats."""
    return [[float(item) for item in text.replace(",", " ").split()] for text in values]
