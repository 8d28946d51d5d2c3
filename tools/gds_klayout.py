#!/usr/bin/env python3
"""Write a cell's shapes JSON from the generator as GDS through klayout.db."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TEMPLATE = ROOT / "tech" / "template.toml"
# columns of [layer, drawing, pin, text] in the template
SHAPE_COLUMNS = {"drawing": 1, "pin": 2, "boundary": 1}
LABEL_COLUMNS = {"text": 3}


class InputError(Exception):
    pass


def load_layers(template_path):
    """Return {layer name: (layer, drawing, pin, text)} from the template's [layers] table."""
    try:
        with open(template_path, "rb") as stream:
            template = tomllib.load(stream)
    except OSError as error:
        raise InputError(f"cannot read template {template_path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"template {template_path} is not valid TOML: {error}") from error

    table = template.get("layers")
    if not isinstance(table, dict) or not table:
        raise InputError(f"template {template_path} has no [layers] table")

    layers = {}
    for name, numbers in table.items():
        if (not isinstance(numbers, list) or len(numbers) != 4
                or not all(type(n) is int for n in numbers)):
            raise InputError(f"template {template_path}: layers.{name} must be four integers "
                             "[layer, drawing, pin, text]")
        if numbers[0] < 0 or numbers[1] < 0 or any(n < -1 for n in numbers[2:]):
            raise InputError(f"template {template_path}: layers.{name} has a negative number")
        layers[name] = tuple(numbers)
    return layers


def gds_number(layers, layer, purpose, columns, where):
    if layer not in layers:
        raise InputError(f"{where}: unknown layer {layer!r}")
    if purpose not in columns:
        raise InputError(f"{where}: unknown purpose {purpose!r}")
    numbers = layers[layer]
    datatype = numbers[columns[purpose]]
    if datatype < 0:
        raise InputError(f"{where}: layer {layer} has no {purpose} purpose in the template")
    return numbers[0], datatype


def integer(value, where):
    # bool is an int subclass in Python, and JSON true must not pass as 1
    if type(value) is not int:
        raise InputError(f"{where}: expected an integer in nm, got {value!r}")
    if not -2**31 <= value < 2**31:
        raise InputError(f"{where}: {value} does not fit a GDS coordinate")
    return value


def field(record, key, where):
    if not isinstance(record, dict):
        raise InputError(f"{where}: expected an object")
    if key not in record:
        raise InputError(f"{where}: missing key {key!r}")
    return record[key]


def read_shapes(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise InputError(f"{path} is not UTF-8 text") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not valid JSON: {error}") from error

    cell = field(data, "cell", path)
    if not isinstance(cell, str) or not cell:
        raise InputError(f"{path}: cell must be a non-empty string")
    integer(field(data, "width", path), f"{path}: width")
    integer(field(data, "height", path), f"{path}: height")
    shapes = field(data, "shapes", path)
    labels = field(data, "labels", path)
    if not isinstance(shapes, list) or not isinstance(labels, list):
        raise InputError(f"{path}: shapes and labels must be lists")
    return data


def build_layout(data, layers, source):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(data["cell"])

    for number, shape in enumerate(data["shapes"]):
        where = f"{source}: shapes[{number}]"
        layer = field(shape, "layer", where)
        purpose = field(shape, "purpose", where)
        rect = field(shape, "rect", where)
        if not isinstance(rect, list) or len(rect) != 4:
            raise InputError(f"{where}: rect must be [x0, y0, x1, y1]")
        x0, y0, x1, y1 = (integer(value, f"{where}: rect") for value in rect)
        if x0 >= x1 or y0 >= y1:
            raise InputError(f"{where}: empty or inverted rect {rect}")
        gds_layer, datatype = gds_number(layers, layer, purpose, SHAPE_COLUMNS, where)
        index = layout.layer(gds_layer, datatype)
        top.shapes(index).insert(db.Box(x0, y0, x1, y1))

    for number, label in enumerate(data["labels"]):
        where = f"{source}: labels[{number}]"
        layer = field(label, "layer", where)
        text = field(label, "text", where)
        if not isinstance(text, str) or not text:
            raise InputError(f"{where}: text must be a non-empty string")
        x = integer(field(label, "x", where), f"{where}: x")
        y = integer(field(label, "y", where), f"{where}: y")
        gds_layer, datatype = gds_number(layers, layer, "text", LABEL_COLUMNS, where)
        index = layout.layer(gds_layer, datatype)
        top.shapes(index).insert(db.Text(text, db.Trans(x, y)))

    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a generator shapes JSON as GDS with klayout.db.")
    parser.add_argument("shapes_json")
    parser.add_argument("out_gds")
    parser.add_argument("--template", default=str(DEFAULT_TEMPLATE))
    args = parser.parse_args(argv)

    try:
        layers = load_layers(args.template)
        data = read_shapes(args.shapes_json)
        layout = build_layout(data, layers, args.shapes_json)
    except InputError as error:
        print(f"gds_klayout: error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
