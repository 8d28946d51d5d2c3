#!/usr/bin/env python3
"""Measure the edge layers of the kit's row cells and print them as tech/template.toml sections."""

import argparse
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gds_klayout import InputError, load_layers  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TEMPLATE = ROOT / "tech" / "template.toml"
DEFAULT_KIT = "ihp-sg13g2"
GDS_IN_KIT = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
MAP_IN_KIT = "libs.tech/klayout/tech/sg13g2.map"
LYP_IN_KIT = "libs.tech/klayout/tech/sg13g2.lyp"

ROW_REFERENCE = "sg13g2_inv_1"
DEFAULT_CELLS = [
    "sg13g2_inv_1",
    "sg13g2_nand2_1",
    "sg13g2_nor2_1",
    "sg13g2_buf_1",
    "sg13g2_a21o_1",
    "sg13g2_fill_1",
    "sg13g2_fill_2",
    "sg13g2_fill_4",
    "sg13g2_decap_4",
    "sg13g2_decap_8",
]

EDGE_LAYERS = ("Activ", "Cont", "Metal1", "NWell", "pSD", "prBoundary")
TOLERANCE_NM = 1

# the template's drawing column of prBoundary holds the kit's boundary purpose (189/4), which is what
# the kit cells carry, so the layer properties are looked up under that purpose
PROPERTY_PURPOSE_OF_DRAWING = {"prBoundary": "boundary"}

# (section, key, number of values)
TEMPLATE_KEYS = [
    ("cell", "height", 1),
    ("rails", "half_width", 1),
    ("taps", "ptap_y", 2),
    ("taps", "ntap_y", 2),
    ("taps", "cont_pitch", 1),
    ("taps", "cont_first", 1),
    ("psd", "tap_y", 2),
    ("psd", "pmos_y", 2),
    ("psd", "overhang", 1),
    ("nwell", "y", 2),
    ("nwell", "overhang", 1),
    ("rows", "nmos_activ_y0", 1),
    ("rows", "pmos_activ_y1", 1),
]

EXIT_TEMPLATE_DIFFERS = 1
EXIT_INPUT = 2
EXIT_KIT = 3


class KitError(Exception):
    """The kit disagrees with itself or with the template's layer numbers."""


def um(nm):
    text = f"{nm / 1000:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def show(value):
    if isinstance(value, tuple):
        return ", ".join(um(v) for v in value)
    return um(value)


# layer tables of the kit

def read_layer_map(path):
    """Return {(layer name, purpose): (layer, datatype)} for the lines of the stream map we understand."""
    try:
        lines = Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise InputError(f"cannot read the kit's layer map {path}: {error.strerror}") from error

    table = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("#", "//")):
            continue
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise InputError(f"{path}: cannot parse line {line.strip()!r}")
        name, kinds, number = fields[0], set(fields[1].split(",")), (int(fields[2]), int(fields[3]))
        if name == "NAME":
            key = (fields[1].split("/")[0], "text")
        elif name == "DIEAREA":
            key = ("prBoundary", "drawing")
        elif "NET" in kinds or "VIA" in kinds:
            key = (name, "drawing")
        elif kinds == {"PIN", "LEFPIN"}:
            key = (name, "pin")
        else:
            continue
        table[key] = number
    if not table:
        raise InputError(f"{path}: no layer found")
    return table


def read_layer_properties(path):
    """Return {(layer name, purpose): (layer, datatype)} from the kit's .lyp."""
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise InputError(f"cannot read the kit's layer properties {path}: {error.strerror}") from error
    except ElementTree.ParseError as error:
        raise InputError(f"{path} is not valid XML: {error}") from error

    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "." not in name:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if not match:
            continue
        layer, purpose = name.split(".", 1)
        table[(layer, purpose)] = (int(match.group(1)), int(match.group(2)))
    if not table:
        raise InputError(f"{path}: no layer found")
    return table


def check_layer_numbers(layers, layer_map, layer_properties):
    problems = []
    for name, numbers in layers.items():
        listed = False
        for column, purpose in ((1, "drawing"), (2, "pin"), (3, "text")):
            if numbers[column] < 0:
                continue
            ours = (numbers[0], numbers[column])
            looked_up = [("layer map", layer_map, purpose),
                         ("layer properties", layer_properties,
                          PROPERTY_PURPOSE_OF_DRAWING.get(name, purpose) if column == 1 else purpose)]
            for table_name, table, kit_purpose in looked_up:
                kit = table.get((name, kit_purpose))
                if kit is None:
                    continue
                listed = True
                if kit != ours:
                    problems.append(f"layers.{name} {purpose}: template {ours[0]}/{ours[1]}, "
                                    f"kit {table_name} {kit[0]}/{kit[1]}")
        if not listed:
            problems.append(f"layers.{name}: not listed in the kit's layer map or layer properties")
    if problems:
        raise KitError("the template's layer numbers disagree with the kit:\n  " + "\n  ".join(problems))


# geometry of one kit cell

def layer_region(layout, cell, numbers):
    index = layout.find_layer(numbers[0], numbers[1])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def band(region, y, what, cell_name):
    """The full-width piece of region across the line y: (x0, y0, x1, y1)."""
    if region.is_empty():
        raise KitError(f"{cell_name}: no {what}")
    bounds = region.bbox()
    along = list((region & db.Region(db.Box(bounds.left, y - 1, bounds.right, y + 1))).merged().each())
    if len(along) != 1 or not along[0].is_box():
        raise KitError(f"{cell_name}: {what} is not one piece along y = {um(y)}")
    x0, x1 = along[0].bbox().left, along[0].bbox().right

    edges = sorted({point.y for polygon in region.each() for point in polygon.each_point_hull()}
                   | {point.y for polygon in region.each() for hole in range(polygon.holes())
                      for point in polygon.each_point_hole(hole)})

    def covered(y0, y1):
        return (db.Region(db.Box(x0, y0, x1, y1)) - region).is_empty()

    below = [e for e in edges if e < y]
    above = [e for e in edges if e > y]
    if not below or not above:
        raise KitError(f"{cell_name}: {what} does not straddle y = {um(y)}")
    y0, y1 = below[-1], above[0]
    if not covered(y0, y1):
        raise KitError(f"{cell_name}: {what} does not cover y = {um(y)}")
    while below[:-1] and covered(below[-2], y0):
        below.pop()
        y0 = below[-1]
    while above[1:] and covered(y1, above[1]):
        above.pop(0)
        y1 = above[0]
    return x0, y0, x1, y1


def tap_contacts(contacts, tap, what, cell_name):
    """Return (first centre, pitch or None) of the contacts inside a tap strip."""
    x0, y0, x1, y1 = tap
    inside = list(contacts.inside(db.Region(db.Box(x0, y0, x1, y1))).each())
    if not inside:
        raise KitError(f"{cell_name}: no Cont in the {what}")
    if not all(polygon.is_box() for polygon in inside):
        raise KitError(f"{cell_name}: a Cont in the {what} is not a rectangle")
    boxes = [polygon.bbox() for polygon in inside]
    if len({box.top + box.bottom for box in boxes}) != 1:
        raise KitError(f"{cell_name}: the Cont in the {what} are not in one row")
    centres = sorted((box.left + box.right) / 2 for box in boxes)
    steps = {b - a for a, b in zip(centres, centres[1:])}
    if len(steps) > 1:
        raise KitError(f"{cell_name}: the Cont in the {what} are not evenly spaced "
                       f"({', '.join(um(c) for c in centres)})")
    return centres[0] - x0, steps.pop() if steps else None


def measure_cell(layout, cell, layers):
    """Return the edge items of one cell and its overhangs, both {item: value in nm}."""
    name = cell.name
    region = {layer: layer_region(layout, cell, layers[layer]) for layer in EDGE_LAYERS}

    boundary = list(region["prBoundary"].each())
    if len(boundary) != 1 or not boundary[0].is_box():
        raise KitError(f"{name}: prBoundary is not one rectangle")
    box = boundary[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise KitError(f"{name}: prBoundary does not start at the origin")
    width, height = box.right, box.top

    def sides(x0, x1):
        return -x0, x1 - width

    items = {"prBoundary height": height}

    for edge, y in (("bottom", 0), ("top", height)):
        x0, y0, x1, y1 = band(region["Metal1"], y, f"Metal1 rail on the {edge} edge", name)
        items[f"Metal1 {edge} rail y"] = (y0, y1)
        items[f"Metal1 {edge} rail x beyond the sides"] = sides(x0, x1)

    taps = {}
    for tap, y in (("substrate tap", 0), ("well tap", height)):
        taps[tap] = band(region["Activ"], y, f"Activ {tap}", name)
        x0, y0, x1, y1 = taps[tap]
        items[f"Activ {tap} y"] = (y0, y1)
        items[f"Activ {tap} x beyond the sides"] = sides(x0, x1)
        first, pitch = tap_contacts(region["Cont"], taps[tap], f"Activ {tap}", name)
        items[f"Cont {tap} first centre"] = first
        if pitch is not None:
            items[f"Cont {tap} pitch"] = pitch

    x0, y0, x1, y1 = band(region["pSD"], 0, "pSD over the substrate tap", name)
    items["pSD substrate tap y"] = (y0, y1)
    overhangs = {"pSD substrate tap": sides(x0, x1)}
    rows = [p for p in region["pSD"].each() if p.bbox().bottom >= y1 and p.bbox().top <= height]
    if len(rows) != 1 or not rows[0].is_box():
        raise KitError(f"{name}: pSD over the PMOS row is not one rectangle")
    row = rows[0].bbox()
    items["pSD PMOS row y"] = (row.bottom, row.top)
    overhangs["pSD PMOS row"] = sides(row.left, row.right)

    wells = list(region["NWell"].each())
    if len(wells) != 1 or not wells[0].is_box():
        raise KitError(f"{name}: NWell is not one rectangle")
    well = wells[0].bbox()
    items["NWell y"] = (well.bottom, well.top)
    overhangs["NWell"] = sides(well.left, well.right)

    for item, (left, right) in overhangs.items():
        if left < 0 or right < 0:
            raise KitError(f"{name}: {item} does not reach both sides of the cell "
                           f"(overhang {um(left)}, {um(right)})")
    return items, overhangs, taps, region


def row_edges(taps, region, cell_name):
    """NMOS Activ bottom and PMOS Activ top, from the Activ that is not a tap."""
    activ = region["Activ"]
    for tap in taps.values():
        activ = activ - db.Region(db.Box(*tap))
    nwell = region["NWell"]
    pmos = [p.bbox() for p in activ.each() if not (db.Region(p) & nwell).is_empty()]
    nmos = [p.bbox() for p in activ.each() if (db.Region(p) & nwell).is_empty()]
    if not pmos or not nmos:
        raise KitError(f"{cell_name}: no NMOS or no PMOS Activ")
    return min(box.bottom for box in nmos), max(box.top for box in pmos)


# agreement and template values

def agree(measured):
    """Return {item: value} common to every cell, or raise KitError naming each item and cell that differ."""
    items = []
    for cell_items in measured.values():
        items += [item for item in cell_items if item not in items]

    common, problems = {}, []
    for item in items:
        groups = {}
        for cell, cell_items in measured.items():
            if item in cell_items:
                groups.setdefault(cell_items[item], []).append(cell)
        if len(groups) == 1:
            common[item] = next(iter(groups))
            continue
        lines = [f"{show(value)} in {', '.join(cells)}" for value, cells in groups.items()]
        problems.append(f"{item}: " + "; ".join(lines))
    if problems:
        raise KitError("the kit cells disagree on an edge layer:\n  " + "\n  ".join(problems))
    return common


def overhang_notes(overhangs, reference):
    """One line for each overhang that varies among the cells, which abutment allows."""
    notes = []
    for item, value in overhangs[reference].items():
        groups = {}
        for cell, cell_overhangs in overhangs.items():
            groups.setdefault(cell_overhangs[item], []).append(cell)
        if len(groups) > 1:
            shown = "; ".join(f"{show(v)} in {', '.join(cells)}" for v, cells in groups.items())
            notes.append(f"{item} overhang (left, right) varies: {shown}; the template takes {reference}'s")
    return notes


def template_values(common, rows, overhangs):
    def same(what, *items):
        values = {common[item] for item in items}
        if len(values) != 1:
            shown = "; ".join(f"{item} {show(common[item])}" for item in items)
            raise KitError(f"the template has one {what}, but the kit has {shown}")
        return values.pop()

    def zero(item):
        if common[item] != (0, 0):
            raise KitError(f"the template assumes {item} = 0, 0, but the kit has {show(common[item])}")

    height = common["prBoundary height"]
    bottom, top = common["Metal1 bottom rail y"], common["Metal1 top rail y"]
    if bottom[0] != -bottom[1] or top != (height + bottom[0], height + bottom[1]):
        raise KitError(f"the Metal1 rails are not centred on the edges "
                       f"(bottom {show(bottom)}, top {show(top)})")
    for item in ("Metal1 bottom rail x beyond the sides", "Metal1 top rail x beyond the sides",
                 "Activ substrate tap x beyond the sides", "Activ well tap x beyond the sides"):
        zero(item)

    pitches = [item for item in ("Cont substrate tap pitch", "Cont well tap pitch") if item in common]
    if not pitches:
        raise KitError("no measured cell has two contacts in a tap, so the contact pitch is unknown")

    psd_overhang = overhangs["pSD substrate tap"]
    if overhangs["pSD PMOS row"] != psd_overhang:
        raise KitError(f"the template has one pSD overhang, but the kit has {show(psd_overhang)} over "
                       f"the tap and {show(overhangs['pSD PMOS row'])} over the PMOS row")
    nwell_overhang = overhangs["NWell"]
    if psd_overhang[0] != psd_overhang[1] or nwell_overhang[0] != nwell_overhang[1]:
        raise KitError(f"the overhangs differ between the sides (pSD {show(psd_overhang)}, "
                       f"NWell {show(nwell_overhang)})")

    return {
        "cell.height": height,
        "rails.half_width": bottom[1],
        "taps.ptap_y": common["Activ substrate tap y"],
        "taps.ntap_y": common["Activ well tap y"],
        "taps.cont_pitch": same("tap contact pitch", *pitches),
        "taps.cont_first": same("first tap contact", "Cont substrate tap first centre",
                                "Cont well tap first centre"),
        "psd.tap_y": common["pSD substrate tap y"],
        "psd.pmos_y": common["pSD PMOS row y"],
        "psd.overhang": psd_overhang[0],
        "nwell.y": common["NWell y"],
        "nwell.overhang": nwell_overhang[0],
        "rows.nmos_activ_y0": rows[0],
        "rows.pmos_activ_y1": rows[1],
    }


def as_toml(values, gds_name, cells):
    lines = [f"# generated by tools/measure_template.py from {gds_name} ({', '.join(cells)})"]
    section = None
    for part, key, _ in TEMPLATE_KEYS:
        if part != section:
            lines += ["", f"[{part}]"]
            section = part
        value = values[f"{part}.{key}"]
        shown = f"[{show(value)}]" if isinstance(value, tuple) else show(value)
        lines.append(f"{key} = {shown}")
    return "\n".join(lines) + "\n"


def compare(values, template_path):
    """Return one line for each template key that is missing or differs by more than the tolerance."""
    try:
        with open(template_path, "rb") as stream:
            template = tomllib.load(stream)
    except OSError as error:
        raise InputError(f"cannot read template {template_path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"template {template_path} is not valid TOML: {error}") from error

    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool)

    differences = []
    for part, key, count in TEMPLATE_KEYS:
        name = f"{part}.{key}"
        measured = values[name]
        section = template.get(part)
        if not isinstance(section, dict) or key not in section:
            differences.append(f"{name}: missing from the template, kit {show(measured)}")
            continue
        given = section[key]
        if count == 1:
            shape_ok = number(given)
            given_list, measured_list = [given], [measured]
        else:
            shape_ok = isinstance(given, list) and len(given) == count and all(map(number, given))
            given_list, measured_list = given, list(measured)
        if not shape_ok:
            expected = "a number" if count == 1 else f"a list of {count} numbers"
            differences.append(f"{name}: template {given!r} is not {expected}, kit {show(measured)}")
            continue
        if any(abs(g * 1000 - m) > TOLERANCE_NM + 1e-6 for g, m in zip(given_list, measured_list)):
            shown = ", ".join(str(g) for g in given_list)
            differences.append(f"{name}: template {shown}, kit {show(measured)}")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the edge layers of the kit's row cells and print them as template TOML.",
        epilog="Exit status: 0 when done (and equal to --template), 1 when --template differs, "
               "2 for a missing or unreadable input, 3 when the kit cells disagree with each other "
               "or with the template's layer numbers.")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"),
                        help="the kit's parent folder (default: $PDK_ROOT)")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--gds", help="read this GDS instead of the kit's sg13g2_stdcell.gds")
    parser.add_argument("--template", help="compare the measurement with this template, whose [layers] "
                                           "are then used (default: tech/template.toml's)")
    parser.add_argument("--cells", default=",".join(DEFAULT_CELLS),
                        help=f"comma-separated kit cells to measure ({ROW_REFERENCE} is always measured)")
    args = parser.parse_args(argv)

    try:
        if not args.pdk_root:
            raise InputError("no kit: set PDK_ROOT or give --pdk-root")
        kit = Path(args.pdk_root) / args.kit
        gds_path = Path(args.gds) if args.gds else kit / GDS_IN_KIT
        cells = [name for name in args.cells.split(",") if name]
        if ROW_REFERENCE not in cells:
            cells.insert(0, ROW_REFERENCE)

        layers = load_layers(args.template or DEFAULT_TEMPLATE)
        missing = [layer for layer in EDGE_LAYERS if layer not in layers]
        if missing:
            raise InputError(f"the template's [layers] lack {', '.join(missing)}")
        check_layer_numbers(layers, read_layer_map(kit / MAP_IN_KIT),
                            read_layer_properties(kit / LYP_IN_KIT))

        if not gds_path.is_file():
            raise InputError(f"no GDS at {gds_path}")
        layout = db.Layout()
        try:
            layout.read(str(gds_path))
        except RuntimeError as error:
            raise InputError(f"cannot read {gds_path}: {error}") from error
        if abs(layout.dbu - 0.001) > 1e-9:
            raise InputError(f"{gds_path}: database unit {layout.dbu} um, expected 0.001")

        measured, overhangs = {}, {}
        for name in cells:
            cell = layout.cell(name)
            if cell is None:
                raise InputError(f"{gds_path}: no cell {name}")
            measured[name], overhangs[name], taps, region = measure_cell(layout, cell, layers)
            if name == ROW_REFERENCE:
                rows = row_edges(taps, region, name)

        values = template_values(agree(measured), rows, overhangs[ROW_REFERENCE])
        for note in overhang_notes(overhangs, ROW_REFERENCE):
            print(f"measure_template: note: {note}", file=sys.stderr)
        print(as_toml(values, gds_path.name, cells), end="")

        if args.template:
            differences = compare(values, args.template)
            if differences:
                print(f"{args.template} differs from the kit:", file=sys.stderr)
                for line in differences:
                    print(f"  {line}", file=sys.stderr)
                return EXIT_TEMPLATE_DIFFERS
            print(f"{args.template} matches the kit", file=sys.stderr)
    except InputError as error:
        print(f"measure_template: error: {error}", file=sys.stderr)
        return EXIT_INPUT
    except KitError as error:
        print(f"measure_template: {error}", file=sys.stderr)
        return EXIT_KIT
    return 0


if __name__ == "__main__":
    sys.exit(main())
