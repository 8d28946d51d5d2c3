import json
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "build" / "cmake" / "beset"


def generate(tmp_path, *options):
    assert GENERATOR.is_file(), f"no generator at {GENERATOR} (make generator)"
    command = [str(GENERATOR), "--pdk-root", "/opt/pdk", "--template", str(ROOT / "tech" / "template.toml"),
               "--rule-supplement", str(ROOT / "tech" / "rules_supplement.toml"), "--out", str(tmp_path), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_a_cell_that_routes_at_no_width_tried_names_itself_and_how_far_it_went(tmp_path):
    """beset_tgf_inv_1 has one placement at its lower bound of 2 columns, which routes only at origins right of
    x0 = 340 nm, so held to its leftmost origin it does not route."""
    run = generate(tmp_path, "--circuit", "tests/cases/gds/beset_tgf_inv_1.sp", "--cell", "beset_tgf_inv_1",
                   "--max-extra-columns", "0", "--origins-per-placement", "1")
    assert run.returncode == 1, run.stderr
    assert run.stderr.strip().splitlines()[-1] == (
        "beset: cell beset_tgf_inv_1: no placement routes within 0 columns above the lower bound 2 (widest tried "
        "5 sites); widths tried: 5 sites, 1 layout of 1 placement tried: 0 routed, 1 unroutable, 0 undecided, "
        "other origins on the grid not tried")
    assert not (tmp_path / "gds" / "beset_tgf_inv_1.gds").exists()
    assert (tmp_path / "beset" / "beset_tgf_inv_1.json").is_file()


@pytest.mark.parametrize("option, value, message", [
    ("--max-extra-columns", "17", "takes a number up to 16"),
    ("--max-extra-columns", "2e1", "takes a whole number"),
    ("--compare-rlimit", "", "takes a whole number"),
    ("--rlimit", "0", "takes a limit above 0"),
    ("--step-rlimit", "0", "takes a limit above 0"),
    ("--net-window", "100001", "takes a distance in nm up to 100000"),
    ("--net-window", "-1", "takes a whole number"),
    ("--placements-per-columns", "0", "takes a number from 1 to 4096"),
    ("--placements-per-columns", "4097", "takes a number from 1 to 4096"),
    ("--layouts-per-columns", "0", "takes a number from 1 to 4096"),
    ("--layouts-per-columns", "4097", "takes a number from 1 to 4096"),
    ("--probe-rlimit", "20M", "takes a whole number"),
    ("--origins-per-placement", "4097", "takes a number up to 4096"),
])
def test_search_options_refuse_values_past_their_limits(tmp_path, option, value, message):
    run = generate(tmp_path, "--circuit", "tests/cases/gds/beset_tgf_inv_1.sp", "--cell", "beset_tgf_inv_1", option, value)
    assert run.returncode == 2
    assert message in run.stderr


def test_the_reported_peak_memory_matches_the_operating_systems_account(tmp_path):
    """The report's peak_memory_kb against GNU time's maximum resident size of the same process."""
    time_out = tmp_path / "time.txt"
    command = ["/usr/bin/time", "-f", "%M", "-o", str(time_out), str(GENERATOR), "--pdk-root", "/opt/pdk",
               "--template", str(ROOT / "tech" / "template.toml"),
               "--rule-supplement", str(ROOT / "tech" / "rules_supplement.toml"), "--out", str(tmp_path),
               "--circuit", "tests/cases/gds/beset_tgf_inv_1.sp", "--cell", "beset_tgf_inv_1", "--max-extra-columns", "0",
               "--origins-per-placement", "1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stderr
    measured = int(time_out.read_text().split()[-1])
    report = json.loads((tmp_path / "beset" / "beset_tgf_inv_1.json").read_text())
    assert measured > 0
    assert abs(report["peak_memory_kb"] - measured) <= 0.1 * measured, (report["peak_memory_kb"], measured)


def width_counts(report):
    (width,) = report["search"]["widths"]
    return width


def test_a_spent_search_budget_leaves_its_layouts_counted_as_open_ends(tmp_path):
    """beset_guard2_1 has 2 placements at 5 origins; once a budget of 90,000,000 units runs out after a few of the
    ten, every layout left is counted as not compared, so the report still accounts for all ten."""
    run = generate(tmp_path, "--circuit", "tests/cases/gds/beset_guard2_1.sp", "--cell", "beset_guard2_1",
                   "--compare-rlimit", "1000000000", "--objective-rlimit", "0", "--search-rlimit", "90000000")
    assert run.returncode == 0, run.stderr
    report = json.loads((tmp_path / "beset" / "beset_guard2_1.json").read_text())
    assert report["search"]["budget_spent"] is True
    width = width_counts(report)
    assert width["not_compared"] > 0, width
    decided = width["routed"] + width["unroutable"] + width["undecided"] + width["not_better"]
    assert decided + width["not_compared"] + width["untried"] == 10, width


def test_a_search_budget_spent_on_screens_stops_the_search_with_the_rest_untried(tmp_path):
    """The voter's first layouts at 6 columns are all shown unroutable by the screen; a budget of one unit stops
    the search after the first, and the fifteen layouts left at that column count are untried."""
    run = generate(tmp_path, "--circuit", "tests/cases/generator/bench_maj3.sp", "--cell", "bench_maj3",
                   "--search-rlimit", "1", "--max-extra-columns", "0", "--placements-per-columns", "4")
    assert run.returncode == 1, run.stderr
    assert "without a routing" in run.stderr.strip().splitlines()[-1]
    report = json.loads((tmp_path / "beset" / "bench_maj3.json").read_text())
    assert report["outcome"] == "search budget spent"
    width = width_counts(report)
    assert width["routed"] == 0 and width["unroutable"] + width["undecided"] == 1, width
    assert width["untried"] == 4 * 5 - 1, width


def test_a_device_with_fingers_is_refused(tmp_path):
    circuit = tmp_path / "fingers.sp"
    circuit.write_text(".subckt fingers A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                       "MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2\n"
                       "MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ends\n")
    run = generate(tmp_path, "--circuit", str(circuit), "--cell", "fingers")
    assert run.returncode == 1, run.stderr
    assert "MP0 has ng=2" in run.stderr


def test_a_pin_that_no_device_touches_is_refused_before_placement(tmp_path):
    circuit = tmp_path / "loose.sp"
    circuit.write_text(".subckt loose A Y Z VDD VSS\n*.PININFO A:I Y:O Z:O VDD:B VSS:B\n"
                       "MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n"
                       "MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ends\n")
    run = generate(tmp_path, "--circuit", str(circuit), "--cell", "loose")
    assert run.returncode == 1, run.stderr
    assert "pin Z has no device terminal" in run.stderr
    assert "placement/" not in run.stdout
