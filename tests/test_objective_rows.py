import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import check_objective_rows  # noqa: E402

CELL = "beset_guard2_1"
STEPS = ["min_pin_hits>=4", "total_hits>=11"]
OTHER_ROW = "pinaccess                     no checker yet: pinaccess/ is not written\n"


def write_report(reports, cell=CELL, **fields):
    report = {"cell": cell, "outcome": "routed", "undecided_steps": list(STEPS)}
    report.update(fields)
    reports.mkdir(exist_ok=True)
    (reports / f"{cell}.json").write_text(json.dumps(report))


def write_pending(path, *rows):
    path.write_text(OTHER_ROW + "".join(rows))


def objective_row(steps, cell=CELL):
    return (f"objective:{cell}      hit points not shown to be the most: at the chosen layout the steps "
            f"{' and '.join(steps)} stayed undecided at the step limit of 20,000,000 units\n")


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


# decided cells

def test_row_for_cell_with_every_step_decided_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[])
    write_pending(tmp_path / "pending", objective_row(STEPS))
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert f"objective:{CELL}" in err


def test_every_step_decided_and_no_row_passes(tmp_path, capsys):
    write_report(tmp_path / "reports", undecided_steps=[])
    write_pending(tmp_path / "pending")
    status, out, err = run(tmp_path, capsys)
    assert status == 0, err
    assert out == f"{CELL}: every objective step decided\n"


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
    path = tmp_path / "reports" / f"{CELL}.json"
    report = json.loads(path.read_text())
    del report["undecided_steps"]
    path.write_text(json.dumps(report))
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


def test_outcome_other_than_routed_fails(tmp_path, capsys):
    write_report(tmp_path / "reports", outcome="unroutable", undecided_steps=[])
    write_pending(tmp_path / "pending")
    status, _, err = run(tmp_path, capsys)
    assert status == 1
    assert "'unroutable'" in err


def test_each_failing_cell_is_named(tmp_path, capsys):
    write_report(tmp_path / "reports")
    write_report(tmp_path / "reports", cell="beset_tgf_inv_1")
    write_pending(tmp_path / "pending", objective_row(STEPS))
    status, _, err = run(tmp_path, capsys, cells=(CELL, "beset_tgf_inv_1"))
    assert status == 1
    assert "beset_tgf_inv_1" in err and f"{CELL}:" not in err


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
