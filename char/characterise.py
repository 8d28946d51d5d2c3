"""Delay, slew, energy, capacitance and leakage of one cell at one corner, from ngspice."""

import itertools
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from . import logic, spice, waves
from .waves import MeasureError

NS, PF = 1e-9, 1e-12

# the straight ramp's 20 to 80 % time is the table's slew
SLEW_LOW, SLEW_HIGH, DELAY_MARK = 0.2, 0.8, 0.5

# Before an enable edge the pin is first held at its level after the edge, so that the output and the inner
# stack nodes are driven, as in the arcs check's own sequence. The pin then returns, the floating output is
# pulled to the other rail through 100 ohm for 1.5 ns and left alone for 0.2 ns before the edge. An inner stack
# node joined to the output keeps sinking while it floats, and the longer the gap, the later a light load
# switches (at tt, slew 1.263 ns, 1 fF: 30.1 ps after 0.5 ns, 32.7 ps after 2.5 ns, 36.2 ps after 11 ns, with
# no drive before), so the gap is kept short: the arcs check starts an enabled output at the other rail.
DRIVE_TIME = 1.0 * NS
PULL_SIEMENS = 0.01
PULL_TIME = 1.5 * NS
PULL_GAP = 0.2 * NS
LEAD_TIME = 0.2 * NS

# The disable delay ends when the output current, with the output held 10 % of the swing off its driven
# rail, falls below a tenth of its value before the edge. The current that the input edge couples into the
# output through the gate capacitance would hide that at fast slews, so it is taken out: a second copy holds its
# output exactly at the driven rail, where the stack carries no current, and its current is subtracted.
# The load plays no part in the figure.
DISABLE_OFFSET = 0.1
DISABLE_SHARE = 0.1

SETTLE_SHARE = 0.02
FIRST_SETTLE = 12 * NS
# a stimulus that switches no output still waits this long for its inner nodes
QUIET_SETTLE = 1.5 * NS
RETRIES = 2
STEPS_PER_WINDOW = 400
# runs go on a little past the last window so that its end is always inside the data
TAIL = 0.05 * NS
# each window ends a little before the next edge starts
EDGE_GAP = 0.02 * NS
TIME_GRID = 1e-15


class CharError(RuntimeError):
    pass


class ShortWindow(MeasureError):
    pass


@dataclass
class Grid:
    slews: list   # ns
    loads: list   # pF


@dataclass(frozen=True)
class Stimulus:
    """One input pulsed, rising then falling, with the other inputs held."""
    cell: logic.Cell
    pin: str
    side: tuple

    @property
    def edges(self):
        found = {(edge.pin, edge.side, edge.rising): edge for edge in logic.edges(self.cell)}
        return [found[self.pin, self.side, True], found[self.pin, self.side, False]]

    @property
    def label(self):
        return "_".join([self.pin, *(f"{name}{level}" for name, level in self.side)])


@dataclass
class EdgeResult:
    edge: logic.Edge
    delay: list = field(default_factory=list)    # s, per load
    slew: list = field(default_factory=list)     # s, per load
    energy: list = field(default_factory=list)   # J, per load
    charge: float = 0.0                          # C, input, at the lightest load


def ramp_time(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def stimuli(cell):
    found = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            found.append(Stimulus(cell, pin, tuple(zip(others, bits))))
    return found


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in points) + ")"


@dataclass
class Timeline:
    starts: list      # s, each edge's start
    window: float     # s, from an edge's start to the end of its measurement
    pulls: list       # (on, off, level) before enable edges
    end: float
    drives: list = field(default_factory=list)  # (start, rising) of the pin's turns before enable edges


def on_grid(time):
    return round(time / TIME_GRID) * TIME_GRID


def timeline(stimulus, slew, settle):
    """Edge starts and pulls on a 1 fs grid, so that the deck's sources change exactly where they are measured."""
    ramp = ramp_time(slew)
    window = on_grid(ramp + settle)
    starts, pulls, drives, now = [], [], [], LEAD_TIME
    for edge in stimulus.edges:
        if edge.kind == "enable":
            drives.append((on_grid(now), edge.rising))
            drives.append((on_grid(now + ramp + DRIVE_TIME), not edge.rising))
            now += 2 * ramp + DRIVE_TIME + EDGE_GAP
            pulls.append((now, now + PULL_TIME, 1 - edge.after))
            now += PULL_TIME + PULL_GAP
        starts.append(on_grid(now))
        now = on_grid(now + window + EDGE_GAP)
    return Timeline(starts, window, pulls, now, drives)


def node_names(ports, mapping):
    return " ".join(mapping.get(port, port) for port in ports)


def stimulus_deck(stimulus, ports, netlist, corner, pdk_root, grid, slew, settle):
    """The deck for every load at one input slew, and the names of the columns that it writes."""
    cell, vdd = stimulus.cell, corner.vdd
    plan = timeline(stimulus, slew * NS, settle)
    ramp = ramp_time(slew * NS)
    turns = sorted([(start, edge.rising) for start, edge in zip(plan.starts, stimulus.edges)] + plan.drives)
    level = [(0.0, 0.0 if turns[0][1] else vdd)]
    for start, rising in turns:
        level += [(start, 0.0 if rising else vdd), (start + ramp, vdd if rising else 0.0)]
    level.append((plan.end + 1 * NS, level[-1][1]))
    lines = [f"* {cell.name} {stimulus.label} at slew {slew:g} ns, {corner.name}",
             *spice.model_lines(pdk_root, corner), f'.include "{netlist}"',
             ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 itl4=100"]
    for name, bit in stimulus.side:
        lines.append(f"vs_{name} s_{name} 0 {vdd * bit:g}")
    if plan.pulls:
        gate, rail = [(0.0, 0.0)], [(0.0, vdd * plan.pulls[0][2])]
        for on, off, target in plan.pulls:
            gate += [(on, 0.0), (on + 0.01 * NS, PULL_SIEMENS), (off - 0.01 * NS, PULL_SIEMENS), (off, 0.0)]
            rail += [(on - 0.01 * NS, rail[-1][1]), (on, vdd * target)]
        lines += [f"vgate gate 0 {pwl(gate)}", f"vrail rail 0 {pwl(rail)}"]
    columns = ["v(in0)"]
    for k, load in enumerate(grid.loads):
        mapping = {stimulus.pin: f"in{k}", cell.output: f"y{k}", "VDD": f"vdd{k}", "VSS": "0"}
        mapping |= {name: f"s_{name}" for name, _ in stimulus.side}
        lines += [f"x{k} {node_names(ports, mapping)} {cell.name}", f"vin{k} in{k} 0 {pwl(level)}",
                  f"vdd{k} vdd{k} 0 {vdd:g}", f"cl{k} y{k} 0 {load * PF:.6e}"]
        if plan.pulls:
            lines.append(f"bp{k} y{k} 0 i=v(gate)*(v(y{k})-v(rail))")
        columns += [f"v(y{k})", f"i(vdd{k})", f"i(vin{k})"]
    disabled = [edge for edge in stimulus.edges if edge.kind == "disable"]
    if disabled:
        driven = disabled[0].before
        for copy, held in (("d", abs(driven - DISABLE_OFFSET)), ("z", driven)):
            mapping = {stimulus.pin: f"in{copy}", cell.output: f"y{copy}", "VDD": f"vdd{copy}", "VSS": "0"}
            mapping |= {name: f"s_{name}" for name, _ in stimulus.side}
            lines += [f"x{copy} {node_names(ports, mapping)} {cell.name}", f"vin{copy} in{copy} 0 {pwl(level)}",
                      f"vdd{copy} vdd{copy} 0 {vdd:g}", f"vy{copy} y{copy} 0 {vdd * held:g}"]
            columns.append(f"i(vy{copy})")
    step = plan.window / STEPS_PER_WINDOW
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {step:.4e} {plan.end + TAIL:.6e} 0 {step:.4e}", f"wrdata waves.txt {' '.join(columns)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns, plan


def measure_stimulus(table, stimulus, grid, corner, plan, slew):
    """EdgeResults of both edges. Raises ShortWindow where the window was too short, else MeasureError."""
    vdd, times = corner.vdd, table["time"]
    ramp = ramp_time(slew * NS)
    results = []
    for start, edge in zip(plan.starts, stimulus.edges):
        stop = start + plan.window
        result = EdgeResult(edge)
        middle = waves.crossing(times, table["v(in0)"], DELAY_MARK * vdd, edge.rising, start, start + ramp, "input")
        for k, load in enumerate(grid.loads):
            output, supply, source = table[f"v(y{k})"], table[f"i(vdd{k})"], table[f"i(vin{k})"]
            if edge.kind in ("combinational", "enable"):
                rising, target = edge.after == 1, vdd * edge.after
                if not waves.settled(times, output, target, SETTLE_SHARE * vdd, start, stop):
                    raise ShortWindow(f"{stimulus.label}: y{k} does not settle within the window")
                what = f"{stimulus.label} y{k}"
                half = waves.crossing(times, output, DELAY_MARK * vdd, rising, start, stop, what)
                low = waves.crossing(times, output, SLEW_LOW * vdd, rising, start, stop, what)
                high = waves.crossing(times, output, SLEW_HIGH * vdd, rising, start, stop, what)
                result.delay.append(half - middle)
                result.slew.append(abs(high - low))
            drawn = -vdd * waves.integral(times, supply, start, stop)
            standing = -vdd * waves.value_at(times, supply, stop) * plan.window
            charged = load * PF * vdd ** 2 if edge.after == 1 and edge.kind in ("combinational", "enable") else 0.0
            result.energy.append(drawn - standing - charged)
            if k == 0:
                result.charge = abs(waves.integral(times, source, start, stop))
        if edge.kind == "disable":
            current = [abs(held - coupled) for held, coupled in zip(table["i(vyd)"], table["i(vyz)"])]
            before = waves.value_at(times, current, start)
            if before <= 0:
                raise MeasureError(f"{stimulus.label}: no output current before the disable edge")
            first, last = waves.window(times, start, stop)
            above = [times[j] for j in range(first, last + 1) if current[j] > DISABLE_SHARE * before]
            if not above or above[-1] >= times[last]:
                raise ShortWindow(f"{stimulus.label}: the output current does not fall to a tenth within the window")
            off = waves.crossing(times, current, DISABLE_SHARE * before, False, above[-1], stop, f"{stimulus.label} disable")
            result.delay = [off - middle] * len(grid.loads)
        results.append(result)
    return results


def run_stimulus(stimulus, ports, netlist, corner, pdk_root, grid, slew, settle, folder):
    """EdgeResults at one slew. A short window is doubled up to RETRIES times."""
    for attempt in range(RETRIES + 1):
        deck, columns, plan = stimulus_deck(stimulus, ports, netlist, corner, pdk_root, grid, slew, settle)
        run_folder = Path(folder) / f"try{attempt}"
        spice.run(run_folder, deck, pdk_root)
        table = spice.read_table(run_folder / "waves.txt", columns)
        try:
            return measure_stimulus(table, stimulus, grid, corner, plan, slew), settle
        except MeasureError as error:
            if not isinstance(error, ShortWindow) or attempt == RETRIES:
                raise CharError(f"{stimulus.cell.name} at {corner.name}, slew {slew:g} ns: {error}") from None
            settle *= 2
    raise AssertionError("unreachable")


def settle_from(results):
    """The settling time for later decks, from the first deck's slowest and longest edge at the heaviest load."""
    delays = [result.delay[-1] for result in results if result.slew]
    slews = [result.slew[-1] for result in results if result.slew]
    if not delays:
        return QUIET_SETTLE
    return max(2 * max(delays) + 4 * max(slews), 0.2 * NS)


def slowest(tables):
    """The slowest side state at every grid point: the element-wise greatest of equal-shaped tables."""
    if not tables:
        raise CharError("no table to pick from")
    shapes = {(len(table), *(len(row) for row in table)) for table in tables}
    if len(shapes) != 1:
        raise CharError("tables of different shapes")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def mean_table(tables):
    if not tables:
        raise CharError("no table to average")
    return [[statistics.fmean(values) for values in zip(*rows)] for rows in zip(*tables)]


# static deck: leakage per input state and the three-state output's capacitance


def static_states(cell):
    """(input levels, when) for every input vector. A driven output's level is part of the condition, as in the kit."""
    found = []
    for levels in cell.vectors():
        level = cell.output_level(levels)
        when = logic.condition(levels)
        if level != logic.Z:
            when += "&" + (cell.output if level else f"!{cell.output}")
        found.append((levels, when))
    return found


STATIC_TIME = 10 * NS
CAP_RISE, CAP_FALL, CAP_SLEW = 4 * NS, 7 * NS, 0.02 * NS


def static_deck(cell, ports, netlist, corner, pdk_root, light_load):
    """Leakage from the operating point that starts a run with fixed inputs. A floating output there sits where
    the leakage currents balance. The output of each floating state is also driven up and down from a source,
    for its capacitance with the driver off."""
    vdd = corner.vdd
    states = static_states(cell)
    floating = [levels for levels, _ in states if cell.output_level(levels) == logic.Z]
    lines = [f"* {cell.name} leakage and output capacitance, {corner.name}", *spice.model_lines(pdk_root, corner),
             f'.include "{netlist}"', ".option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 itl4=100"]
    columns = []
    for j, (levels, _) in enumerate(states):
        mapping = {pin: f"l{j}_{pin}" for pin in cell.inputs} | {cell.output: f"ly{j}", "VDD": f"lvdd{j}", "VSS": "0"}
        lines += [f"xl{j} {node_names(ports, mapping)} {cell.name}", f"vlvdd{j} lvdd{j} 0 {vdd:g}", f"cly{j} ly{j} 0 {light_load * PF:.6e}"]
        lines += [f"vl{j}_{pin} l{j}_{pin} 0 {vdd * bit:g}" for pin, bit in levels.items()]
        columns += [f"i(vlvdd{j})", f"v(ly{j})"]
    ramp = ramp_time(CAP_SLEW)
    drive = pwl([(0, 0), (CAP_RISE, 0), (CAP_RISE + ramp, vdd), (CAP_FALL, vdd), (CAP_FALL + ramp, 0), (STATIC_TIME, 0)])
    for j, levels in enumerate(floating):
        mapping = {pin: f"c{j}_{pin}" for pin in cell.inputs} | {cell.output: f"cy{j}", "VDD": f"cvdd{j}", "VSS": "0"}
        lines += [f"xc{j} {node_names(ports, mapping)} {cell.name}", f"vcvdd{j} cvdd{j} 0 {vdd:g}", f"vcy{j} cy{j} 0 {drive}"]
        lines += [f"vc{j}_{pin} c{j}_{pin} 0 {vdd * bit:g}" for pin, bit in levels.items()]
        columns.append(f"i(vcy{j})")
    step = 0.01 * NS
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {step:.4e} {STATIC_TIME + TAIL:.6e} 0 {step:.4e}", f"wrdata waves.txt {' '.join(columns)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns, states, len(floating)


def measure_static(table, cell, corner, states, floating):
    """({when: watts drawn from VDD}, output capacitance in F or None)."""
    vdd, times = corner.vdd, table["time"]
    leakage = {}
    for j, (levels, when) in enumerate(states):
        level = cell.output_level(levels)
        if level != logic.Z and abs(waves.value_at(times, table[f"v(ly{j})"], STATIC_TIME) - vdd * level) > 0.1 * vdd:
            raise MeasureError(f"{cell.name}: the output is not at {level} in state {when}")
        leakage[when] = -vdd * waves.value_at(times, table[f"i(vlvdd{j})"], STATIC_TIME)
    capacitance = None
    if floating:
        ramp = ramp_time(CAP_SLEW)
        values = []
        for j in range(floating):
            source = table[f"i(vcy{j})"]
            for start in (CAP_RISE, CAP_FALL):
                values.append(abs(waves.integral(times, source, start - 0.05 * NS, start + ramp + 1 * NS)) / vdd)
        capacitance = statistics.fmean(values)
    return leakage, capacitance
