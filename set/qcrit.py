"""Critical-charge bench: the least strike charge that moves a cell's output across VDD/2."""

import csv
import dataclasses
import json
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from char.logic import Z

from . import cells
from .ngspice import Session, SpiceError, child_cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
STRIKE = Path(__file__).with_name("strike.toml")
GRID = ROOT / "char/cells.toml"
FC = 1e-15


def load_name(settings, load):
    """The name of a load of the settings, from its capacitance."""
    for name, value in settings.loads.items():
        if value == load:
            return name
    raise BenchError(f"a load of {load:g} F is none of the settings' loads")


class BenchError(RuntimeError):
    pass


# settings


@dataclass(frozen=True)
class Settings:
    rise: float          # s
    fall: float          # s
    bottom: float        # fC
    top: float           # fC
    stop: float
    goal_stop: float
    loads: dict          # name: F, in rising order
    heaviest: float      # F, the grid's heaviest load, which the charge range must cover
    input_edge: float    # s
    input_ramp: float    # s
    strike: dict         # load name: s
    window: dict         # load name: s
    step: float          # s
    held_share: float


def read_loads(path, data):
    """Every load of [load] (NAME_pf), in rising order, with its strike time and window from [timing]."""
    loads, strike, window = {}, {}, {}
    for key, value in data["load"].items():
        if not key.endswith("_pf") or key == "_pf":
            raise BenchError(f"{path}: [load] {key} is not a load (NAME_pf)")
        name = key[:-len("_pf")]
        loads[name] = float(value) * 1e-12
        strike[name] = float(data["timing"][f"strike_{name}_ns"]) * 1e-9
        window[name] = float(data["timing"][f"window_{name}_ns"]) * 1e-9
    if len(set(loads.values())) < len(loads):
        raise BenchError(f"{path}: two loads have the same capacitance")
    order = sorted(loads, key=loads.get)
    return {name: loads[name] for name in order}, strike, window


def load_settings(path=STRIKE, grid=GRID):
    try:
        data = tomllib.loads(Path(path).read_text())
        loads, strike, window = read_loads(path, data)
        settings = Settings(
            rise=float(data["strike"]["rise_ps"]) * 1e-12, fall=float(data["strike"]["fall_ps"]) * 1e-12,
            bottom=float(data["charge"]["bottom_fc"]), top=float(data["charge"]["top_fc"]),
            stop=float(data["charge"]["stop"]), goal_stop=float(data["charge"]["goal_stop"]),
            loads=loads, heaviest=loads["heavy"],
            input_edge=float(data["timing"]["input_edge_ns"]) * 1e-9,
            input_ramp=float(data["timing"]["input_ramp_ns"]) * 1e-9,
            strike=strike, window=window,
            step=float(data["timing"]["step_ps"]) * 1e-12, held_share=float(data["timing"]["held_share"]))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise BenchError(f"{path}: missing or bad entry {error}") from None
    if not 0 < settings.rise < settings.fall:
        raise BenchError(f"{path}: the strike's rise time constant must be positive and below its fall")
    if not 0 < settings.bottom < settings.top:
        raise BenchError(f"{path}: the charge range must be positive and increasing")
    if not 0 < settings.goal_stop <= settings.stop < 1:
        raise BenchError(f"{path}: the stops must satisfy 0 < goal_stop <= stop < 1")
    if settings.input_ramp <= 0 or min(settings.window.values()) <= 0 or settings.step <= 0:
        raise BenchError(f"{path}: the input ramp, the windows and the step must be positive")
    if not (0 < settings.input_edge and settings.input_edge + settings.input_ramp < min(settings.strike.values())):
        raise BenchError(f"{path}: the timing must finish the input edge before the strike")
    if not 0 < settings.held_share < 0.5:
        raise BenchError(f"{path}: held_share must lie between 0 and one half")
    check_grid(path, grid, settings)
    return settings


def check_grid(path, grid, settings):
    """Every load must be one of the Liberty grid's, light its lightest and heavy its heaviest."""
    try:
        loads = [float(value) * 1e-12 for value in tomllib.loads(Path(grid).read_text())["grid"]["loads"]]
        light, heavy = loads[0], loads[-1]
    except (OSError, tomllib.TOMLDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise BenchError(f"cannot read the Liberty loads in {grid}: {error}") from None
    for name, value in (("light", light), ("heavy", heavy)):
        if not math.isclose(settings.loads.get(name, 0), value, rel_tol=1e-9):
            raise BenchError(f"{path}: the {name} load is {settings.loads.get(name, 0) * 1e12:g} pF, "
                             f"but the Liberty grid's is {value * 1e12:g} pF")
    for name, value in settings.loads.items():
        if not any(math.isclose(value, load, rel_tol=1e-9) for load in loads):
            raise BenchError(f"{path}: the {name} load, {value * 1e12:g} pF, is not one of the Liberty grid's")


def choose_loads(settings, names):
    """The settings with only the named loads, in rising order. Light and heavy are the default."""
    names = list(names)
    unknown = [name for name in names if name not in settings.loads]
    if unknown:
        raise BenchError(f"no load {', '.join(unknown)} in the settings, whose loads are "
                         f"{', '.join(settings.loads)}")
    if not names or len(set(names)) < len(names):
        raise BenchError(f"the loads {', '.join(names) or '(none)'} must name each load once, and at least one")
    kept = [name for name in settings.loads if name in names]
    return dataclasses.replace(settings, loads={name: settings.loads[name] for name in kept},
                               strike={name: settings.strike[name] for name in kept},
                               window={name: settings.window[name] for name in kept})


# bisection


@dataclass
class Bracket:
    """The least charge that upsets lies in (lower, upper]; upper is None above the range."""
    lower: float
    upper: object
    runs: int = 0
    swings: list = field(default_factory=list)   # (charge, swing) per run

    @property
    def above(self):
        return self.upper is None


def bisect(strike, start, bottom, top, stop):
    """Bracket the least upsetting charge to within 'stop' in log charge.

    strike(charge) returns (upset, swing). A strike at the top comes first, and where it does not upset, that
    one run is the answer: above the range. A case that upsets even at the bottom raises BenchError.
    """
    bracket = Bracket(bottom, None)

    def upsets(charge):
        upset, swing = strike(charge)
        bracket.runs += 1
        bracket.swings.append((charge, swing))
        return upset

    if not upsets(top):
        bracket.lower = top
        return bracket
    bracket.upper = top
    charge = min(max(start, bottom), top)
    if charge < top and not upsets(charge):
        bracket.lower = charge
        while charge * 2 < top:
            charge *= 2
            if upsets(charge):
                bracket.upper = charge
                break
            bracket.lower = charge
        return narrow(upsets, bracket, stop)
    bracket.upper = charge
    while True:
        if charge <= bottom:
            raise BenchError(f"upset at the bottom of the charge range, {bottom:g} fC")
        charge = max(charge / 2, bottom)
        if not upsets(charge):
            bracket.lower = charge
            break
        bracket.upper = charge
    return narrow(upsets, bracket, stop)


def narrow(upsets, bracket, stop):
    while bracket.upper > bracket.lower * (1 + stop):
        middle = math.sqrt(bracket.lower * bracket.upper)
        if upsets(middle):
            bracket.upper = middle
        else:
            bracket.lower = middle
    return bracket


def refine(strike, bracket, stop):
    """Go on narrowing a bracket that bisect() made."""
    if bracket.above:
        return bracket

    def upsets(charge):
        upset, swing = strike(charge)
        bracket.runs += 1
        bracket.swings.append((charge, swing))
        return upset

    return narrow(upsets, bracket, stop)


def bisect_every(results, settings):
    """The full table: every case bisected to the stop, in the order given."""
    for result in results:
        result.bracket = bisect(result.strike, result.start, settings.bottom, settings.top, settings.stop)


def bisect_least(cases, settings):
    """The least figure only (the BESET architecture, section Build and CI).

    The cases run in rising order of their start charge. Each first strikes at the least upper charge found so far
    (the top of the range before any), and one that does not upset there lies above the least and is not bisected.
    """
    best = None
    for result in sorted(cases, key=lambda case: case.start):
        ceiling = settings.top if best is None else best.bracket.upper
        result.ceiling = None if best is None else ceiling
        result.bracket = bisect(result.strike, result.start, settings.bottom, ceiling, settings.stop)
        if not result.bracket.above and (best is None or result.bracket.upper < best.bracket.upper):
            best = result


def least(results):
    """The result with the least upper charge; above-range results count as larger than any charge. None if all are."""
    inside = [result for result in results if not result.bracket.above]
    return min(inside, key=lambda result: result.bracket.upper) if inside else None


def goal_candidates(results):
    """The results that could still hold the least charge: their lower end lies below the least upper end."""
    best = least(results)
    if best is None:
        return []
    return [result for result in results if not result.bracket.above and result.bracket.lower < best.bracket.upper]


# cases


@dataclass(frozen=True)
class History:
    state: tuple         # ((pin, level), ...) at the strike
    start: tuple         # the same pins before the input edge
    held: int            # the output's level at the strike
    floating: bool

    def label(self, which="state"):
        return " ".join(f"{pin}{level}" for pin, level in getattr(self, which))


@dataclass(frozen=True)
class Pair:
    """Matching nodes of two replicas in one transistor row, which one particle can reach together."""
    first_call: str
    second_call: str
    row: str             # n or p, the row's diffusion
    first: str
    second: str
    distance: float      # um

    @property
    def label(self):
        return f"{self.first}+{self.second}"


@dataclass
class Result:
    history: History
    node: str
    diffusion: str       # n: current out of the node; p: current into it
    load: str
    bracket: Bracket = None
    pair: Pair = None    # set for a split strike, whose node is the pair's label
    start: float = 0.0   # fC: where the bisection starts, the node's capacitance times VDD
    ceiling: float = None  # fC: set where the least-only search struck no higher than the least found so far
    strike: object = None

    @property
    def split(self):
        return self.pair is not None


def histories(cell):
    """Every input state with the edge that leads into it.

    A driven state is reached from every input at the opposite level. A floating state is reached from each
    neighbour (one input flipped) that drives the output, and holds that neighbour's level.
    """
    found = []
    for levels in cell.vectors():
        output = cell.output_level(levels)
        state = tuple(levels.items())
        if output != Z:
            start = {pin: 1 - level for pin, level in levels.items()}
            if cell.output_level(start) == Z:
                neighbours = [dict(levels, **{pin: 1 - level}) for pin, level in levels.items()]
                driven = [other for other in neighbours if cell.output_level(other) != Z]
                if not driven:
                    raise BenchError(f"{cell.name}: state {levels} has no neighbour that drives the output")
                start = driven[0]
            found.append(History(state, tuple(start.items()), output, False))
            continue
        for pin, level in levels.items():
            start = dict(levels, **{pin: 1 - level})
            before = cell.output_level(start)
            if before != Z:
                found.append(History(state, tuple(start.items()), before, True))
    return found


# replica pairs


def replicas_path(cell_name, given=None):
    """The layout report that lists a cell's replica pairs. None for a kit cell, which has no replicas."""
    if cell_name.startswith(cells.KIT_PREFIX):
        if given:
            raise BenchError(f"{cell_name} is a kit cell, which has no replicas, so it takes no replicas file")
        return None
    return Path(given) if given else ROOT / "build/beset" / f"{cell_name}.json"


def read_replicas(path, subckt, inputs):
    """The pairs of the report's replica_drains, each checked against the netlist's rows."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the replicas in {path}: {error}") from None
    if not isinstance(data, dict) or "replica_drains" not in data:
        raise BenchError(f"{path}: no replica_drains")
    entries = data["replica_drains"]
    if not isinstance(entries, list):
        raise BenchError(f"{path}: replica_drains is not a list")
    diffusions = subckt.diffusions()
    # SPICE names are case-blind, and Magic writes the inner nets in lower case
    spelled = {}
    for node in diffusions:
        spelled.setdefault(node.lower(), []).append(node)
    pairs = []
    for number, entry in enumerate(entries):
        where = f"{path}, replica_drains[{number}]"
        if not isinstance(entry, dict):
            raise BenchError(f"{where}: not an object")
        for key in ("first_call", "second_call", "row", "first", "second"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise BenchError(f"{where}: {key} is missing or not a name")
        distance = entry.get("distance_um")
        if isinstance(distance, bool) or not isinstance(distance, (int, float)) or not 0 <= distance < math.inf:
            raise BenchError(f"{where}: distance_um is missing or not a length")
        row = entry["row"]
        if row not in ("n", "p"):
            raise BenchError(f"{where}: row {row!r} is neither n nor p")
        if entry["first"].lower() == entry["second"].lower():
            raise BenchError(f"{where}: names {entry['first']} twice")
        nodes = []
        for name in (entry["first"], entry["second"]):
            found = spelled.get(name.lower(), [])
            if not found:
                raise BenchError(f"{where}: {name} is not a source or drain node of the netlist")
            if len(found) > 1:
                raise BenchError(f"{where}: {name} matches {', '.join(sorted(found))} of the netlist")
            node = found[0]
            if node.lower() in {pin.lower() for pin in inputs}:
                raise BenchError(f"{where}: {name} is an input, which the bench drives")
            if row not in diffusions[node]:
                raise BenchError(f"{where}: {name} has no {row}-diffusion, so it is not in the {row} row")
            nodes.append(node)
        pairs.append(Pair(entry["first_call"], entry["second_call"], row, *nodes, float(distance)))
    return pairs


# one state in one ngspice process


def node_name(node):
    return f"n_{node}".lower()


def deck(cell, subckt, history, nodes, pairs, settings, vdd, header, netlist, title):
    """The deck of one input history, with a zero-charge strike source per node and diffusion, and per pair."""
    edge, ramp = settings.input_edge, settings.input_ramp
    ports = []
    for port in subckt.ports:
        if port == "VDD":
            ports.append("vdd")
        elif port == "VSS":
            ports.append("vss")
        elif port in cell.inputs or port == cell.output:
            ports.append(port.lower())
        else:
            ports.append(node_name(port))
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    start, state = dict(history.start), dict(history.state)
    for pin in cell.inputs:
        before, after = start[pin] * vdd, state[pin] * vdd
        lines.append(f"v_{pin.lower()} {pin.lower()} 0 pwl(0 {before:g} {edge:g} {before:g} {edge + ramp:g} {after:g})")
    lines.append(f"x1 {' '.join(ports)} {subckt.name}")
    lines.append(f"cload {cell.output.lower()} 0 1e-15")
    # one shape a load, since each load has its own strike time; the one whose vsel is 1 strikes
    chosen = []
    for name in settings.loads:
        at = settings.strike[name]
        lines += [f"ishape_{name} 0 shape_{name} exp(0 1 {at:g} {settings.rise:g} {at:g} {settings.fall:g})",
                  f"rshape_{name} shape_{name} 0 1", f"vsel_{name} sel_{name} 0 0"]
        chosen.append(f"v(sel_{name})*v(shape_{name})")
    lines.append(f"bshape shape 0 v={'+'.join(chosen)}")
    scale = FC / (settings.fall - settings.rise)

    def ends(node, diffusion):
        target = cell.output.lower() if node == cell.output else node_name(node)
        # n-diffusion: current out of the node; p-diffusion: into it
        return f"{target} 0" if diffusion == "n" else f"0 {target}"

    for index, (node, diffusion) in enumerate(nodes):
        lines += [f"vq{index} q{index} 0 0", f"bq{index} {ends(node, diffusion)} i=v(q{index})*v(shape)*{scale:.6e}"]

    # each node of a pair takes half of the pair's charge
    for index, pair in enumerate(pairs):
        lines.append(f"vsplit{index} split{index} 0 0")
        for side, node in (("a", pair.first), ("b", pair.second)):
            lines.append(f"bsplit{index}{side} {ends(node, pair.row)} i=v(split{index})*v(shape)*{scale / 2:.6e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class StateBench:
    """The strikes of one input history, run in one ngspice process: reset, alter, then tran, each time."""

    def __init__(self, session, cell, history, nodes, settings, vdd):
        self.session, self.cell, self.history, self.nodes = session, cell, history, nodes
        self.settings, self.vdd = settings, vdd
        self.runs = 0

    def strike(self, index, load, charge):
        return self.run(f"vq{index}", load, charge)

    def split(self, index, load, charge):
        """A strike on a pair, with the total charge."""
        return self.run(f"vsplit{index}", load, charge)

    def run(self, source, load, charge):
        settings, output = self.settings, self.cell.output.lower()
        name = load_name(settings, load)
        strike = settings.strike[name]
        stop = strike + settings.window[name]
        self.session.command("reset")
        self.session.command(f"alter cload = {load:.6e}")
        for other in settings.loads:
            self.session.command(f"alter vsel_{other} = {1 if other == name else 0}")
        self.session.command(f"alter {source} = {charge:.6e}")  # fC
        self.session.command(f"tran {settings.step:g} {stop:g} 0 {settings.step:g}")
        self.runs += 1
        # just before the strike, because a point at the strike's own time can already carry its first current
        before = strike - 10 * settings.step
        held = self.session.value(f"meas tran held find v({output}) at={before:g}", "held")
        # a floating output can be pushed past its rail by an input edge, which holds it all the more
        margin = settings.held_share * self.vdd
        if (held < self.vdd - margin) if self.history.held else (held > margin):
            rail = self.history.held * self.vdd
            raise BenchError(f"{self.cell.name}, {self.history.label()}: the output is at {held:.3f} V at the "
                             f"strike, not within {settings.held_share:.0%} of VDD of {rail:g} V or past it")
        kind = "min" if self.history.held else "max"
        extreme = self.session.value(f"meas tran extreme {kind} v({output}) from={strike:g} to={stop:g}",
                                     "extreme")
        upset = extreme < self.vdd / 2 if self.history.held else extreme > self.vdd / 2
        return upset, abs(extreme - held)


# the bench


def start_charge(subckt, node, output, load, vdd):
    """fC: the node's netlist capacitance, with the load on the output, times VDD."""
    farads = subckt.capacitance(node) + (load if node == output else 0)
    return farads * vdd / FC


def run_bench(cell_name, netlist, header, vdd, corner, work, settings, pdk_root, liberty=None, program="ngspice",
              replicas=None, least_only=False):
    cell = cells.liberty_cell(cell_name, liberty or cells.liberty_path(cell_name, pdk_root))
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error}") from None
    subckt = cells.read_subckt(text, cell_name)
    missing = [pin for pin in (*cell.inputs, cell.output) if pin not in subckt.ports]
    if missing:
        raise BenchError(f"{cell_name}: the netlist has no port {', '.join(missing)}")
    report_path = replicas_path(cell_name, replicas)
    pairs = read_replicas(report_path, subckt, cell.inputs) if report_path else []
    if settings.top < 2 * settings.heaviest * vdd / FC:
        raise BenchError(f"the top of the charge range, {settings.top:g} fC, is below twice the heaviest load "
                         f"times VDD, {2 * settings.heaviest * vdd / FC:g} fC")
    diffusions = subckt.diffusions(skip=cell.inputs)
    if cell.output not in diffusions:
        raise BenchError(f"{cell_name}: no source or drain on the output {cell.output}")
    nodes = [(node, kind) for node in sorted(diffusions) for kind in diffusions[node]]
    inner = [node for node in diffusions if node not in subckt.ports]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    exposed = work / "cell.spice"
    exposed.write_text(cells.expose(text, cell_name, inner))
    results, sessions = [], []
    try:
        for number, history in enumerate(histories(cell)):
            title = f"critical charge of {cell_name} at {corner}, {history.label()} from {history.label('start')}"
            text_deck = deck(cell, cells.Subckt(cell_name, subckt.ports + inner), history, nodes, pairs, settings,
                             vdd, Path(header).resolve(), exposed.resolve(), title)
            session = Session(work / f"state{number}", text_deck, pdk_root, program)
            sessions.append(session)
            bench = StateBench(session, cell, history, nodes, settings, vdd)
            for load_name, load in settings.loads.items():
                for index, (node, diffusion) in enumerate(nodes):
                    result = Result(history, node, diffusion, load_name)
                    result.strike = (lambda charge, b=bench, i=index, c=load: b.strike(i, c, charge))
                    result.start = start_charge(subckt, node, cell.output, load, vdd)
                    results.append(result)
                for index, pair in enumerate([] if history.floating else pairs):
                    result = Result(history, pair.label, pair.row, load_name, pair=pair)
                    result.strike = (lambda charge, b=bench, i=index, c=load: b.split(i, c, charge))
                    result.start = sum(start_charge(subckt, node, cell.output, load, vdd)
                                       for node in (pair.first, pair.second))
                    results.append(result)
        search(results, settings, least_only)

        # split strikes have their own figure and never decide a goal
        for load_name in settings.loads:
            driven = [result for result in results
                      if result.load == load_name and not result.history.floating and not result.split]
            for result in goal_candidates(driven):
                refine(result.strike, result.bracket, settings.goal_stop)
    finally:
        for session in sessions:
            session.close()
    return cell, results


def search(results, settings, least_only):
    """Bisect the cases: every one, or with least_only each load's driven single strikes by bisect_least, and the
    floating states and split strikes, which have figures of their own, in full."""
    if least_only:
        for load_name in settings.loads:
            bisect_least([result for result in results if result.load == load_name and not result.history.floating
                          and not result.split], settings)
    bisect_every([result for result in results if result.bracket is None], settings)


def write_table(path, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["load", "state", "from", "held", "floating", "strike", "node", "diffusion", "result",
                         "lower_fc", "upper_fc", "runs"])
        for result in results:
            bracket = result.bracket
            writer.writerow([result.load, result.history.label(), result.history.label("start"), result.history.held,
                             "yes" if result.history.floating else "no", "split" if result.split else "single",
                             result.node, result.diffusion,
                             above_text(result) if bracket.above else f"{bracket.upper:.4g}", f"{bracket.lower:.4g}",
                             "" if bracket.above else f"{bracket.upper:.4g}", bracket.runs])


def above_text(result):
    return "above range" if result.ceiling is None else f"above the least, {result.ceiling:.4g}"


def describe(result):
    state = f"state {result.history.label()} held {result.history.held}"
    if result.split:
        pair = result.pair
        polarity = "current out of both" if pair.row == "n" else "current into both"
        return (f"{result.bracket.upper:.4g} fC in all, half on {pair.first} of {pair.first_call} and half on "
                f"{pair.second} of {pair.second_call}, {pair.row} row, {pair.distance:g} um apart, {polarity}, {state}")
    polarity = "n-diffusion (current out)" if result.diffusion == "n" else "p-diffusion (current in)"
    return f"{result.bracket.upper:.4g} fC on {result.node}, {polarity}, {state}"


def report(cell, results, settings, top):
    """The lines that the bench prints: a figure per load, the floating states apart, and the split strikes' own."""
    lines = []
    for load_name, load in settings.loads.items():
        single = [result for result in results if result.load == load_name and not result.split]
        driven = [result for result in single if not result.history.floating]
        floating = [result for result in single if result.history.floating]
        splits = [result for result in results if result.load == load_name and result.split]
        best = least(driven)
        if best is None:
            raise BenchError(f"{cell.name}: no strike upsets the output within the range at the {load_name} load, "
                             f"every case is above {top:g} fC")
        lines.append(f"qcrit_{load_name}_fc = {best.bracket.upper:.6g}")
        lines.append(f"# {load_name} load {load * 1e15:g} fF, least {describe(best)}")
        if floating:
            worst = least(floating)
            text = describe(worst) if worst else f"every case above {top:g} fC"
            lines.append(f"# {load_name} load, floating states (inputs differ), reported apart because a strike "
                         f"there meets only the node's own capacitance: least {text}")
        if splits:
            worst = least(splits)
            if worst:
                lines.append(f"qcrit_split_{load_name}_fc = {worst.bracket.upper:.6g}")
                lines.append(f"# {load_name} load, least split strike {describe(worst)}")
            else:
                lines.append(f"# {load_name} load, every split strike above the top of the range, {top:g} fC")
    return lines


def main(argv=None):
    parser = cells.bench_parser("python3 -m set.qcrit", __doc__, "build/set/CELL/qcrit_CORNER.csv")
    parser.add_argument("--strike", default=str(STRIKE))
    parser.add_argument("--replicas", help="default: build/beset/CELL.json for our cells, none for sg13g2 cells")
    parser.add_argument("--loads", default="light,heavy",
                        help="the loads of set/strike.toml to strike at, by name (default: light,heavy)")
    parser.add_argument("--least-only", action="store_true",
                        help="bisect only the cases that upset below each load's least so far, as CI does; the "
                             "table then gives the others as above the least")
    arguments = parser.parse_args(argv)
    for name in ("netlist", "header", "vdd", "corner", "work", "pdk_root"):
        if getattr(arguments, name) in (None, ""):
            parser.error(f"no --{name.replace('_', '-')} and no SIGNOFF_ variable for it")
    started = time.process_time()
    try:
        settings = choose_loads(load_settings(arguments.strike), arguments.loads.split(","))
        cell, results = run_bench(arguments.cell, arguments.netlist, arguments.header, float(arguments.vdd),
                                  arguments.corner, arguments.work, settings, arguments.pdk_root, arguments.liberty,
                                  replicas=arguments.replicas, least_only=arguments.least_only)
        lines = report(cell, results, settings, settings.top)
    except (BenchError, SpiceError, cells.CellError) as error:
        print(f"set.qcrit: {error}", file=sys.stderr)
        return 1
    table = Path(arguments.table or ROOT / "build/set" / arguments.cell / f"qcrit_{arguments.corner}.csv")
    write_table(table, results)
    cpu = time.process_time() - started + child_cpu_seconds()
    runs = sum(result.bracket.runs for result in results)
    table.with_suffix(".json").write_text(json.dumps({"cell": arguments.cell, "corner": arguments.corner,
                                                      "runs": runs, "cpu_s": round(cpu, 2)}) + "\n")
    print("\n".join(lines))
    print(f"# {runs} ngspice runs, {cpu:.1f} s of CPU time; the whole table is in {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
