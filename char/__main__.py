"""python -m char cell | lib | verilog"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from . import library, liberty, logic, verilog
from .characterise import CharError, Grid
from .spice import Corner, SpiceError

CONFIG = Path(__file__).with_name("cells.toml")


def load_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}") from None
    try:
        grid = Grid([float(value) for value in config["grid"]["slews"]], [float(value) for value in config["grid"]["loads"]])
        functions = config["cells"]
        point = (float(config["verilog"]["slew"]), float(config["verilog"]["load"]))
        budget = float(config["budget"]["cpu_minutes"])
    except (KeyError, TypeError, ValueError) as error:
        raise CharError(f"{path}: missing or bad entry {error}") from None
    for values in (grid.slews, grid.loads):
        if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])) or values[0] <= 0:
            raise CharError(f"{path}: grid indices must be positive and increasing")
    return grid, functions, point, budget


def load_corners(path, names):
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}") from None
    try:
        corners = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in entries}
    except (KeyError, TypeError, ValueError) as error:
        raise CharError(f"{path}: a corner lacks or garbles {error}") from None
    if missing := [name for name in names if name not in corners]:
        raise CharError(f"{path} has no corner {', '.join(missing)}")
    return [corners[name] for name in names]


def pin_info(cdl, name):
    """(inputs, output) from the *.PININFO line of a cell's CDL."""
    inside = False
    for line in Path(cdl).read_text().split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] == name
        elif inside and words and words[0].upper() == "*.PININFO":
            kinds = dict(word.rsplit(":", 1) for word in words[1:])
            inputs = tuple(pin for pin, kind in kinds.items() if kind.upper() == "I")
            outputs = [pin for pin, kind in kinds.items() if kind.upper() == "O"]
            if len(outputs) != 1:
                raise CharError(f"{cdl}: {name} has {len(outputs)} outputs; one is characterised")
            return inputs, outputs[0]
    raise CharError(f"{cdl} has no *.PININFO for {name}")


def lef_area(lef, name):
    inside = False
    for line in Path(lef).read_text().split("\n"):
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return float(words[1]) * float(words[3])
    raise CharError(f"{lef} gives no SIZE for {name}")


def command_cell(arguments):
    """Characterise cells at every corner into one fragment per cell."""
    grid, functions, _, _ = load_config(arguments.config)
    corners = load_corners(arguments.limits, arguments.corners)
    for name in arguments.cells:
        if name not in functions:
            raise CharError(f"{arguments.config} gives no function for {name}")
        inputs, output = pin_info(Path(arguments.cdl) / f"{name}.cdl", name)
        entry = functions[name]
        cell = logic.Cell(name, inputs, output, entry["function"], entry.get("three_state", ""))
        area = lef_area(Path(arguments.lef) / f"{name}.lef", name)
        netlist = (Path(arguments.extracted) / f"{name}.spice").resolve()
        if not netlist.is_file():
            raise CharError(f"no extracted netlist {netlist} (signoff extract writes it)")
        jobs = [(cell, area, netlist, corner) for corner in corners]
        found, cpu = library.characterise_cells(jobs, grid, arguments.pdk_root, Path(arguments.work) / name)
        path = Path(arguments.work) / f"{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library.to_json(found, cpu))
        print(f"char: {name} at {', '.join(corner.name for corner in corners)} in {cpu:.1f} s of ngspice CPU time, "
              f"on {library.workers()} cores; wrote {path}")
    return 0


def command_lib(arguments):
    """One Liberty file per corner from the cells' fragments; a cell without one fails, after the others are written."""
    grid, _, _, budget = load_config(arguments.config)
    corners = load_corners(arguments.limits, arguments.corners)
    found, cpu, missing = {}, 0.0, []
    for name in arguments.cells:
        path = Path(arguments.work) / f"{name}.json"
        if not path.is_file():
            missing.append(name)
            continue
        data, seconds = library.from_json(path.read_text(), path)
        if absent := [corner.name for corner in corners if (name, corner.name) not in data]:
            raise CharError(f"{path} has no data at {', '.join(absent)}")
        found |= data
        cpu += seconds
    present = [name for name in arguments.cells if name not in missing]
    for corner in corners:
        path = Path(arguments.out) / corner.name / f"{arguments.name}_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        text = liberty.write(f"{arguments.name}_{corner.name}", corner, grid, [found[name, corner.name] for name in present],
                             f"generated by char (python -m char) from the netlists of signoff extract, corner {corner.name}; do not edit")
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
            print(f"char: wrote {path}")

    minutes = cpu / 60
    print(f"char: characterisation CPU time {cpu:.1f} s ({minutes:.2f} min) for {len(present)} cells at "
          f"{len(corners)} corners; the budget for two corners is {budget:g} min")
    status = 0
    if minutes > budget:
        print(f"char: over the characterisation budget of {budget:g} CPU minutes", file=sys.stderr)
        status = 1
    if missing:
        print(f"char: no characterisation of {', '.join(missing)}, which the Liberty files therefore leave out", file=sys.stderr)
        status = 1
    return status


def command_verilog(arguments):
    _, _, (slew, load), _ = load_config(arguments.config)
    top = liberty.parse(Path(arguments.lib).read_text())
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell_group in top.all("cell"):
        text = verilog.module(cell_group, slew, load, f"generated by char (python -m char verilog) from the {top.name} Liberty, "
                                                       f"delays at slew {slew:g} ns and load {load:g} pF; do not edit")
        (out / f"{cell_group.name}.v").write_text(text)
        print(f"char: wrote {out / cell_group.name}.v")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="characterise cells, one fragment per cell")
    lib = commands.add_parser("lib", help="write one Liberty file per corner from the fragments")
    for command in (cell, lib):
        command.add_argument("--cells", nargs="+", required=True)
        command.add_argument("--corners", nargs="+", required=True)
        command.add_argument("--config", default=CONFIG)
        command.add_argument("--limits", default="signoff/beset.limits.toml")
        command.add_argument("--work", default="build/char")
    cell.add_argument("--cdl", default="views/cdl")
    cell.add_argument("--lef", default="build/lef")
    cell.add_argument("--extracted", default="build/extracted")
    cell.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    lib.add_argument("--name", default="beset")
    lib.add_argument("--out", default="build/lib")
    model = commands.add_parser("verilog", help="write Verilog models with delays from a Liberty file")
    model.add_argument("--lib", required=True)
    model.add_argument("--out", default="build/verilog")
    model.add_argument("--config", default=CONFIG)
    arguments = parser.parse_args(argv)
    try:
        return {"cell": command_cell, "lib": command_lib, "verilog": command_verilog}[arguments.command](arguments)
    except (CharError, SpiceError, liberty.LibertyError, verilog.VerilogError, logic.FunctionError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
