import argparse
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import bench_generator  # noqa: E402
from bench_generator import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "generator"
REPORTS = CASES / "reports"
KIT_LEF = CASES / "kit.lef"
RUN = {"wall_seconds": 12.34, "peak_kb": 204800}


def load(name):
    return json.loads((REPORTS / name).read_text())


@pytest.fixture
def routed():
    return load("routed.json")


def width_at(report, sites):
    return next(width for width in report["search"]["widths"] if width["sites"] == sites)


# narrower widths

def test_every_placement_and_origin_unroutable_is_proved(routed):
    assert bench_generator.proved_unroutable(width_at(routed, 4))
    assert bench_generator.narrower_widths(routed) == "3: proved unroutable; 4: proved unroutable"


def test_one_undecided_check_is_not_proved(routed):
    width = width_at(routed, 4)
    width["unroutable"] -= 1
    width["undecided"] = 1
    assert not bench_generator.proved_unroutable(width)
    assert bench_generator.width_note(width) == "3 layouts of 2 placements: 5 unroutable, 1 undecided"


def test_placements_left_untried_is_not_proved(routed):
    width = width_at(routed, 4)
    width["all_placements_tried"] = False
    assert not bench_generator.proved_unroutable(width)
    assert bench_generator.width_note(width) == "3 layouts of 2 placements unroutable, further placements not tried"


def test_chosen_width_is_not_listed_as_narrower(routed):
    assert "5:" not in bench_generator.narrower_widths(routed)


# weakest pin and resource units

@pytest.mark.parametrize("hit_points, weakest", [({"A": 1, "B": 3}, "1 (A)"), ({"A": 3, "B": 1}, "1 (B)")])
def test_weakest_pin(routed, hit_points, weakest):
    routed["hit_points"] = hit_points
    assert bench_generator.weakest_pin(routed) == weakest


def solve(stage, core, units):
    return {"stage": stage, "core": core, "width_sites": 5, "status": "sat", "rlimit_used": units,
            "rlimit_limit": 200000000, "wall_seconds": 0.5}


@pytest.mark.parametrize("used", [[9000, 1200], [1200, 9000]])
def test_largest_routing_check(routed, used):
    routed["solves"] = [solve("route", "sat", units) for units in used]
    assert bench_generator.resource_units(routed) == (0, 10200, 9000)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_cores_are_summed_apart(routed, first, second):
    records = [solve("placement/columns=3/solution=1", "smt", 50000),
               solve("routing/columns=3/placement=1/x0=0", "sat", 700)]
    routed["solves"] = [records[first], records[second]]
    assert bench_generator.resource_units(routed) == (50000, 700, 700)

    row = dict(zip(bench_generator.COLUMNS, bench_generator.circuit_row("bench_nand2", 4, routed, RUN)))
    assert row["placement units (SMT)"] == "50,000"
    assert row["routing units (SAT)"] == "700"
    assert row["largest routing check"] == "700"


def test_placement_only_has_no_largest_routing_check(routed):
    routed["solves"] = [solve("placement/columns=3/solution=1", "smt", 4000),
                        solve("placement/columns=3/solution=2", "smt", 6000)]
    assert bench_generator.resource_units(routed) == (10000, 0, None)

    row = dict(zip(bench_generator.COLUMNS, bench_generator.circuit_row("bench_nand2", 4, routed, RUN)))
    assert row["placement units (SMT)"] == "10,000"
    assert row["routing units (SAT)"] == "0"
    assert row["largest routing check"] == ""


def test_solve_without_core_fails(routed):
    del routed["solves"][1]["core"]
    with pytest.raises(BenchError, match="solve lacks 'core'"):
        bench_generator.circuit_row("bench_nand2", 4, routed, RUN)


def test_solve_on_unknown_core_fails(routed):
    routed["solves"][1]["core"] = "gpu"
    with pytest.raises(BenchError, match="'core' 'gpu'"):
        bench_generator.circuit_row("bench_nand2", 4, routed, RUN)


# reports that cannot be read

def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="no report"):
        bench_generator.read_report(tmp_path / "bench_nand2.json")


def test_garbled_report_fails():
    with pytest.raises(BenchError, match="not JSON"):
        bench_generator.read_report(REPORTS / "garbled.json")


def test_report_without_search_fails():
    report = bench_generator.read_report(REPORTS / "no_search.json")
    with pytest.raises(BenchError, match="lacks 'search'"):
        bench_generator.circuit_row("bench_nand2", 4, report, RUN)


# rows

def test_routed_row(routed):
    row = dict(zip(bench_generator.COLUMNS, bench_generator.circuit_row("bench_nand2", 4, routed, RUN)))
    assert row["width (sites)"] == "5"
    assert row["kit width (sites)"] == "4"
    assert row["placement units (SMT)"] == "0"
    assert row["routing units (SAT)"] == "13,200"
    assert row["largest routing check"] == "9,000"
    assert row["peak memory (MB)"] == "200"
    assert row["weakest pin hit points"] == "2 (A)"
    assert row["Metal2 tracks used"] == "2"
    assert row["layouts at the chosen width"] == "1 routed, 2 not better, 1 not compared"
    assert row["undecided steps"] == "1"


def test_a_chosen_width_without_its_comparison_counts_fails(routed):
    del width_at(routed, 5)["not_compared"]
    with pytest.raises(BenchError, match="lacks 'not_compared'"):
        bench_generator.circuit_row("bench_nand2", 4, routed, RUN)


def test_a_routed_report_without_undecided_steps_fails(routed):
    del routed["undecided_steps"]
    with pytest.raises(BenchError, match="lacks 'undecided_steps'"):
        bench_generator.circuit_row("bench_nand2", 4, routed, RUN)


def test_no_route_prints_how_far_it_went():
    report = load("no_route.json")
    row = dict(zip(bench_generator.COLUMNS, bench_generator.circuit_row("bench_gdmr_xor2", None, report, RUN)))
    assert row["width (sites)"].startswith("no route: bench_gdmr_xor2: no routing found")
    assert row["width (sites)"].endswith("(widest tried 14 sites)")
    assert row["narrower widths"] == ("13: proved unroutable; 14: 3 layouts of 4 placements unroutable, "
                                      "further placements and origins not tried")
    assert row["kit width (sites)"] == row["weakest pin hit points"] == row["Metal2 tracks used"] == ""
    assert row["layouts at the chosen width"] == row["undecided steps"] == ""


def test_table_escapes_pipes():
    row = bench_generator.error_row("bench_nand2", "a | b")
    table = bench_generator.markdown_table([row])
    assert "a \\| b" in table
    assert all(line.count(" | ") == len(bench_generator.COLUMNS) - 1 for line in table.splitlines()[2:])


# kit width

def test_kit_width_from_lef():
    assert bench_generator.kit_sites(KIT_LEF, "sg13g2_inv_1", 0.48) == 2
    assert bench_generator.kit_sites(KIT_LEF, "sg13g2_nand2_1", 0.48) == 4


def test_unknown_kit_cell_fails():
    with pytest.raises(BenchError, match="no MACRO nokit"):
        bench_generator.kit_sites(KIT_LEF, "nokit", 0.48)


def test_bench_list_reads():
    circuits = bench_generator.load_circuits(CASES / "bench.toml")
    assert circuits[0] == ("bench_nand2", "sg13g2_nand2_1", 4, None)
    assert ("bench_maj3", "sg13g2_a21o_1", None, 10) in circuits
    assert all((CASES / f"{cell}.sp").is_file() for cell, _, _, _ in circuits)


# width routed at before

def width_row(report, previous):
    return dict(zip(bench_generator.COLUMNS, bench_generator.circuit_row("bench_nand2", 4, report, RUN, previous)))


def test_one_site_wider_fails(routed):
    assert width_row(routed, 4)["width (sites)"] == "5 (wider than 4)"
    assert bench_generator.regression("bench_nand2", routed, 4) == "bench_nand2 routed at 5 sites, wider than 4"


def test_one_site_narrower_passes_and_is_marked(routed):
    assert width_row(routed, 6)["width (sites)"] == "5 (narrower than 6)"
    assert bench_generator.regression("bench_nand2", routed, 6) is None


def test_same_width_passes_unmarked(routed):
    assert width_row(routed, 5)["width (sites)"] == "5"
    assert bench_generator.regression("bench_nand2", routed, 5) is None


def test_no_route_after_routing_fails():
    report = load("no_route.json")
    row = dict(zip(bench_generator.COLUMNS, bench_generator.circuit_row("bench_gdmr_xor2", None, report, RUN, 8)))
    assert row["width (sites)"].startswith("no route: bench_gdmr_xor2: no routing found")
    assert row["width (sites)"].endswith("(widest tried 14 sites) (routed at 8 before)")
    assert (bench_generator.regression("bench_gdmr_xor2", report, 8)
            == "bench_gdmr_xor2 did not route (no route), routed at 8 sites before")


def test_without_a_width_nothing_is_a_regression(routed):
    assert width_row(routed, None)["width (sites)"] == "5"
    assert bench_generator.regression("bench_nand2", routed, None) is None
    assert bench_generator.regression("bench_gdmr_xor2", load("no_route.json"), None) is None


@pytest.mark.parametrize("width", ["0", "-1", '"8"', "8.5"])
def test_garbled_width_fails_at_reading(tmp_path, width):
    bench = tmp_path / "bench.toml"
    bench.write_text(f'[[circuit]]\ncell = "bench_nand2"\nwidth = {width}\n')
    with pytest.raises(BenchError, match="bench_nand2 has width .*, not a positive whole number of sites"):
        bench_generator.load_circuits(bench)


def test_unknown_key_fails_at_reading(tmp_path):
    bench = tmp_path / "bench.toml"
    bench.write_text('[[circuit]]\ncell = "bench_nand2"\ntargets = 4\n')
    with pytest.raises(BenchError, match="bench_nand2 has unknown keys targets"):
        bench_generator.load_circuits(bench)


def test_garbled_target_fails_at_reading(tmp_path):
    bench = tmp_path / "bench.toml"
    bench.write_text('[[circuit]]\ncell = "bench_nand2"\ntarget = 0\n')
    with pytest.raises(BenchError, match="bench_nand2 has target 0, not a positive whole number of sites"):
        bench_generator.load_circuits(bench)


# reordered copies

def copy_entry(target=None):
    return bench_generator.Entry("bench_nand2_rs", Path("bench_nand2_rs.sp"), 4, target, None, "bench_nand2")


def copy_run(report):
    report["cell"] = "bench_nand2_rs"
    return bench_generator.Run("bench_nand2_rs", Path("run.log"), RUN, report)


@pytest.mark.parametrize("original", [4, 5])
def test_copy_one_site_wider_or_as_wide_passes(routed, original):
    assessment = bench_generator.assess(copy_entry(), copy_run(routed), original)
    assert assessment.good and assessment.fault is None
    assert assessment.sites == 5


def test_copy_two_sites_wider_fails(routed):
    assessment = bench_generator.assess(copy_entry(), copy_run(routed), 3)
    assert assessment.good
    assert assessment.fault == "bench_nand2_rs routed at 5 sites, 2 wider than bench_nand2"
    assert dict(zip(bench_generator.COLUMNS, assessment.row))["width (sites)"] == "5 (wider than 3)"


def test_copy_without_route_where_the_original_routed_fails():
    assessment = bench_generator.assess(copy_entry(), copy_run(load("no_route.json")), 8)
    assert assessment.fault == "bench_nand2_rs did not route (no route), where bench_nand2 routed at 8 sites"
    assert dict(zip(bench_generator.COLUMNS, assessment.row))["width (sites)"].endswith("(bench_nand2 routed at 8)")


def test_copy_of_an_unrouted_original_is_only_tabulated():
    assessment = bench_generator.assess(copy_entry(), copy_run(load("no_route.json")), None)
    assert assessment.good and assessment.fault is None


def test_copies_are_held_to_the_original_of_the_run(routed):
    original = bench_generator.Entry("bench_nand2", Path("bench_nand2.sp"), 4, None, 5)
    wider = load("routed.json")
    wider["width_sites"] = 7
    wider["search"]["widths"][-1]["sites"] = 7
    runs = [bench_generator.Run("bench_nand2", Path("run.log"), RUN, routed), copy_run(wider)]
    assessments = bench_generator.assess_all([original, copy_entry()], runs)
    assert assessments[0].fault is None
    assert assessments[1].fault == "bench_nand2_rs routed at 7 sites, 2 wider than bench_nand2"


def test_copy_whose_run_failed_fails():
    run = bench_generator.Run("bench_nand2_rs", Path("run.log"), RUN, error="no report run/bench_nand2_rs.json")
    assessment = bench_generator.assess(copy_entry(), run, 4)
    assert not assessment.good
    assert assessment.row[1] == "error: no report run/bench_nand2_rs.json"


def test_copies_follow_their_original(tmp_path):
    entries = bench_generator.write_copies([("bench_nand2", 4, 4, None)], tmp_path / "cases")
    assert [(entry.cell, entry.original, entry.width) for entry in entries] == [
        ("bench_nand2", None, 4), ("bench_nand2_rs", "bench_nand2", None), ("bench_nand2_rl", "bench_nand2", None)]
    assert entries[1].circuit == tmp_path / "cases" / "bench_nand2_rs.sp"
    assert entries[1].circuit.read_text().startswith("* generated by tools/reorder_circuit.py")


# targets

def test_target_missed_is_listed(routed):
    assert bench_generator.target_missed("bench_nand2", routed, 4) == "bench_nand2: 5 sites, target 4"
    row = dict(zip(bench_generator.COLUMNS, bench_generator.circuit_row("bench_nand2", 4, routed, RUN, target=4)))
    assert row["target (sites)"] == "4"


@pytest.mark.parametrize("target", [5, 6, None])
def test_target_met_is_not_listed(routed, target):
    assert bench_generator.target_missed("bench_nand2", routed, target) is None


def test_no_route_misses_its_target():
    report = load("no_route.json")
    assert bench_generator.target_missed("bench_gdmr_xor2", report, 24) == "bench_gdmr_xor2: no route, target 24 sites"


def test_targets_missed_listing():
    assert bench_generator.listing("Targets missed", []) == "Targets missed: none.\n"
    assert bench_generator.listing("Targets missed", ["a", "b"]) == "Targets missed:\n\n- a\n- b\n"


# budgets

@pytest.mark.parametrize("seconds, peak_mb, listed", [
    (60.1, 200, "bench_nand2 (4 devices): 60.1 s, 200 MB"),
    (59.9, 200, None),
    (12.0, 1537, "bench_nand2 (4 devices): 12.0 s, 1537 MB"),
    (12.0, 1536, None),
])
def test_budget(routed, seconds, peak_mb, listed):
    run = {"wall_seconds": seconds, "peak_kb": peak_mb * 1024}
    assert bench_generator.budget_missed("bench_nand2", routed, run) == listed


@pytest.mark.parametrize("devices, listed", [(14, True), (15, False)])
def test_budget_is_for_up_to_fourteen_devices(routed, devices, listed):
    routed["devices"] = devices
    run = {"wall_seconds": 61.0, "peak_kb": 2048 * 1024}
    assert (bench_generator.budget_missed("bench_nand2", routed, run) is not None) == listed


# runs

def test_run_without_a_report_fails(tmp_path):
    arguments = argparse.Namespace(generator=Path("/bin/true"), pdk_root=tmp_path, template=tmp_path,
                                   rule_supplement=tmp_path, out=tmp_path, rlimit=1, search_rlimit=1)
    run = bench_generator.bench_circuit(arguments, "bench_nand2_rs", tmp_path / "bench_nand2_rs.sp")
    assert run.report is None
    assert run.error.startswith(f"no report {tmp_path}/bench_nand2_rs/beset/bench_nand2_rs.json")

    assessment = bench_generator.assess(copy_entry(), run, 4)
    assert not assessment.good and assessment.row[1].startswith("error: no report")
