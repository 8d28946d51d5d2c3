import csv
import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from char import logic
from set import cells, qcrit
from set.ngspice import Session, SpiceError
from set.qcrit import BenchError, Bracket, History, Result

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "set"
HOLD_LIBERTY = CASES / "qcrit_hold.lib"
REPLICAS = CASES / "qcrit_replicas.json"
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD = 1.2
FF = 1e-15

GUARD = logic.Cell("beset_guard2_1", ("A", "B"), "Y", "!A", "A^B")
INVERTER = logic.Cell("sg13g2_inv_1", ("A",), "Y", "!A")


def result(lower, upper, node="Y", load="light", history=None):
    history = history or History((("A", 0),), (("A", 1),), 1, False)
    return Result(history, node, "n", load, Bracket(lower, upper))


def split_result(lower, upper, load="light", pair=None):
    history = History((("A", 0),), (("A", 1),), 1, False)
    pair = pair or qcrit.Pair("X0", "X1", "n", "Y", "W", 1.04)
    return Result(history, pair.label, pair.row, load, Bracket(lower, upper), pair)


def two_loads():
    """The settings of a bench run without --loads: light and heavy."""
    return qcrit.choose_loads(qcrit.load_settings(), ["light", "heavy"])


def threshold(charge_fc):
    """A fake strike that upsets from charge_fc on, with the charge as its swing."""
    return lambda charge: (charge >= charge_fc, charge)


# least and goal candidates

def test_least_picks_the_least_upper_in_both_orders():
    small, large = result(9.8, 10.0, node="X"), result(19.5, 20.0)
    assert qcrit.least([small, large]) is small
    assert qcrit.least([large, small]) is small


def test_least_counts_above_range_as_larger_than_any_charge():
    above, inside = result(1000, None, node="X"), result(950, 990)
    assert qcrit.least([above, inside]) is inside
    assert qcrit.least([inside, above]) is inside
    assert qcrit.least([above, result(1000, None)]) is None


def test_goal_candidates_in_both_orders():
    best, close, far, above = result(10.0, 10.2), result(10.1, 10.3), result(10.2, 10.4), result(1000, None)
    for order in ([best, close, far, above], [above, far, close, best]):
        found = qcrit.goal_candidates(order)
        assert len(found) == 2
        assert {id(item) for item in found} == {id(best), id(close)}
    assert qcrit.goal_candidates([above]) == []


# least-only search (CI)

def case(threshold_fc, start_fc, node="Y"):
    """An unbisected case whose fake strike upsets from threshold_fc on."""
    history = History((("A", 0),), (("A", 1),), 1, False)
    found = Result(history, node, "n", "light", start=start_fc)
    found.strike = counted(threshold(threshold_fc) if threshold_fc else (lambda charge: (False, 0.0)))
    return found


def counted(strike):
    def run(charge):
        run.charges.append(charge)
        return strike(charge)
    run.charges = []
    return run


@pytest.mark.parametrize("weakest_first", [True, False])
def test_least_only_finds_the_full_tables_least_in_both_orders(weakest_first):
    settings = qcrit.load_settings()
    thresholds = [(12.0, 1.0), (30.0, 2.0), (18.0, 3.0)]
    if not weakest_first:
        thresholds = [(30.0, 1.0), (18.0, 2.0), (12.0, 3.0)]
    full = [case(q, start) for q, start in thresholds]
    quick = [case(q, start) for q, start in reversed(thresholds)]
    qcrit.bisect_every(full, settings)
    qcrit.bisect_least(quick, settings)
    assert qcrit.least(quick).bracket.upper == pytest.approx(qcrit.least(full).bracket.upper, rel=settings.stop)
    assert qcrit.least(quick).bracket.lower < 12.0 <= qcrit.least(quick).bracket.upper
    assert sum(item.bracket.runs for item in quick) < sum(item.bracket.runs for item in full)


def test_least_only_strikes_a_stronger_case_once_at_the_least():
    settings = qcrit.load_settings()
    weak, strong = case(12.0, 1.0), case(12.0 * 1.03, 2.0)
    qcrit.bisect_least([strong, weak], settings)
    assert strong.bracket.above and strong.bracket.runs == 1
    assert strong.strike.charges == [weak.bracket.upper]
    assert strong.ceiling == weak.bracket.upper and weak.ceiling is None


def test_least_only_bisects_a_case_just_below_the_least():
    settings = qcrit.load_settings()
    first, lower = case(12.0, 1.0), case(12.0 * 0.97, 2.0)
    qcrit.bisect_least([first, lower], settings)
    assert not lower.bracket.above
    assert lower.bracket.upper <= lower.bracket.lower * (1 + settings.stop)
    assert qcrit.least([first, lower]) is lower


def test_least_only_with_every_case_above_strikes_each_once_at_the_top():
    settings = qcrit.load_settings()
    cases = [case(None, 1.0), case(None, 2.0)]
    qcrit.bisect_least(cases, settings)
    assert all(item.bracket.above and item.bracket.runs == 1 and item.ceiling is None for item in cases)
    assert [item.strike.charges for item in cases] == [[settings.top], [settings.top]]


def test_table_marks_a_case_above_the_least(tmp_path):
    settings = qcrit.load_settings()
    weak, strong = case(12.0, 1.0), case(40.0, 2.0, node="X")
    qcrit.bisect_least([weak, strong], settings)
    table = tmp_path / "table.csv"
    qcrit.write_table(table, [weak, strong])
    rows = {row["node"]: row for row in csv.DictReader(table.open())}
    assert rows["X"]["result"] == f"above the least, {weak.bracket.upper:.4g}"
    assert rows["X"]["upper_fc"] == ""
    assert float(rows["Y"]["result"]) == pytest.approx(weak.bracket.upper, rel=1e-3)


# ngspice sessions that fail

@pytest.fixture
def fake_ngspice(tmp_path):
    program = tmp_path / "fake_ngspice"
    shutil.copy(CASES / "qcrit_fake_ngspice.sh", program)
    program.chmod(0o755)
    return str(program)


def fake_session(folder, mode, pdk_root, program):
    return Session(folder, f"* {mode}\n.end\n", pdk_root, program)


def test_fake_ngspice_gives_a_good_value(tmp_path, pdk_root, fake_ngspice):
    with fake_session(tmp_path / "run", "value 0.6", pdk_root, fake_ngspice) as session:
        assert session.value("meas tran held find v(y) at=1n", "held") == 0.6


def test_ngspice_that_exits_at_once_fails(tmp_path, pdk_root, fake_ngspice):
    with pytest.raises(SpiceError, match="ended"):
        fake_session(tmp_path / "run", "exit", pdk_root, fake_ngspice)


def test_ngspice_that_ends_before_the_value_fails(tmp_path, pdk_root, fake_ngspice):
    with fake_session(tmp_path / "run", "ends", pdk_root, fake_ngspice) as session:
        with pytest.raises(SpiceError, match="ended"):
            session.value("meas tran held find v(y) at=1n", "held")


def test_ngspice_that_prints_no_value_fails(tmp_path, pdk_root, fake_ngspice):
    with fake_session(tmp_path / "run", "silent", pdk_root, fake_ngspice) as session:
        with pytest.raises(SpiceError, match="0 values"):
            session.value("meas tran held find v(y) at=1n", "held")


@pytest.mark.parametrize("garbled", [
    "1.2.3", "abc", "1e", "-",
    "0.6x7",
    "1e999",
])
def test_ngspice_that_prints_a_garbled_value_fails(tmp_path, pdk_root, fake_ngspice, garbled):
    with fake_session(tmp_path / "run", f"value {garbled}", pdk_root, fake_ngspice) as session:
        with pytest.raises(SpiceError):
            session.value("meas tran held find v(y) at=1n", "held")


def test_missing_ngspice_fails(tmp_path, pdk_root):
    with pytest.raises(SpiceError, match="cannot start"):
        Session(tmp_path / "run", "* none\n.end\n", pdk_root, str(tmp_path / "no_such_ngspice"))


# cells and netlists that fail

def test_hold_cell_reads():
    cell = cells.liberty_cell("qcrit_hold", HOLD_LIBERTY)
    assert (cell.inputs, cell.output, cell.function, cell.three_state) == (("A", "B"), "Y", "!A", "A^B")
    subckt = cells.read_subckt((CASES / "qcrit_hold.spice").read_text(), "qcrit_hold")
    assert subckt.diffusions(skip=cell.inputs) == {"P": "p", "Y": "np", "N": "n"}
    assert subckt.capacitance("Y") == pytest.approx(100 * FF)


def test_liberty_without_the_cell_fails():
    with pytest.raises(cells.CellError, match="no cell qcrit_none"):
        cells.liberty_cell("qcrit_none", HOLD_LIBERTY)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(cells.CellError, match="cannot read"):
        cells.liberty_cell("qcrit_hold", tmp_path / "none.lib")


def test_unreadable_netlist_line_fails():
    with pytest.raises(cells.CellError, match="cannot read netlist line L1"):
        cells.read_subckt((CASES / "qcrit_unreadable.spice").read_text(), "qcrit_hold")


@pytest.mark.parametrize("old, new, message", [
    ("C1 Y VSS 100f", "C1 Y VSS big", "not a SPICE number"),
    ("C1 Y VSS 100f", "C1 Y", "capacitor line too short"),
    ("XN1 N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u", "XN1 N A VSS",
     "device line too short"),
    ("Y A B VDD VSS", "Y A B VDD", "no port VSS"),
    (".subckt qcrit_hold", ".subckt qcrit_other", "no .subckt qcrit_hold"),
])
def test_garbled_netlist_fails(old, new, message):
    text = (CASES / "qcrit_hold.spice").read_text()
    assert old in text
    with pytest.raises(cells.CellError, match=message):
        cells.read_subckt(text.replace(old, new), "qcrit_hold")


def test_missing_netlist_fails(tmp_path, pdk_root):
    with pytest.raises(BenchError, match="cannot read the netlist"):
        qcrit.run_bench("qcrit_hold", tmp_path / "none.spice", tmp_path / "header.spice", VDD, "tt", tmp_path / "work",
                        qcrit.load_settings(), pdk_root, liberty=HOLD_LIBERTY)


def test_command_with_missing_netlist_fails(tmp_path, pdk_root, capsys):
    code = qcrit.main(["qcrit_hold", "--netlist", str(tmp_path / "none.spice"), "--header", str(tmp_path / "h.spice"),
                       "--vdd", "1.2", "--corner", "tt", "--work", str(tmp_path / "work"),
                       "--liberty", str(HOLD_LIBERTY), "--pdk-root", str(pdk_root)])
    assert code == 1
    assert "cannot read the netlist" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


# above the range

def test_strike_that_never_upsets_is_above_after_one_run():
    bracket = qcrit.bisect(threshold(float("inf")), 5.0, 0.1, 1000.0, 0.02)
    assert bracket.above
    assert bracket.upper is None
    assert bracket.runs == 1
    assert bracket.swings == [(1000.0, 1000.0)]


def test_refine_leaves_above_range_alone():
    bracket = qcrit.bisect(threshold(float("inf")), 5.0, 0.1, 1000.0, 0.02)
    assert qcrit.refine(threshold(float("inf")), bracket, 0.005).runs == 1


def report_results(light_first_above=True):
    driven = History((("A", 0),), (("A", 1),), 1, False)
    floating = History((("A", 1), ("B", 0)), (("A", 0), ("B", 0)), 1, True)
    results = []
    for load, figure in (("light", 15.5), ("heavy", 216.0)):
        above = result(1000, None, "Y", load, driven)
        inside = result(figure * 0.99, figure, "Y", load, driven)
        results += [above, inside] if light_first_above else [inside, above]
        results.append(result(1000, None, "Y", load, floating))
    return results


@pytest.mark.parametrize("above_first", [True, False])
def test_report_never_prints_above_range_as_a_figure(above_first):
    lines = qcrit.report(INVERTER, report_results(above_first), two_loads(), 1000)
    figures = dict(re.fullmatch(r"(qcrit_\w+_fc) = (\S+)", line).groups() for line in lines
                   if line.startswith("qcrit_"))
    assert figures == {"qcrit_light_fc": "15.5", "qcrit_heavy_fc": "216"}
    floating = [line for line in lines if "floating" in line]
    assert len(floating) == 2
    assert all("every case above 1000 fC" in line for line in floating)
    assert not any(re.search(r"(?<![\d.])0(\.0*)?(?![\d.])", line) for line in floating)


def test_report_raises_when_every_driven_case_is_above():
    results = [item for item in report_results() if item.bracket.above or item.load == "heavy"]
    with pytest.raises(BenchError, match="light load"):
        qcrit.report(INVERTER, results, two_loads(), 1000)


@pytest.mark.parametrize("larger_first", [True, False])
def test_report_picks_the_least_split_strike_apart(larger_first):
    """Split strikes below the single-node figures leave those alone, and above the range at one load give no figure."""
    stack = qcrit.Pair("X0", "X1", "n", "N", "M", 0.52)
    splits = [split_result(11.8, 12.0), split_result(8.9, 9.0, pair=stack)]
    splits = (splits if larger_first else splits[::-1]) + [split_result(1000, None, "heavy", stack),
                                                           split_result(1000, None, "heavy")]
    lines = qcrit.report(INVERTER, report_results() + splits, two_loads(), 1000)
    figures = dict(re.fullmatch(r"(qcrit_\w+_fc) = (\S+)", line).groups() for line in lines
                   if line.startswith("qcrit_"))
    assert figures == {"qcrit_light_fc": "15.5", "qcrit_heavy_fc": "216", "qcrit_split_light_fc": "9"}
    assert lines.index("qcrit_split_light_fc = 9") > lines.index("qcrit_light_fc = 15.5")
    assert "half on N of X0 and half on M of X1, n row, 0.52 um apart, current out of both, state A0 held 1" in \
        lines[lines.index("qcrit_split_light_fc = 9") + 1]
    assert lines[-1] == "# heavy load, every split strike above the top of the range, 1000 fC"


def test_empty_replica_list_gives_no_split_lines():
    subckt = cells.read_subckt((CASES / "qcrit_split.spice").read_text(), "qcrit_hold")
    assert qcrit.read_replicas(CASES / "qcrit_replicas_empty.json", subckt, ("A", "B")) == []
    lines = qcrit.report(INVERTER, report_results(), two_loads(), 1000)
    assert not any("split" in line for line in lines)


def test_table_marks_above_range(tmp_path):
    table = tmp_path / "table.csv"
    qcrit.write_table(table, report_results())
    rows = list(csv.DictReader(table.open()))
    above = [row for row in rows if row["result"] == "above range"]
    assert len(above) == 4
    assert all(row["upper_fc"] == "" and row["runs"] == "0" for row in above)
    assert sorted(row["result"] for row in rows if row not in above) == ["15.5", "216"]
    assert {row["strike"] for row in rows} == {"single"}


def test_table_marks_split_strikes(tmp_path):
    table = tmp_path / "table.csv"
    qcrit.write_table(table, report_results() + [split_result(8.9, 9.0)])
    rows = list(csv.DictReader(table.open()))
    split = [row for row in rows if row["strike"] == "split"]
    assert [(row["node"], row["diffusion"], row["result"]) for row in split] == [("Y+W", "n", "9")]
    assert len(rows) == 7


# strikes in ngspice

@pytest.fixture
def header(tmp_path, pdk_root):
    path = tmp_path / "header_tt.spice"
    path.write_text(f"* tt\n.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                    ".temp 25\n.param vdd=1.2\n")
    return path


def state_bench(folder, cell, netlist_text, history, header, pdk_root, pairs=()):
    """A StateBench on one history, built as run_bench builds it, with the index of every (node, diffusion)."""
    settings = qcrit.load_settings()
    subckt = cells.read_subckt(netlist_text, cell.name)
    diffusions = subckt.diffusions(skip=cell.inputs)
    nodes = [(node, kind) for node in sorted(diffusions) for kind in diffusions[node]]
    inner = [node for node in diffusions if node not in subckt.ports]
    folder.mkdir(parents=True)
    exposed = folder / "cell.spice"
    exposed.write_text(cells.expose(netlist_text, cell.name, inner))
    text = qcrit.deck(cell, cells.Subckt(cell.name, subckt.ports + inner), history, nodes, pairs, settings, VDD,
                      header.resolve(), exposed.resolve(), f"strike test of {cell.name}")
    session = Session(folder / "state", text, pdk_root)
    return session, qcrit.StateBench(session, cell, history, nodes, settings, VDD), nodes, subckt, settings


def hold_history(cell, state, held):
    found = [history for history in qcrit.histories(cell)
             if history.label() == state and history.held == held and history.floating]
    assert len(found) == 1
    return found[0]


def test_each_step_strikes_its_own_charge(tmp_path, pdk_root, header):
    """The second of two steps on a 10 fF node swings about twice as far, and a third step repeats the first."""
    cell = cells.liberty_cell("qcrit_hold", HOLD_LIBERTY)
    history = hold_history(cell, "A0 B1", 1)
    session, bench, nodes, _, settings = state_bench(tmp_path / "ten", cell, (CASES / "qcrit_hold_10f.spice").read_text(),
                                                     history, header, pdk_root)
    with session:
        light = settings.loads["light"]
        output, inner = nodes.index(("Y", "n")), nodes.index(("P", "p"))
        steps = [bench.strike(output, light, charge) for charge in (0.45, 0.9, 0.45)]
        # P is held by its own on device, so a small strike there hardly moves Y
        other = bench.strike(inner, light, 0.1)
    (upset_1, swing_1), (upset_2, swing_2), (upset_3, swing_3) = steps
    assert not (upset_1 or upset_2 or upset_3)
    # 0.45 fC on the capacitor and the light load, 11 fF
    assert swing_1 == pytest.approx(0.45 * FF / (11 * FF), rel=0.2)
    assert swing_2 == pytest.approx(2 * swing_1, rel=0.1)
    assert swing_3 == pytest.approx(swing_1, rel=1e-3)
    assert other[1] < 0.2 * swing_1
    assert bench.runs == 4


@pytest.mark.parametrize("state, held, diffusion", [("A0 B1", 1, "n"), ("A1 B0", 0, "p")])
@pytest.mark.parametrize("load_name, load_ff", [("light", 1), ("load64p8", 64.8)])
def test_capacitor_alone_needs_its_charge(tmp_path, pdk_root, header, state, held, diffusion, load_name, load_ff):
    """With both stacks off, the critical charge is the capacitance times the swing to VDD/2. A middle load
    strikes at its own time, inside its own window."""
    cell = cells.liberty_cell("qcrit_hold", HOLD_LIBERTY)
    history = hold_history(cell, state, held)
    session, bench, nodes, subckt, settings = state_bench(tmp_path / "hold", cell,
                                                          (CASES / "qcrit_hold.spice").read_text(), history,
                                                          header, pdk_root)
    load = settings.loads[load_name]
    index = nodes.index(("Y", diffusion))
    start = qcrit.start_charge(subckt, "Y", cell.output, load, VDD)
    with session:
        bracket = qcrit.bisect(lambda charge: bench.strike(index, load, charge), start, settings.bottom,
                               settings.top, settings.stop)
    # 100 fF and the load, from the rail to 0.6 V
    expected = (100 + load_ff) * 0.6
    assert not bracket.above
    assert bracket.upper == pytest.approx(expected, rel=0.2)
    assert bracket.upper <= bracket.lower * (1 + settings.stop)


@pytest.mark.parametrize("state, held, row", [("A0 B1", 1, "n"), ("A1 B0", 0, "p")])
def test_split_strike_on_two_capacitors_needs_twice_the_charge(tmp_path, pdk_root, header, state, held, row):
    """Half of the charge lands on Y and half on W, each a bare capacitor, so Y needs twice its own charge."""
    cell = cells.liberty_cell("qcrit_hold", HOLD_LIBERTY)
    history = hold_history(cell, state, held)
    text = (CASES / "qcrit_split.spice").read_text()
    pairs = qcrit.read_replicas(REPLICAS, cells.read_subckt(text, cell.name), cell.inputs)
    index = next(number for number, pair in enumerate(pairs) if pair.label == "Y+W" and pair.row == row)
    session, bench, _, _, settings = state_bench(tmp_path / "split", cell, text, history, header, pdk_root, pairs)
    light = settings.loads["light"]
    with session:
        bracket = qcrit.bisect(lambda charge: bench.split(index, light, charge), 10.0, settings.bottom,
                               settings.top, settings.stop)
        # W's own swing in the last run, to show that it took the other half
        strike = settings.strike["light"]
        kind, stop = ("min" if held else "max"), strike + settings.window["light"]
        other = session.value(f"meas tran other {kind} v(n_w) from={strike:g} to={stop:g}", "other")
    # twice 100 fF and the 1 fF light load, from the rail to 0.6 V
    expected = 2 * (100 + 1) * 0.6
    assert not bracket.above
    assert bracket.upper == pytest.approx(expected, rel=0.2)
    assert abs(other - held * VDD) == pytest.approx(bracket.swings[-1][0] / 2 / 100, rel=0.2)


def test_wrong_polarity_on_a_rail_held_node_never_upsets(tmp_path, pdk_root, header):
    """The kit's inverter with its output held high: current into the output is above the range after one run."""
    cell = cells.liberty_cell("sg13g2_inv_1", cells.liberty_path("sg13g2_inv_1", pdk_root))
    history = next(history for history in qcrit.histories(cell) if history.label() == "A0")
    assert history.held == 1
    session, bench, nodes, subckt, settings = state_bench(tmp_path / "inv", cell, (pdk_root / KIT_NETLIST).read_text(),
                                                          history, header, pdk_root)
    light = settings.loads["light"]
    start = qcrit.start_charge(subckt, "Y", cell.output, light, VDD)
    with session:
        into = nodes.index(("Y", "p"))
        bracket = qcrit.bisect(lambda charge: bench.strike(into, light, charge), start, settings.bottom,
                               settings.top, settings.stop)
        # the other polarity at the top of the range, to show that the strike reaches the node
        upset, _ = bench.strike(nodes.index(("Y", "n")), light, settings.top)
    assert bracket.above
    assert bracket.runs == 1
    assert upset


# replica pairs

def replicas_file(tmp_path, old, new):
    text = REPLICAS.read_text()
    assert old in text
    path = tmp_path / "replicas.json"
    path.write_text(text.replace(old, new, 1))
    return path


def bench_on_replicas(tmp_path, pdk_root, replicas):
    """run_bench on qcrit_split.spice up to its first ngspice, which is missing."""
    qcrit.run_bench("qcrit_hold", CASES / "qcrit_split.spice", tmp_path / "header.spice", VDD, "tt", tmp_path / "work",
                    qcrit.load_settings(), pdk_root, liberty=HOLD_LIBERTY, program=str(tmp_path / "no_such_ngspice"),
                    replicas=replicas)


@pytest.mark.parametrize("old, new", [
    ('"distance_um": 1.04', '"distance_um": 0'),
    ('"distance_um": 1.04', '"distance_um": 1'),
    ('"width_sites": 9', '"width_sites": "nine"'),
])
def test_replicas_inside_the_limits_pass(tmp_path, pdk_root, old, new):
    with pytest.raises(SpiceError, match="cannot start"):
        bench_on_replicas(tmp_path, pdk_root, replicas_file(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ('"cell"', "cell", "cannot read the replicas"),
    ('"replica_drains"', '"replica_drain"', "no replica_drains"),
    ('"replica_drains": [', '"replica_drains": 3, "others": [', "not a list"),
    ('{"first_call": "X0", "second_call": "X1", "row": "p", "first": "Y", "second": "W", "distance_um": 1.3}', '"X0"',
     "not an object"),
    ('"first_call": "X0", ', "", "first_call is missing"),
    ('"first": "N"', '"first": 7', "first is missing"),
    ('"second": "M"', '"second": ""', "second is missing"),
    (', "distance_um": 1.04', "", "distance_um"),
    ('"distance_um": 1.04', '"distance_um": "far"', "distance_um"),
    ('"distance_um": 1.04', '"distance_um": -0.01', "distance_um"),
    ('"distance_um": 1.04', '"distance_um": NaN', "distance_um"),
    ('"distance_um": 1.04', '"distance_um": true', "distance_um"),
    ('"row": "p"', '"row": "x"', "neither n nor p"),
    ('"row": "p"', '"row": "P"', "neither n nor p"),
    ('"first": "N"', '"first": "Z"', "Z is not a source or drain node"),
    ('"first": "N"', '"first": "A"', "A is not a source or drain node"),
    ('"second": "M"', '"second": "VSS"', "VSS is not a source or drain node"),
    ('"row": "n", "first": "N"', '"row": "p", "first": "N"', "N has no p-diffusion"),
    ('"second": "M"', '"second": "N"', "N twice"),
])
def test_garbled_replicas_fail(tmp_path, pdk_root, old, new, message):
    with pytest.raises(BenchError, match=message):
        bench_on_replicas(tmp_path, pdk_root, replicas_file(tmp_path, old, new))


def test_replica_node_on_an_input_fails(tmp_path):
    """An input that is also a source, as in a pass gate, is held by its source in the bench."""
    text = (CASES / "qcrit_split.spice").read_text()
    assert "XN3 M A VSS VSS" in text
    subckt = cells.read_subckt(text.replace("XN3 M A VSS VSS", "XN3 M A A VSS"), "qcrit_hold")
    with pytest.raises(BenchError, match="A is an input"):
        qcrit.read_replicas(replicas_file(tmp_path, '"first": "N"', '"first": "A"'), subckt, ("A", "B"))


def test_replica_names_are_matched_without_case(tmp_path):
    """Magic writes inner nets in lower case where the generator's report keeps the circuit's spelling."""
    subckt = cells.read_subckt((CASES / "qcrit_split.spice").read_text(), "qcrit_hold")
    pairs = qcrit.read_replicas(replicas_file(tmp_path, '"first": "N", "second": "M"', '"first": "n", "second": "m"'),
                                subckt, ("A", "B"))
    assert [(pair.first, pair.second) for pair in pairs] == [("Y", "W"), ("Y", "W"), ("N", "M")]


def test_replica_name_that_matches_two_nodes_fails(tmp_path):
    text = (CASES / "qcrit_split.spice").read_text()
    assert "XN3 M A VSS VSS" in text
    subckt = cells.read_subckt(text.replace("XN3 M A VSS VSS", "XN3 M A m VSS"), "qcrit_hold")
    with pytest.raises(BenchError, match="M matches M, m"):
        qcrit.read_replicas(REPLICAS, subckt, ("A", "B"))


def test_missing_replicas_fail_the_command(tmp_path, pdk_root, capsys, monkeypatch):
    """Our cell reads build/beset/CELL.json unless told otherwise."""
    monkeypatch.setattr(qcrit, "ROOT", tmp_path)
    code = qcrit.main(["qcrit_hold", "--netlist", str(CASES / "qcrit_split.spice"), "--header", str(tmp_path / "h"),
                       "--vdd", "1.2", "--corner", "tt", "--work", str(tmp_path / "work"),
                       "--liberty", str(HOLD_LIBERTY), "--pdk-root", str(pdk_root)])
    assert code == 1
    assert f"cannot read the replicas in {tmp_path / 'build/beset/qcrit_hold.json'}" in capsys.readouterr().err


def test_kit_cells_read_no_replicas(tmp_path, pdk_root, monkeypatch):
    """A garbled report under the kit cell's name is never read, and the bench goes on to its first ngspice."""
    monkeypatch.setattr(qcrit, "ROOT", tmp_path)
    (tmp_path / "build/beset").mkdir(parents=True)
    (tmp_path / "build/beset/sg13g2_inv_1.json").write_text("garbled")
    assert qcrit.replicas_path("sg13g2_inv_1") is None
    assert qcrit.replicas_path("beset_gdmr_nand2_1") == tmp_path / "build/beset/beset_gdmr_nand2_1.json"
    with pytest.raises(BenchError, match="kit cell"):
        qcrit.replicas_path("sg13g2_inv_1", REPLICAS)
    with pytest.raises(SpiceError, match="cannot start"):
        qcrit.run_bench("sg13g2_inv_1", pdk_root / KIT_NETLIST, tmp_path / "header.spice", VDD, "tt",
                        tmp_path / "work", qcrit.load_settings(), pdk_root, program=str(tmp_path / "no_such_ngspice"))


# settings

def settings_file(tmp_path, changes=None, drop=None):
    text = qcrit.STRIKE.read_text()
    for key, value in (changes or {}).items():
        text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
        assert count == 1, key
    if drop:
        text, count = re.subn(rf"(?m)^{drop} = .*\n", "", text)
        assert count == 1, drop
    path = tmp_path / "strike.toml"
    path.write_text(text)
    return path


def test_settings_load():
    settings = qcrit.load_settings()
    assert settings.rise < settings.fall
    assert settings.loads == {"light": pytest.approx(1 * FF), "load23p4": pytest.approx(23.4 * FF),
                              "load39": pytest.approx(39 * FF), "load64p8": pytest.approx(64.8 * FF),
                              "load108": pytest.approx(108 * FF), "load180": pytest.approx(180 * FF),
                              "heavy": pytest.approx(300 * FF)}
    assert list(settings.loads) == sorted(settings.loads, key=settings.loads.get)
    assert settings.heaviest == pytest.approx(300 * FF)


@pytest.mark.parametrize("names", [["load64p8", "light", "load23p4"], ["load23p4", "load64p8", "light"]])
def test_chosen_loads_keep_the_rising_order_in_both_orders(names):
    settings = qcrit.choose_loads(qcrit.load_settings(), names)
    assert list(settings.loads) == list(settings.strike) == list(settings.window) == ["light", "load23p4", "load64p8"]
    assert settings.heaviest == pytest.approx(300 * FF)


@pytest.mark.parametrize("names, message", [
    (["light", "load50"], "no load load50"),
    ([""], "no load  in the settings"),
    ([], "at least one"),
    (["light", "heavy", "light"], "each load once"),
])
def test_unknown_repeated_or_no_loads_fail(names, message):
    with pytest.raises(BenchError, match=message):
        qcrit.choose_loads(qcrit.load_settings(), names)


def test_command_with_an_unknown_load_fails(tmp_path, pdk_root, capsys):
    code = qcrit.main(["qcrit_hold", "--netlist", str(CASES / "qcrit_hold.spice"), "--header", str(tmp_path / "h.spice"),
                       "--vdd", "1.2", "--corner", "tt", "--work", str(tmp_path / "work"), "--loads", "light,load50",
                       "--liberty", str(HOLD_LIBERTY), "--pdk-root", str(pdk_root)])
    assert code == 1
    assert "no load load50" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_middle_load_off_the_grid_fails(tmp_path):
    with pytest.raises(BenchError, match="load39 load, 0.04 pF, is not one of the Liberty grid's"):
        qcrit.load_settings(settings_file(tmp_path, {"load39_pf": 0.04}))


def test_middle_load_just_on_the_grid_loads(tmp_path):
    settings = qcrit.load_settings(settings_file(tmp_path, {"load39_pf": 0.039}))
    assert settings.loads["load39"] == pytest.approx(39 * FF)


@pytest.mark.parametrize("drop", ["strike_load64p8_ns", "window_load180_ns"])
def test_middle_load_without_its_timing_fails(tmp_path, drop):
    with pytest.raises(BenchError, match=drop):
        qcrit.load_settings(settings_file(tmp_path, drop=drop))


def test_two_loads_of_one_capacitance_fail(tmp_path):
    with pytest.raises(BenchError, match="same capacitance"):
        qcrit.load_settings(settings_file(tmp_path, {"load39_pf": 0.0234}))


def test_load_key_without_its_unit_fails(tmp_path):
    path = settings_file(tmp_path)
    path.write_text(path.read_text().replace("load39_pf = 0.039", "load39 = 0.039"))
    with pytest.raises(BenchError, match=r"\[load\] load39 is not a load"):
        qcrit.load_settings(path)


@pytest.mark.parametrize("changes", [
    {"rise_ps": 49.9}, {"bottom_fc": 999.9}, {"goal_stop": 0.02}, {"stop": 0.99}, {"strike_light_ns": 0.3},
    {"strike_light_ns": 0.251}, {"strike_heavy_ns": 0.251}, {"window_heavy_ns": 0.001}, {"input_ramp_ns": 0.001},
    {"held_share": 0.49},
])
def test_settings_just_inside_the_limits_load(tmp_path, changes):
    qcrit.load_settings(settings_file(tmp_path, changes))


@pytest.mark.parametrize("changes, message", [
    ({"rise_ps": 50}, "rise time constant"),
    ({"rise_ps": 0}, "rise time constant"),
    ({"bottom_fc": 1000}, "charge range"),
    ({"goal_stop": 0.0201}, "stops"),
    ({"stop": 1}, "stops"),
    ({"strike_light_ns": 0.2}, "input edge before the strike"),
    ({"strike_light_ns": 0.1}, "input edge before the strike"),
    ({"strike_heavy_ns": 0.25}, "input edge before the strike"),
    ({"window_light_ns": 0}, "windows"),
    ({"window_heavy_ns": -1}, "windows"),
    ({"light_pf": 0.0011}, "light load"),
    ({"heavy_pf": 0.29}, "heavy load"),
    ({"stop": '"fine"'}, "missing or bad entry"),
    ({"strike_light_ns": 0.22}, "input edge before the strike"),
    ({"input_ramp_ns": 0}, "ramp"),
    ({"held_share": 0.5}, "held"),
])
def test_settings_just_past_a_limit_fail(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        qcrit.load_settings(settings_file(tmp_path, changes))


def test_settings_missing_key_fails(tmp_path):
    with pytest.raises(BenchError, match="goal_stop"):
        qcrit.load_settings(settings_file(tmp_path, drop="goal_stop"))


def test_settings_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        qcrit.load_settings(tmp_path / "none.toml")


def test_settings_against_another_grid_fail(tmp_path):
    grid = tmp_path / "cells.toml"
    grid.write_text("[grid]\nslews = [0.0186]\nloads = [0.001, 0.0234, 0.25]\n")
    with pytest.raises(BenchError, match="heavy load"):
        qcrit.load_settings(grid=grid)


@pytest.mark.parametrize("top, passes", [(719.9, False), (720.0, True), (720.1, True)])
@pytest.mark.parametrize("loads", [["light", "heavy"], ["light"]])
def test_range_top_against_the_heavy_load(tmp_path, pdk_root, top, passes, loads):
    """The top must reach twice 300 fF times 1.2 V, also where the bench leaves the heavy load out. A missing
    ngspice stops a top that passes at the first session."""
    settings = dataclasses.replace(qcrit.choose_loads(qcrit.load_settings(), loads), top=top)
    expected = (SpiceError, "cannot start") if passes else (BenchError, "top of the charge range")
    with pytest.raises(expected[0], match=expected[1]):
        qcrit.run_bench("qcrit_hold", CASES / "qcrit_hold.spice", tmp_path / "header.spice", VDD, "tt",
                        tmp_path / "work", settings, pdk_root, liberty=HOLD_LIBERTY,
                        program=str(tmp_path / "no_such_ngspice"), replicas=CASES / "qcrit_replicas_empty.json")


# histories

def test_guard_histories():
    found = {(history.label(), history.label("start")): (history.held, history.floating)
             for history in qcrit.histories(GUARD)}
    assert len(qcrit.histories(GUARD)) == len(found) == 6
    assert found == {
        ("A0 B0", "A1 B1"): (1, False),
        ("A1 B1", "A0 B0"): (0, False),
        ("A0 B1", "A0 B0"): (1, True),
        ("A0 B1", "A1 B1"): (0, True),
        ("A1 B0", "A0 B0"): (1, True),
        ("A1 B0", "A1 B1"): (0, True),
    }


def test_driven_state_with_floating_opposite_starts_from_a_driving_neighbour():
    buffer = logic.Cell("qcrit_tristate", ("A", "E"), "Y", "A", "!E")
    driven = {history.label(): history for history in qcrit.histories(buffer) if not history.floating}
    assert driven["A0 E1"].label("start") == "A1 E1"
    assert driven["A1 E1"].label("start") == "A0 E1"


def test_driven_state_without_a_driving_neighbour_fails():
    lonely = logic.Cell("qcrit_lonely", ("A", "B", "C"), "Y", "A", "A|B|C")
    with pytest.raises(BenchError, match="no neighbour"):
        qcrit.histories(lonely)


# bisection

@pytest.mark.parametrize("limit", [0.37, 7.3, 61.0, 999.0])
@pytest.mark.parametrize("start", [0.1, 1.0, 50.0, 1000.0])
def test_bisect_brackets_the_threshold(limit, start):
    bracket = qcrit.bisect(threshold(limit), start, 0.1, 1000.0, 0.02)
    assert bracket.lower < limit <= bracket.upper
    assert bracket.upper <= bracket.lower * 1.02
    assert bracket.runs == len(bracket.swings)
    assert bracket.swings[0][0] == 1000.0


def test_bisect_start_above_and_below_the_threshold():
    above = qcrit.bisect(threshold(6.0), 40.0, 0.1, 1000.0, 0.02)
    below = qcrit.bisect(threshold(6.0), 0.9, 0.1, 1000.0, 0.02)
    for bracket in (above, below):
        assert bracket.lower < 6.0 <= bracket.upper <= bracket.lower * 1.02
    assert all(charge < 40.0 for charge, _ in above.swings[2:])
    assert all(charge > 0.9 for charge, _ in below.swings[2:])


def test_refine_narrows_to_the_goal_stop():
    strike = threshold(6.0)
    bracket = qcrit.bisect(strike, 5.0, 0.1, 1000.0, 0.02)
    runs = bracket.runs
    qcrit.refine(strike, bracket, 0.005)
    assert bracket.lower < 6.0 <= bracket.upper <= bracket.lower * 1.005
    assert bracket.runs > runs


@pytest.mark.parametrize("start", [
    0.1, 0.3, 5.0, 999.0,
    1000.0,
])
def test_bisect_upset_at_the_bottom_fails(start):
    with pytest.raises(BenchError, match="bottom"):
        qcrit.bisect(threshold(0.05), start, 0.1, 1000.0, 0.02)


def test_each_load_has_its_own_strike_time_and_an_unknown_load_fails():
    settings = qcrit.load_settings()
    assert settings.strike["light"] < settings.strike["heavy"]
    assert qcrit.load_name(settings, settings.loads["heavy"]) == "heavy"
    assert qcrit.load_name(settings, settings.loads["light"]) == "light"
    with pytest.raises(BenchError, match="none of the settings' loads"):
        qcrit.load_name(settings, 5e-15)
