import re
import shutil
from pathlib import Path

import pytest

from char import __main__ as command
from char import characterise, liberty, library, logic, spice, verilog, waves
from char.characterise import CharError
from char.spice import Corner, SpiceError
from char.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
TT = Corner("tt", "tt", 1.2, 25)

GUARD = logic.Cell("beset_guard2_1", ("A", "B"), "Y", "!A", "A^B")
NAND = logic.Cell("test_nand2_1", ("A", "B"), "Y", "!(A&B)")


# functions and arcs

def test_function_evaluates():
    tree = logic.parse("!(A&B) | C ^ A")
    assert logic.names(tree) == {"A", "B", "C"}
    assert logic.evaluate(tree, {"A": 1, "B": 1, "C": 1}) == 0
    assert logic.evaluate(tree, {"A": 0, "B": 1, "C": 0}) == 1


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_function_naming_no_input_fails():
    with pytest.raises(logic.FunctionError, match="C"):
        logic.Cell("bad_1", ("A",), "Y", "!C")


def test_guard_edges_enable_and_disable():
    kinds = {(edge.pin, edge.side, edge.rising): edge.kind for edge in logic.edges(GUARD)}
    assert kinds["A", (("B", 1),), True] == "enable"
    assert kinds["A", (("B", 1),), False] == "disable"
    assert kinds["A", (("B", 0),), True] == "disable"
    assert kinds["A", (("B", 0),), False] == "enable"
    enables = [edge for edge in logic.edges(GUARD) if edge.pin == "A" and edge.kind == "enable"]
    assert logic.sense(enables) == "non_unate"


def test_disable_edge_names_its_table():
    by_side = {edge.side: edge for edge in logic.edges(GUARD) if edge.pin == "B" and edge.kind == "disable"}
    assert by_side[(("A", 1),)].output_rises      # 0 to Z is the rise table
    assert not by_side[(("A", 0),)].output_rises  # 1 to Z is the fall table


def test_nand_edges():
    edges = [edge for edge in logic.edges(NAND) if edge.pin == "A"]
    assert {edge.side: edge.kind for edge in edges if edge.rising} == {(("B", 0),): "quiet", (("B", 1),): "combinational"}
    assert logic.sense([edge for edge in edges if edge.kind == "combinational"]) == "negative_unate"


def test_enable_sense_follows_the_related_edge():
    edge = logic.Edge("EN", (("A", 1),), True, logic.Z, 1)
    assert logic.sense([edge]) == "positive_unate"
    assert logic.sense([logic.Edge("EN", (("A", 1),), False, logic.Z, 1)]) == "negative_unate"


# slowest side state

def test_slowest_takes_each_point_from_the_slower_state_in_either_order():
    fast_first = [[1.0, 5.0], [2.0, 2.0]]
    slow_first = [[3.0, 4.0], [1.0, 6.0]]
    assert characterise.slowest([fast_first, slow_first]) == [[3.0, 5.0], [2.0, 6.0]]
    assert characterise.slowest([slow_first, fast_first]) == [[3.0, 5.0], [2.0, 6.0]]


def test_slowest_refuses_nothing_and_unequal_shapes():
    with pytest.raises(CharError):
        characterise.slowest([])
    with pytest.raises(CharError):
        characterise.slowest([[[1.0, 2.0]], [[1.0]]])


# ngspice output

COLUMNS = ["v(a)", "v(y)"]


def test_good_output_reads():
    table = spice.read_table(CASES / "waves_good.txt", COLUMNS)
    assert table["v(y)"] == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("name", ["waves_missing.txt", "waves_empty.txt", "waves_garbled.txt", "waves_short_row.txt",
                                  "waves_other_columns.txt", "waves_not_finite.txt", "waves_time_back.txt"])
def test_bad_output_fails(name):
    with pytest.raises(SpiceError):
        spice.read_table(CASES / name, COLUMNS)


def test_ngspice_error_fails(tmp_path, pdk_root):
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run(tmp_path / "run", (CASES / "bad_subckt.sp").read_text(), pdk_root)


def test_no_kit_fails(tmp_path):
    with pytest.raises(SpiceError, match="nokit"):
        spice.run(tmp_path / "run", "* empty\n.end\n", tmp_path / "nokit")


# measurements

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_one_crossing():
    assert waves.crossing(TIMES, [0.0, 0.0, 1.0, 1.0, 1.0], 0.5, True, 0.0, 4.0, "y") == pytest.approx(1.5)


@pytest.mark.parametrize("values", [[0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 1.0, 0.0, 1.0, 1.0]])
def test_no_crossing_or_several_fail(values):
    with pytest.raises(MeasureError):
        waves.crossing(TIMES, values, 0.5, True, 0.0, 4.0, "y")


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        waves.integral(TIMES, [1.0] * 5, 0.0, 4.5)


def test_integral_interpolates_its_ends():
    assert waves.integral(TIMES, [0.0, 2.0, 2.0, 2.0, 0.0], 0.5, 3.5) == pytest.approx(0.75 + 4.0 + 0.75)


def test_settling_just_inside_and_just_past_the_tolerance():
    inside = [1.2, 1.2, 1.2, 1.2 - 0.0239, 1.2 - 0.0239]
    past = [1.2, 1.2, 1.2, 1.2 - 0.0241, 1.2 - 0.0241]
    tolerance = characterise.SETTLE_SHARE * 1.2
    assert waves.settled(TIMES, inside, 1.2, tolerance, 0.0, 4.0)
    assert not waves.settled(TIMES, past, 1.2, tolerance, 0.0, 4.0)


def test_timeline_on_the_grid():
    stimulus = characterise.stimuli(GUARD)[0]
    plan = characterise.timeline(stimulus, 0.0966e-9, 1.234567891e-9)
    for time in plan.starts + [plan.window]:
        assert time == characterise.on_grid(time)
    assert plan.starts[1] >= plan.starts[0] + plan.window + characterise.EDGE_GAP - 1e-18


def test_static_state_off_its_rail_fails():
    cell = logic.Cell("test_inv_1", ("A",), "Y", "!A")
    states = characterise.static_states(cell)
    stop = characterise.STATIC_TIME
    table = {"time": [0.0, stop, stop * 1.01]}
    for j, (levels, _) in enumerate(states):
        right = 1.2 * cell.output_level(levels)
        table[f"i(vlvdd{j})"] = [-1e-11] * 3
        table[f"v(ly{j})"] = [right] * 3
    leakage, capacitance = characterise.measure_static(table, cell, TT, states, 0)
    assert leakage == {"!A&Y": pytest.approx(1.2e-11), "A&!Y": pytest.approx(1.2e-11)} and capacitance is None
    table["v(ly0)"] = [0.6] * 3
    with pytest.raises(MeasureError):
        characterise.measure_static(table, cell, TT, states, 0)


def test_cell_leakage_is_the_mean_over_vectors():
    assert library.cell_leakage(GUARD, {"!A&!B&Y": 40.0, "!A&B": 20.0, "A&!B": 30.0, "A&B&!Y": 10.0}) == pytest.approx(25.0)
    with pytest.raises(CharError):
        library.cell_leakage(GUARD, {"!A&!B&Y": 40.0, "!A&B": 20.0, "A&B&!Y": 10.0})


# views read from the circuit and the layout

def test_two_outputs_refused():
    with pytest.raises(CharError, match="2 outputs"):
        command.pin_info(CASES / "two_outputs.cdl", "two_out")


# Liberty files from fragments

def merge(tmp_path, fragment):
    work = tmp_path / "work"
    work.mkdir(parents=True)
    if fragment:
        shutil.copy(CASES / fragment, work / "test_inv_1.json")
    return command.main(["lib", "--cells", "test_inv_1", "--corners", "tt", "ss", "--config", str(CASES / "small.toml"),
                         "--limits", str(ROOT / "signoff/beset.limits.toml"), "--work", str(work), "--out", str(tmp_path / "lib")])


def test_budget_just_under_passes_and_just_past_fails(tmp_path, capsys):
    assert merge(tmp_path / "under", "fragment_59s.json") == 0
    assert merge(tmp_path / "over", "fragment_61s.json") == 1
    assert "over the characterisation budget" in capsys.readouterr().err


def test_missing_fragment_fails_after_writing(tmp_path, capsys):
    assert merge(tmp_path, None) == 1
    assert "no characterisation of test_inv_1" in capsys.readouterr().err
    assert (tmp_path / "lib/tt/beset_tt.lib").is_file()


def test_garbled_fragment_fails(tmp_path, capsys):
    assert merge(tmp_path, "fragment_garbled.json") == 1
    assert "not a characterisation fragment" in capsys.readouterr().err


def test_written_liberty_reads_back(tmp_path):
    assert merge(tmp_path, "fragment_59s.json") == 0
    top = liberty.parse((tmp_path / "lib/tt/beset_tt.lib").read_text())
    cell = top.one("cell", "test_inv_1")
    timing = cell.one("pin", "Y").one("timing")
    assert liberty.numbers(timing.one("cell_fall").attributes["values"]) == [[0.01, 0.043], [0.029, 0.071]]
    assert top.attributes["capacitive_load_unit"] == ["1", "pf"]


@pytest.mark.parametrize("text", ["library (x) { cell (y) { area : 1; }", "library (x) { area : ; }", "library (x) { a : 1; } }"])
def test_garbled_liberty_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


# Verilog models

def specify(path, related):
    found = re.search(rf"\({related} => Y\) = \(([^)]*)\);", path.read_text())
    assert found, f"{path} has no path from {related}"
    return [float(value) for value in found[1].split(",")]


def table_at(pin, related, timing_type, name, slew, load):
    timing = next(group for group in pin.all("timing") if group.attributes["related_pin"] == related
                  and group.attributes["timing_type"] == timing_type)
    return verilog.delay_at(timing.one(name), slew, load)


def committed_tt():
    path = ROOT / "views/lib/beset_tt.lib"
    assert path.is_file(), f"no {path}"
    return liberty.parse(path.read_text())


def test_verilog_delay_is_its_liberty_entry():
    _, _, (slew, load), _ = command.load_config(command.CONFIG)
    pin = committed_tt().one("cell", "beset_tgf_inv_1").one("pin", "Y")
    rise, fall = specify(ROOT / "views/verilog/beset_tgf_inv_1.v", "A")
    assert rise == pytest.approx(table_at(pin, "A", "combinational", "cell_rise", slew, load), abs=5e-4)
    assert fall == pytest.approx(table_at(pin, "A", "combinational", "cell_fall", slew, load), abs=5e-4)


def test_three_state_delays_in_verilog_order():
    _, _, (slew, load), _ = command.load_config(command.CONFIG)
    pin = committed_tt().one("cell", "beset_guard2_1").one("pin", "Y")
    delays = specify(ROOT / "views/verilog/beset_guard2_1.v", "B")
    wanted = [("three_state_enable", "cell_rise"), ("three_state_enable", "cell_fall"), ("three_state_disable", "cell_rise"),
              ("three_state_enable", "cell_rise"), ("three_state_disable", "cell_fall"), ("three_state_enable", "cell_fall")]
    for value, (kind, name) in zip(delays, wanted, strict=True):
        assert value == pytest.approx(table_at(pin, "B", kind, name, slew, load), abs=5e-4)


def test_verilog_refuses_a_point_off_the_grid():
    pin = committed_tt().one("cell", "beset_tgf_inv_1").one("pin", "Y")
    with pytest.raises(verilog.VerilogError):
        verilog.path_delays(pin, "A", 0.1, 0.0234)


def test_short_window_is_doubled_a_fixed_number_of_times(tmp_path, pdk_root):
    netlist = ROOT / "build/extracted/beset_tgf_inv_1.spice"
    assert netlist.is_file(), f"no {netlist} (make extracts it)"
    cell = logic.Cell("beset_tgf_inv_1", ("A",), "Y", "!A")
    grid = characterise.Grid([0.0186], [0.3])
    stimulus = characterise.stimuli(cell)[0]
    ports = library.read_ports(netlist, cell.name)
    with pytest.raises(CharError, match="does not settle"):
        characterise.run_stimulus(stimulus, ports, netlist, TT, pdk_root, grid, 0.0186, 1e-12, tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"try{k}" for k in range(characterise.RETRIES + 1)]


def test_corner_without_a_supply_fails(capsys):
    status = command.main(["lib", "--cells", "test_inv_1", "--corners", "tt", "--config", str(CASES / "small.toml"),
                           "--limits", str(CASES / "limits_no_vdd.toml")])
    assert status == 1
    assert "a corner lacks or garbles" in capsys.readouterr().err


def pin_level(deck, at):
    """The input pin's level at a time, from the first PWL source of the deck (vin0)."""
    line = next(text for text in deck.splitlines() if text.startswith("vin0 "))
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    points = list(zip(values[0::2], values[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    raise AssertionError(f"no level at {at}")


@pytest.mark.parametrize("label", ["A_B1", "A_B0"])
def test_enable_edge_starts_from_a_driven_output(label, pdk_root):
    # the enable edge comes first with B = 1 (A rising) and second with B = 0 (A falling)
    stimulus = next(s for s in characterise.stimuli(GUARD) if s.label == label)
    slew, vdd = 0.0966e-9, 1.2
    plan = characterise.timeline(stimulus, slew, 1e-9)
    index = [edge.kind for edge in stimulus.edges].index("enable")
    edge, start = stimulus.edges[index], plan.starts[index]
    (up, to_after), (down, back) = plan.drives
    assert to_after == edge.rising and back != edge.rising
    (on, off, level), = plan.pulls
    assert up < down < on < off < start
    assert level == 1 - edge.after
    assert start - off == pytest.approx(characterise.PULL_GAP)

    grid = characterise.Grid([slew / 1e-9], [0.001])
    deck, _, _ = characterise.stimulus_deck(stimulus, ["A", "B", "Y", "VDD", "VSS"], "cell.spice", TT, pdk_root,
                                            grid, slew / 1e-9, 1e-9)
    after, before = (vdd, 0.0) if edge.rising else (0.0, vdd)
    ramp = characterise.ramp_time(slew)
    assert pin_level(deck, down - 1e-12) == pytest.approx(after)    # driven at the level after the edge
    assert pin_level(deck, on) == pytest.approx(before)             # back before the pull
    assert pin_level(deck, start) == pytest.approx(before)
    assert pin_level(deck, start + ramp) == pytest.approx(after)
