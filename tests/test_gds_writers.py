import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

WRITER = ROOT / "tools" / "gds_klayout.py"
TEMPLATE = ROOT / "tech" / "template.toml"
GENERATOR = ROOT / "build" / "cmake" / "beset"
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "shapes_small.json"

# layer numbers of the kit, written out here so that the writer's use of the template is checked too
KIT_NUMBERS = {
    ("Activ", "drawing"): (1, 0),
    ("Cont", "drawing"): (6, 0),
    ("Metal1", "drawing"): (8, 0),
    ("Metal1", "pin"): (8, 2),
    ("Metal1", "text"): (8, 25),
    ("Via1", "drawing"): (19, 0),
    ("Metal2", "drawing"): (10, 0),
    ("NWell", "drawing"): (31, 0),
    ("pSD", "drawing"): (14, 0),
    ("prBoundary", "boundary"): (189, 4),
}


def listed_cells():
    path = ROOT / "cells" / "LIST"
    if not path.is_file():
        return []
    return [line.strip() for line in path.read_text().splitlines() if line.strip()]


def read_gds(kdb, path):
    """Top cell names, {(layer, datatype): Region}, boxes as tuples, and labels, from one GDS file."""
    assert path.is_file(), f"no GDS at {path}"
    layout = kdb.Layout()
    layout.read(str(path))
    assert abs(layout.dbu - 0.001) < 1e-9, f"{path}: database unit {layout.dbu}"
    tops = [cell.name for cell in layout.top_cells()]
    assert len(tops) == 1, f"{path}: top cells {tops}"
    top = layout.top_cell()

    regions, boxes, labels = {}, {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                labels.add((key, text.string, text.x, text.y))
            elif shape.is_box():
                box = shape.box.transformed(shapes.trans())
                boxes.setdefault(key, []).append((box.left, box.bottom, box.right, box.top))
            shapes.next()
        # insert copies the shapes, where Region(iterator) would still read the layout once it is gone
        region = kdb.Region()
        region.insert(top.begin_shapes_rec(index))
        if not region.is_empty():
            regions[key] = region
    return tops, regions, boxes, labels


# our writer against the klayout writer, for every listed cell

def test_cell_list_names_cells():
    assert listed_cells(), "cells/LIST is missing or names no cell"


def writer_differences(kdb, ours_path, theirs_path, cell):
    ours = read_gds(kdb, ours_path)
    theirs = read_gds(kdb, theirs_path)
    differences = []
    if not ours[0] == theirs[0] == [cell]:
        differences.append(f"top cells {ours[0]} and {theirs[0]}, expected [{cell!r}]")
    for key in sorted(set(ours[1]) | set(theirs[1])):
        xor = ours[1].get(key, kdb.Region()) ^ theirs[1].get(key, kdb.Region())
        if not xor.is_empty():
            differences.append(f"XOR on {key[0]}/{key[1]}: {xor.count()} pieces, first at {xor.bbox()}")
    if ours[3] != theirs[3]:
        differences.append(f"labels only in ours {sorted(ours[3] - theirs[3])}, "
                           f"only in klayout's {sorted(theirs[3] - ours[3])}")
    return differences


@pytest.mark.parametrize("cell", listed_cells())
def test_writers_agree(kdb, cell):
    differences = writer_differences(kdb, ROOT / "build" / "gds" / f"{cell}.gds",
                                     ROOT / "build" / "gds_klayout" / f"{cell}.gds", cell)
    assert not differences, "\n".join(differences)


COMPARISON_CHANGES = {
    "none": lambda kdb, layout, top: None,
    "split box": lambda kdb, layout, top: top.shapes(layout.layer(8, 0)).insert(kdb.Box(300, 1200, 600, 1500)),
    "wider box": lambda kdb, layout, top: top.shapes(layout.layer(8, 0)).insert(kdb.Box(300, 1200, 605, 1500)),
    "extra layer": lambda kdb, layout, top: top.shapes(layout.layer(10, 0)).insert(kdb.Box(0, 0, 5, 5)),
    "extra label": lambda kdb, layout, top: top.shapes(layout.layer(8, 25)).insert(kdb.Text("B", kdb.Trans(0, 0))),
    "label datatype": lambda kdb, layout, top: top.shapes(layout.layer(8, 2)).insert(
        kdb.Text("A", kdb.Trans(450, 1600))),
    "cell name": lambda kdb, layout, top: setattr(top, "name", "case_other_1"),
}


def small_layout(kdb, change):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case_small_1")
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(0, -220, 960, 220))
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(300, 1200, 600, 2000))
    top.shapes(layout.layer(8, 25)).insert(kdb.Text("A", kdb.Trans(450, 1600)))
    COMPARISON_CHANGES[change](kdb, layout, top)
    return layout


@pytest.mark.parametrize("change, found", [
    ("none", None),
    ("split box", None),
    ("wider box", "XOR on 8/0"),
    ("extra layer", "XOR on 10/0"),
    ("extra label", "labels"),
    ("label datatype", "labels"),
    ("cell name", "top cells"),
])
def test_writer_comparison(kdb, tmp_path, change, found):
    for first, second in (("none", change), (change, "none")):
        paths = []
        for edit in (first, second):
            path = tmp_path / f"{len(list(tmp_path.iterdir()))}.gds"
            small_layout(kdb, edit).write(str(path))
            paths.append(path)
        differences = writer_differences(kdb, *paths, "case_small_1")
        if found is None:
            assert differences == []
        else:
            assert len(differences) == 1 and differences[0].startswith(found), differences


# the klayout writer on its own

def write(run, klayout_python, shapes_json, out, *extra):
    return run([klayout_python, WRITER, shapes_json, out, *extra])


def test_small_case_reads_back(run, klayout_python, kdb, tmp_path):
    out = tmp_path / "small.gds"
    result = write(run, klayout_python, SMALL, out)
    assert result.returncode == 0, result.output

    tops, regions, boxes, labels = read_gds(kdb, out)
    data = json.loads(SMALL.read_text())
    assert tops == [data["cell"]]

    expected = {}
    for shape in data["shapes"]:
        key = KIT_NUMBERS[(shape["layer"], shape["purpose"])]
        expected.setdefault(key, []).append(tuple(shape["rect"]))
    assert {key: sorted(value) for key, value in boxes.items()} == \
           {key: sorted(value) for key, value in expected.items()}

    assert labels == {(KIT_NUMBERS[(label["layer"], "text")], label["text"], label["x"], label["y"])
                      for label in data["labels"]}


def test_template_gives_the_numbers(run, klayout_python, kdb, tmp_path):
    template = tmp_path / "template.toml"
    template.write_text(TEMPLATE.read_text().replace("Metal1 = [8, 0, 2, 25]", "Metal1 = [108, 10, 12, 125]"))
    out = tmp_path / "small.gds"
    result = write(run, klayout_python, SMALL, out, "--template", template)
    assert result.returncode == 0, result.output

    _, _, boxes, labels = read_gds(kdb, out)
    assert (8, 0) not in boxes and (8, 2) not in boxes
    assert sorted(boxes[(108, 10)]) == [(0, -220, 960, 220), (300, 1200, 600, 2000), (300, 1900, 700, 2100)]
    assert sorted(boxes[(108, 12)]) == [(0, -220, 960, 220), (300, 1200, 600, 2000)]
    assert {label[0] for label in labels} == {(108, 125)}


@pytest.mark.parametrize("case, message", [
    ("shapes_unknown_layer.json", "unknown layer 'Metal9'"),
    ("shapes_truncated.json", "not valid JSON"),
])
def test_bad_case_file_fails(run, klayout_python, tmp_path, case, message):
    out = tmp_path / "bad.gds"
    result = write(run, klayout_python, CASES / case, out)
    assert result.returncode != 0, result.output
    assert message in result.stderr
    assert not out.exists()


def shape_purpose(data, value):
    data["shapes"][1]["purpose"] = value


def shape_rect(data, value):
    data["shapes"][1]["rect"] = value


@pytest.mark.parametrize("change, message", [
    (lambda d: shape_purpose(d, "fill"), "unknown purpose 'fill'"),
    (lambda d: shape_purpose(d, "text"), "unknown purpose 'text'"),
    (lambda d: d["shapes"].append({"layer": "Activ", "purpose": "pin", "rect": [0, 0, 10, 10]}),
     "layer Activ has no pin purpose"),
    (lambda d: d["labels"].append({"layer": "Cont", "x": 0, "y": 0, "text": "X"}),
     "layer Cont has no text purpose"),
    (lambda d: d["shapes"][1].pop("rect"), "missing key 'rect'"),
    (lambda d: shape_rect(d, [0, 0, 10]), "rect must be [x0, y0, x1, y1]"),
    (lambda d: shape_rect(d, [0, 0, 10.5, 10]), "expected an integer"),
    (lambda d: shape_rect(d, [0, 0, True, 10]), "expected an integer"),
    (lambda d: shape_rect(d, [0, 0, 2**31, 10]), "does not fit"),
    (lambda d: shape_rect(d, [10, 0, 0, 10]), "empty or inverted rect"),
    (lambda d: shape_rect(d, [0, 10, 10, 10]), "empty or inverted rect"),
    (lambda d: d.pop("cell"), "missing key 'cell'"),
    (lambda d: d.update(width="960"), "width: expected an integer"),
    (lambda d: d.update(labels={}), "shapes and labels must be lists"),
    (lambda d: d["labels"][0].update(text=""), "text must be a non-empty string"),
    (lambda d: d["shapes"].insert(0, []), "expected an object"),
])
def test_malformed_shapes_fail(run, klayout_python, tmp_path, change, message):
    data = json.loads(SMALL.read_text())
    change(data)
    shapes_json = tmp_path / "shapes.json"
    shapes_json.write_text(json.dumps(data))
    out = tmp_path / "bad.gds"
    result = write(run, klayout_python, shapes_json, out)
    assert result.returncode != 0, result.output
    assert message in result.stderr
    assert not out.exists()


def test_just_inside_the_limits_passes(run, klayout_python, kdb, tmp_path):
    data = json.loads(SMALL.read_text())
    data["shapes"] = [{"layer": "Metal2", "purpose": "drawing", "rect": [-2**31, 0, 2**31 - 1, 1]}]
    data["labels"] = []
    shapes_json = tmp_path / "shapes.json"
    shapes_json.write_text(json.dumps(data))
    out = tmp_path / "wide.gds"
    result = write(run, klayout_python, shapes_json, out)
    assert result.returncode == 0, result.output
    assert read_gds(kdb, out)[2] == {(10, 0): [(-2**31, 0, 2**31 - 1, 1)]}


def test_missing_input_fails(run, klayout_python, tmp_path):
    result = write(run, klayout_python, tmp_path / "none.shapes.json", tmp_path / "out.gds")
    assert result.returncode != 0, result.output
    assert "none.shapes.json" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("[cell]\nheight = 3.78\n", "no [layers] table"),
    ("[layers]\nMetal1 = [8, 0, 2]\n", "layers.Metal1 must be four integers"),
    ("[layers\n", "not valid TOML"),
])
def test_bad_template_fails(run, klayout_python, tmp_path, text, message):
    template = tmp_path / "template.toml"
    template.write_text(text)
    result = write(run, klayout_python, SMALL, tmp_path / "out.gds", "--template", template)
    assert result.returncode != 0, result.output
    assert message in result.stderr


# the generator's command line

def generator_command(pdk_root, out, *extra, cell="beset_guard2_1"):
    assert GENERATOR.is_file(), f"no generator at {GENERATOR} (make generator builds it)"
    return [str(part) for part in
            (GENERATOR, "--pdk-root", pdk_root, "--kit", KIT, "--template", "tech/template.toml",
             "--circuit", f"tests/cases/gds/{cell}.sp", "--cell", cell, "--out", out, *extra)]


def generate(run, pdk_root, out, *extra, cell="beset_guard2_1"):
    return run(generator_command(pdk_root, out, *extra, cell=cell))


def test_determinism(pdk_root, tmp_path):
    # the two runs are separate processes, started together so that they share the cores
    names = ("first", "second")
    runs = [subprocess.Popen(generator_command(pdk_root, tmp_path / name), cwd=ROOT, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT) for name in names]
    gds = []
    for name, process in zip(names, runs):
        output, _ = process.communicate()
        assert process.returncode == 0, output
        gds.append((tmp_path / name / "gds" / "beset_guard2_1.gds").read_bytes())
    assert gds[0], "the generator wrote an empty GDS"
    assert gds[0] == gds[1], "two runs on beset_guard2_1 gave different GDS bytes"

    # At the default limits the first layout in rank order (x0 = 480 nm, where three slots lie near a track)
    # routes, the next is shown unable to beat it, and the comparisons' budget runs out at the one after, so the
    # eight layouts left are not compared.
    report = json.loads((tmp_path / "first" / "beset" / "beset_guard2_1.json").read_text())
    assert report["chosen_layout"] == "routing/columns=2/placement=1/x0=480"
    (width,) = report["search"]["widths"]
    assert (width["routed"], width["not_better"], width["not_compared"]) == (1, 1, 8), width
    assert report["undecided_steps"] == []


def test_tiny_rlimit(run, pdk_root, tmp_path):
    result = generate(run, pdk_root, tmp_path / "out", "--rlimit", "1")
    assert result.returncode > 0, result.output
    assert "beset_guard2_1" in result.output
    assert re.search(r"\b(placement|routing)\b", result.output), result.output
    assert re.search(r"\brlimit[ =]1\b", result.output), result.output


# beset_tgf_inv_1 at 5 sites does not route at its leftmost origin, so held to that origin a budget of one unit is
# spent with no routing in hand; the report still holds the placement checks of that column count
def test_search_budget_spent(run, pdk_root, tmp_path):
    out = tmp_path / "out"
    result = generate(run, pdk_root, out, "--search-rlimit", "1", "--origins-per-placement", "1", cell="beset_tgf_inv_1")
    assert result.returncode == 1, result.output
    assert "spent its 1 resource units at width 5 sites (columns=2) without a routing" in result.output
    report = json.loads((out / "beset" / "beset_tgf_inv_1.json").read_text())
    assert report["outcome"] == "search budget spent"
    stages = [solve["stage"] for solve in report["solves"]]
    assert any(stage.startswith("placement/columns=2/") for stage in stages), stages
    assert any(stage.startswith("routing/columns=2/placement=1/") for stage in stages), stages
    assert not (out / "gds" / "beset_tgf_inv_1.gds").exists()


def test_undecided_comparison_after_a_routing_keeps_it(run, pdk_root, tmp_path):
    # beset_guard2_1's first check takes 1.6 million units at its first layout, and the comparison of its next
    # layout some 30 million, so a comparison budget of 1,000,000 runs out at the first comparison's check
    out = tmp_path / "out"
    result = generate(run, pdk_root, out, "--rlimit", "1700000", "--compare-rlimit", "1000000")
    assert result.returncode == 0, result.output
    assert "the comparison's units ran out at its first check; the routing in hand is kept" in result.output
    report = json.loads((out / "beset" / "beset_guard2_1.json").read_text())
    assert report["outcome"] == "routed"
    assert report["chosen_layout"] == "routing/columns=2/placement=1/x0=480"
    (width,) = report["search"]["widths"]
    assert width["routed"] == 1 and width["not_compared"] == 9 and width["not_better"] == 0, width
    assert (out / "gds" / "beset_guard2_1.gds").exists()


@pytest.mark.parametrize("option, text", [
    ("--search-rlimit", "2e9"), ("--rlimit", "20M"), ("--step-rlimit", ""), ("--seed", "-1"),
    ("--seed", "4294967296"), ("--rlimit", "99999999999999999999"), ("--detour", "65"), ("--detour", "4x"),
    ("--detour", "-1"),
])
def test_garbled_counts_fail(run, pdk_root, tmp_path, option, text):
    result = generate(run, pdk_root, tmp_path / "out", option, text)
    assert result.returncode != 0, result.output
    assert option in result.output, result.output
