import json
import tomllib
from pathlib import Path

import pytest

from set import budget

ROOT = Path(__file__).resolve().parent.parent


def write_run(folder, cell, name, cpu, runs=10, corner="tt"):
    path = folder / cell / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "runs": runs, "cpu_s": cpu}))
    return path


def strike_file(tmp_path, minutes):
    path = tmp_path / "strike.toml"
    path.write_text(f"[budget]\ncpu_minutes = {minutes}\n")
    return path


def test_sum_within_budget_passes(tmp_path, capsys):
    write_run(tmp_path / "set", "a", "qcrit_tt", 30.0)
    write_run(tmp_path / "set", "b", "pulse_tt", 29.9)
    assert budget.main(["--folder", str(tmp_path / "set"), "--strike", str(strike_file(tmp_path, 1))]) == 0
    assert "1.0 CPU minutes in 2 bench runs" in capsys.readouterr().out


def test_just_over_budget_fails(tmp_path):
    write_run(tmp_path / "set", "a", "qcrit_tt", 30.0)
    write_run(tmp_path / "set", "b", "pulse_tt", 30.1)
    assert budget.main(["--folder", str(tmp_path / "set"), "--strike", str(strike_file(tmp_path, 1))]) == 1


def test_no_runs_fail(tmp_path):
    (tmp_path / "set").mkdir()
    assert budget.main(["--folder", str(tmp_path / "set"), "--strike", str(strike_file(tmp_path, 1))]) == 1


@pytest.mark.parametrize("text", ["", "{", '{"cell": "a", "corner": "tt", "runs": 1}',
                                  '{"cell": "a", "corner": "tt", "runs": 1, "cpu_s": "slow"}',
                                  '{"cell": "a", "corner": "tt", "runs": 1, "cpu_s": -1}'])
def test_garbled_run_fails(tmp_path, text):
    path = write_run(tmp_path / "set", "a", "qcrit_tt", 1.0)
    path.write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.read_runs(tmp_path / "set")


@pytest.mark.parametrize("text", ["", "[budget]\n", "[budget]\ncpu_minutes = 0\n", "[budget]\ncpu_minutes = \"x\"\n"])
def test_bad_budget_fails(tmp_path, text):
    path = tmp_path / "strike.toml"
    path.write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.budget_minutes(path)


def test_goal_bound_is_one_plus_the_goal_stop():
    # the goals' tolerance is the bisection's last step, stated in set/strike.toml
    goal_stop = tomllib.loads((ROOT / "set/strike.toml").read_text())["charge"]["goal_stop"]
    config = tomllib.loads((ROOT / "signoff/beset.toml").read_text())
    goals = [goal for goal in config["goal"] if goal["figure"].startswith("qcrit_")]
    ours = [bench for bench in config["bench"] if bench["name"].startswith("qcrit_beset_")]
    # one goal per cell, load and corner, at the loads that the cell's bench names (light and heavy by default)
    expected = set()
    for bench in ours:
        words = bench["command"].split()
        loads = words[words.index("--loads") + 1].split(",") if "--loads" in words else ["light", "heavy"]
        expected |= {f"qcrit_{bench['cell']}_over_kit_{load}_{corner}" for load in loads for corner in ("tt", "ss")}
    assert {goal["figure"] for goal in goals} == expected
    assert len(goals) == len(expected) == 28
    for goal in goals:
        assert goal["min"] == pytest.approx(1 + goal_stop, abs=1e-12), goal["figure"]
