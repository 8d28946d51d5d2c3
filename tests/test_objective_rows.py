import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import check_objective_rows  # noqa: E402

ROUTED = ROOT / "tests" / "cases" / "objective" / "routed.json"
CELL = "beset_guard2_1"
OTHER_CELL = "beset_tgf_inv_1"
STEPS = ["min_pin_hits>=4", "total_hits>=11"]
OTHER_ROW = "pinaccess                     no checker yet: pinaccess/ is not written\n"


def write_report(reports, cell=CELL, widths=None, **fields):
    report = json.loads(ROUTED.read_text())
    report["cell"] = cell
    report.update(fields)
    for width in report["search"]["widths"]:
        width.update((widths or {}).get(width["sites"], {}))
    reports.mkdir(exist_ok=True)
    (reports / f"{cell}.json").write_text(json.dumps(report))


def change_report(reports, change, cell=CELL):
    path = reports / f"{cell}.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def write_pending(path, *rows):
    path.write_text(OTHER_ROW + "".join(rows))


def objective_row(steps, cell=CELL):
    return (f"objective:{cell}      hit points not shown to be the most: at the chosen layout the steps "
            f"{' and '.join(steps)} stayed undecided at the step limit of 20,000,000 units\n")


def open_end_row(ends, cell=CELL):
    return f"objective:{cell}      the search left {', '.join(ends)} open before its units ran out\n"


def run(tmp_path, capsys, cells=(CELL,)):
    status = check_objective_rows.main(
        ["--pending", str(tmp_path / "pending"), "--reports", str(tmp_path / "reports"), *cells])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# undecided steps and their row

def test_undecided_step_without_row_fails(tmp_path, capsys):
    write_report(tmp_path / "reports")
    write_pending(tmp_path / "pending")
    status, out, err = run(tmp_path, capsys)
    assert status == 1
    assert CELL in err and "min_pin_hits>=4" in err and "total_hits>=11" in err
    assert out == ""


def test_undecided_steps_named_by_row_pass(tmp_path, capsys):
    write_report(tmp_path / "reports")
    write_pending(tmp_path / "pending", objective_row(STEPS))
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    assert out == f"{CELL}: undecided steps min_pin_hits>=4, total_hits>=11 named by objective:{CELL}\n"


def test_row_naming_one_of_two_steps_fails(tmp_path, capsys):
    write_report(tmp_path / "reports")
    write_pending(tmp_path / "pending", objective_row(STEPS[:1]))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "total_hits>=11" in err
    assert "min_pin_hits>=4" not in err


def test_step_must_be_named_as_a_whole(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=["total_hits>=1"])
    write_pending(tmp_path / "pending", objective_row(["total_hits>=11"]))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "total_hits>=1 " in err


def test_step_at_the_end_of_a_sentence_is_named(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=["total_hits>=11"])
    write_pending(tmp_path / "pending", f"objective:{CELL}  the step total_hits>=11.\n")
    status, _, err = run(tmp_path, capsys)
    assert status == 0, err


# open ends of the search

def test_not_compared_at_chosen_width_without_row_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[], widths={5: {"not_compared": 1}})
    write_pending(tmp_path / "pending")
    status, out, err = run(tmp_path, capsys)
    assert status == 1
    assert CELL in err and "not_compared@5" in err
    assert out == ""


def test_not_compared_named_by_row_passes(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[], widths={5: {"not_compared": 1}})
    write_pending(tmp_path / "pending", open_end_row(["not_compared@5"]))
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    assert out == f"{CELL}: open ends not_compared@5 named by objective:{CELL}\n"


@pytest.mark.parametrize("key, value, token", [
    ("undecided", 1, "undecided@4"),
    ("not_compared", 2, "not_compared@4"),
    ("untried", 1, "untried@4"),
    ("all_placements_tried", False, "placements@4"),
    ("all_origins_tried", False, "origins@4"),
])
def test_each_open_end_must_be_named(tmp_path, capsys, key, value, token):
    write_report(tmp_path / "reports", widths={4: {key: value}})
    write_pending(tmp_path / "pending", objective_row(STEPS))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert f"open ends {token} are not named" in err and "total_hits>=11" not in err

    write_pending(tmp_path / "pending", objective_row(STEPS + [token]))
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    assert out == (f"{CELL}: undecided steps min_pin_hits>=4, total_hits>=11 and open ends {token} "
                   f"named by objective:{CELL}\n")


def test_open_end_must_be_named_as_a_whole(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[], widths={4: {"not_compared": 1}})
    write_pending(tmp_path / "pending", open_end_row(["not_compared@44"]))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "not_compared@4 are not named" in err


def test_open_end_above_chosen_width_needs_no_row(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[],
                 widths={6: {"undecided": 1, "not_compared": 1, "untried": 1}})
    write_pending(tmp_path / "pending")
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    assert out == f"{CELL}: every objective step and every open end at or below 5 sites decided\n"


@pytest.mark.parametrize("cells", [(CELL, OTHER_CELL), (OTHER_CELL, CELL)])
def test_cell_with_open_end_named_and_decided_cell_pass_together(tmp_path, capsys, cells):
    write_report(tmp_path / "reports", undecided_steps=[], widths={5: {"untried": 1}})
    write_report(tmp_path / "reports", cell=OTHER_CELL, undecided_steps=[])
    write_pending(tmp_path / "pending", open_end_row(["untried@5"]))
    status, out, err = run(tmp_path, capsys, cells=cells)
    assert status == 0, err
    lines = {CELL: f"{CELL}: open ends untried@5 named by objective:{CELL}",
             OTHER_CELL: f"{OTHER_CELL}: every objective step and every open end at or below 5 sites decided"}
    assert out == "".join(lines[cell] + "\n" for cell in cells)


# decided cells

def test_row_for_cell_with_every_step_and_width_decided_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[])
    write_pending(tmp_path / "pending", objective_row(STEPS))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert f"objective:{CELL}" in err and "still pending" in err


def test_every_step_and_width_decided_and_no_row_passes(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[])
    write_pending(tmp_path / "pending")
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    assert out == f"{CELL}: every objective step and every open end at or below 5 sites decided\n"


# broken reports

def test_missing_report_fails(tmp_path, capsys):
    (tmp_path / "reports").mkdir()
    write_pending(tmp_path / "pending", objective_row(STEPS))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert CELL in err and "missing" in err


def test_report_that_is_not_json_fails(tmp_path, capsys):
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / f"{CELL}.json").write_text('{"cell": "beset_guard2_1", "outcome": "rou')
    write_pending(tmp_path / "pending", objective_row(STEPS))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert CELL in err and "not valid JSON" in err


def test_report_without_undecided_steps_fails(tmp_path, capsys):
    write_report(tmp_path / "reports")
    change_report(tmp_path / "reports", lambda report: report.pop("undecided_steps"))
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "no undecided_steps" in err


def test_undecided_steps_not_a_list_of_strings_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps="min_pin_hits>=4")
    write_pending(tmp_path / "pending", objective_row(STEPS))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "not a list of strings" in err


def test_report_without_search_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[])
    change_report(tmp_path / "reports", lambda report: report.pop("search"))
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert CELL in err and "no search" in err


def test_report_without_search_widths_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[])
    change_report(tmp_path / "reports", lambda report: report["search"].pop("widths"))
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "no search.widths" in err


@pytest.mark.parametrize("change, problem", [
    (lambda report: report.update(search=[]), "a search that is not a JSON object"),
    (lambda report: report["search"].update(widths={}), "search.widths that is not a list"),
    (lambda report: report["search"]["widths"].insert(0, 4), "search.widths[0] that is not a JSON object"),
])
def test_search_of_the_wrong_shape_fails(tmp_path, capsys, change, problem):
    write_report(tmp_path / "reports", undecided_steps=[])
    change_report(tmp_path / "reports", change)
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert problem in err


@pytest.mark.parametrize("key", ["sites", "placements_tried", "all_placements_tried", "origins_tried",
                                 "all_origins_tried", "routed", "unroutable", "undecided", "not_better",
                                 "not_compared", "wider", "untried"])
def test_width_entry_missing_a_key_fails(tmp_path, capsys, key):
    write_report(tmp_path / "reports", undecided_steps=[])
    change_report(tmp_path / "reports", lambda report: report["search"]["widths"][1].pop(key))
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert f"no {key} in search.widths[1]" in err


@pytest.mark.parametrize("key, value, problem", [
    ("not_compared", True, "not a count"),
    ("not_compared", -1, "not a count"),
    ("sites", False, "not a count"),
    ("all_origins_tried", 1, "not true or false"),
])
def test_width_entry_of_the_wrong_type_fails(tmp_path, capsys, key, value, problem):
    write_report(tmp_path / "reports", undecided_steps=[], widths={5: {key: value}})
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert f"search.widths[1].{key} = {json.dumps(value)}, {problem}" in err


@pytest.mark.parametrize("sites", [[5, 4, 6], [4, 5, 5]])
def test_widths_not_ascending_fail(tmp_path, capsys, sites):
    write_report(tmp_path / "reports", undecided_steps=[])

    def reorder(report):
        for width, count in zip(report["search"]["widths"], sites):
            width["sites"] = count
    change_report(tmp_path / "reports", reorder)
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "not in ascending sites" in err


def test_report_without_width_sites_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[])
    change_report(tmp_path / "reports", lambda report: report.pop("width_sites"))
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "no width_sites" in err


@pytest.mark.parametrize("value", [True, -1])
def test_width_sites_not_a_count_fails(tmp_path, capsys, value):
    write_report(tmp_path / "reports", undecided_steps=[], width_sites=value)
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert f"width_sites = {json.dumps(value)}, not a count" in err


def test_chosen_width_without_width_entry_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[], width_sites=7)
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "no search.widths entry at its width of 7 sites" in err


def test_outcome_other_than_routed_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", outcome="unroutable", undecided_steps=[])
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "'unroutable'" in err


def test_each_failing_cell_is_named(tmp_path, capsys):
    write_report(tmp_path / "reports")
    write_report(tmp_path / "reports", cell=OTHER_CELL)
    write_pending(tmp_path / "pending", objective_row(STEPS))
    status, _, err = run(tmp_path, capsys, cells=(CELL, OTHER_CELL))
    assert status == 1
    assert OTHER_CELL in err and f"{CELL}:" not in err


# broken pending file

def test_missing_pending_file_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[])
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "missing" in err


def test_line_without_key_fails(tmp_path, capsys):
    write_report(tmp_path / "reports")
    write_pending(tmp_path / "pending", objective_row(STEPS), "   stayed undecided\n")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "garbled" in err


def test_two_rows_for_one_cell_fail(tmp_path, capsys):
    write_report(tmp_path / "reports")
    write_pending(tmp_path / "pending", objective_row(STEPS), objective_row(STEPS))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert f"objective:{CELL}" in err
