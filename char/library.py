"""Characterise a set of cells at a set of corners, spreading the ngspice runs over the cores."""

import concurrent.futures
import json
import os
import resource
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, logic, spice
from .characterise import CharError, NS, PF


@dataclass
class Arc:
    related: str
    timing_type: str
    sense: str
    tables: dict        # cell_rise, rise_transition, cell_fall, fall_transition: rows of slews, columns of loads


@dataclass
class CellData:
    cell: logic.Cell
    area: float
    capacitance: dict = field(default_factory=dict)    # pin: {"rise": pF, "fall": pF}
    output_capacitance: object = None                  # pF, with the driver off
    arcs: list = field(default_factory=list)
    power: dict = field(default_factory=dict)          # related pin: {"rise_power": table, "fall_power": table}, pJ
    hidden: list = field(default_factory=list)         # (pin, when, {"rise_power": row, "fall_power": row}), pJ
    leakage: dict = field(default_factory=dict)        # when: pW
    cell_leakage: float = 0.0


def read_ports(netlist, name):
    """The port order of the .subckt in an extracted netlist."""
    for line in Path(netlist).read_text().split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{netlist} has no .subckt {name}")


def cell_leakage(cell, leakage):
    """The mean over input vectors."""
    per_vector = []
    for levels in cell.vectors():
        prefix = logic.condition(levels)
        values = [watts for when, watts in leakage.items() if when == prefix or when.startswith(prefix + "&")]
        if len(values) != 1:
            raise CharError(f"{cell.name}: {len(values)} leakage states for {prefix}")
        per_vector.append(values[0])
    return statistics.fmean(per_vector)


def assemble(cell, area, grid, sweeps, static, vdd):
    """CellData from each stimulus's results per slew and the static deck's results."""
    data = CellData(cell, area)
    edges = [(stimulus, index, result) for stimulus, per_slew in sweeps.items() for index, results in enumerate(per_slew)
             for result in results]

    # arcs, by related pin, kind and output edge
    for pin in cell.inputs:
        for kind in ("combinational", "enable", "disable"):
            found = [(index, result) for stimulus, index, result in edges if stimulus.pin == pin and result.edge.kind == kind]
            if not found:
                continue
            tables = {}
            for rises in (True, False):
                word = "rise" if rises else "fall"
                sides = sorted({result.edge.side for _, result in found if result.edge.output_rises == rises})
                if not sides:
                    continue
                per_side = {side: [None] * len(grid.slews) for side in sides}
                slews = {side: [None] * len(grid.slews) for side in sides}
                for index, result in found:
                    if result.edge.output_rises == rises:
                        per_side[result.edge.side][index] = [value / NS for value in result.delay]
                        slews[result.edge.side][index] = [value / NS for value in result.slew]
                tables[f"cell_{word}"] = characterise.slowest(list(per_side.values()))
                # A disabled output makes no edge. Its transition table repeats the delay, as the kit's
                # three-state cells do, so that a timer has a slew to carry on with.
                tables[f"{word}_transition"] = characterise.slowest(list(per_side.values() if kind == "disable" else slews.values()))
            edge_list = [result.edge for _, result in found]
            data.arcs.append(Arc(pin, logic.timing_type(kind), logic.sense(edge_list), tables))

    # internal energy of output edges, by related pin; hidden energy of the others, by side state
    for pin in cell.inputs:
        power = {}
        for rises in (True, False):
            chosen = [(stimulus, index, result) for stimulus, index, result in edges if stimulus.pin == pin
                      and result.edge.kind in ("combinational", "enable") and result.edge.output_rises == rises]
            sides = {}
            for stimulus, index, result in chosen:
                sides.setdefault(result.edge.side, [None] * len(grid.slews))[index] = [value / PF for value in result.energy]
            if sides:
                power["rise_power" if rises else "fall_power"] = characterise.mean_table(list(sides.values()))
        if power:
            data.power[pin] = power
        for stimulus in [stimulus for stimulus in sweeps if stimulus.pin == pin]:
            tables = {}
            for rising in (True, False):
                rows = [result.energy[0] / PF for results in sweeps[stimulus] for result in results
                        if result.edge.rising == rising and result.edge.kind in ("quiet", "disable")]
                if rows:
                    tables["rise_power" if rising else "fall_power"] = rows
            if tables:
                data.hidden.append((pin, logic.condition(dict(stimulus.side)), tables))

        rises = [result.charge / vdd / PF for stimulus, index, result in edges if stimulus.pin == pin and index == 0 and result.edge.rising]
        falls = [result.charge / vdd / PF for stimulus, index, result in edges if stimulus.pin == pin and index == 0 and not result.edge.rising]
        data.capacitance[pin] = {"rise": statistics.fmean(rises), "fall": statistics.fmean(falls)}

    leakage, output_capacitance = static
    data.leakage = {when: watts / 1e-12 for when, watts in leakage.items()}
    data.cell_leakage = cell_leakage(cell, data.leakage)
    if output_capacitance is not None:
        data.output_capacitance = output_capacitance / PF
    return data


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def characterise_cells(jobs, grid, pdk_root, work):
    """{(cell name, corner name): CellData} for jobs of (cell, area, netlist, corner).

    The first slew of every stimulus runs first, with a long window; the other slews then run with a window sized
    from its delays. Returns the results and the CPU seconds that the ngspice runs took.
    """
    work = Path(work)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        first, static, ports_of = {}, {}, {}
        for cell, area, netlist, corner in jobs:
            ports = ports_of[netlist] = read_ports(netlist, cell.name)
            missing = {*cell.inputs, cell.output, "VDD", "VSS"} - set(ports)
            if missing:
                raise CharError(f"{netlist}: {cell.name} has no port {', '.join(sorted(missing))}")
            folder = work / corner.name / cell.name
            for stimulus in characterise.stimuli(cell):
                first[cell.name, corner.name, stimulus] = pool.submit(
                    characterise.run_stimulus, stimulus, ports, netlist, corner, pdk_root, grid, grid.slews[0],
                    characterise.FIRST_SETTLE, folder / stimulus.label / "slew0")
            static[cell.name, corner.name] = pool.submit(run_static, cell, ports, netlist, corner, pdk_root, grid, folder / "static")

        later = {}
        for cell, area, netlist, corner in jobs:
            ports = ports_of[netlist]
            folder = work / corner.name / cell.name
            for stimulus in characterise.stimuli(cell):
                results, _ = first[cell.name, corner.name, stimulus].result()
                settle = characterise.settle_from(results)
                for index, slew in enumerate(grid.slews[1:], 1):
                    later[cell.name, corner.name, stimulus, index] = pool.submit(
                        characterise.run_stimulus, stimulus, ports, netlist, corner, pdk_root, grid, slew, settle,
                        folder / stimulus.label / f"slew{index}")

        found = {}
        for cell, area, netlist, corner in jobs:
            sweeps = {}
            for stimulus in characterise.stimuli(cell):
                per_slew = [first[cell.name, corner.name, stimulus].result()[0]]
                per_slew += [later[cell.name, corner.name, stimulus, index].result()[0] for index in range(1, len(grid.slews))]
                sweeps[stimulus] = per_slew
            found[cell.name, corner.name] = assemble(cell, area, grid, sweeps, static[cell.name, corner.name].result(), corner.vdd)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return found, cpu


def run_static(cell, ports, netlist, corner, pdk_root, grid, folder):
    deck, columns, states, floating = characterise.static_deck(cell, ports, netlist, corner, pdk_root, grid.loads[0])
    spice.run(folder, deck, pdk_root)
    table = spice.read_table(Path(folder) / "waves.txt", columns)
    try:
        return characterise.measure_static(table, cell, corner, states, floating)
    except characterise.MeasureError as error:
        raise CharError(f"{cell.name} at {corner.name}: {error}") from None


# fragments: one cell's data at every corner, between characterisation and the Liberty writer


def to_json(found, cpu):
    cells = {}
    for (name, corner), data in found.items():
        entry = cells.setdefault(name, {"cell": vars(data.cell), "area": data.area, "corners": {}})
        entry["corners"][corner] = {
            "capacitance": data.capacitance, "output_capacitance": data.output_capacitance,
            "arcs": [vars(arc) for arc in data.arcs], "power": data.power,
            "hidden": [list(item) for item in data.hidden], "leakage": data.leakage, "cell_leakage": data.cell_leakage}
    return json.dumps({"cpu_seconds": cpu, "cells": cells}, indent=1) + "\n"


def from_json(text, source):
    """({(cell, corner): CellData}, cpu seconds). A fragment that cannot be read raises CharError."""
    try:
        whole = json.loads(text)
        found = {}
        for name, entry in whole["cells"].items():
            cell = logic.Cell(entry["cell"]["name"], tuple(entry["cell"]["inputs"]), entry["cell"]["output"],
                              entry["cell"]["function"], entry["cell"]["three_state"])
            for corner, values in entry["corners"].items():
                data = CellData(cell, float(entry["area"]), values["capacitance"], values["output_capacitance"],
                                [Arc(**arc) for arc in values["arcs"]], values["power"],
                                [tuple(item) for item in values["hidden"]], values["leakage"], float(values["cell_leakage"]))
                found[name, corner] = data
        return found, float(whole["cpu_seconds"])
    except (KeyError, TypeError, ValueError, logic.FunctionError) as error:
        raise CharError(f"{source} is not a characterisation fragment: {error}") from None
