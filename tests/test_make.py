import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_make_never_writes_committed_views():
    """Only `make views` copies into views/, so that signoff's rebuilt check compares two real builds."""
    plan = subprocess.run(["make", "-n", "--no-print-directory", "all"], cwd=ROOT, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    written = [line for line in plan.stdout.split("\n") if "views/" in line and ("cp " in line or ">" in line)]
    assert not written, written


# solves at once

MEMINFO_CASES = ROOT / "tests" / "cases" / "make"


def run_make(*arguments):
    # A make above pytest passes its own flags and variables down in MAKEFLAGS, so drop them.
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("meminfo, solves", [
    ("two_solves.meminfo", "2"),
    ("twenty_solves.meminfo", "8"),
    ("under_one_solve.meminfo", "1"),
])
def test_solve_jobs_follow_memory_and_cores(meminfo, solves):
    run = run_make("print-SOLVE_JOBS", f"MEMINFO={MEMINFO_CASES / meminfo}", "NPROC=8")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == solves


def test_cells_stage_runs_solve_jobs_at_once():
    plan = run_make("-n", "all", f"MEMINFO={MEMINFO_CASES / 'two_solves.meminfo'}", "NPROC=8")
    assert plan.returncode == 0, plan.stderr
    assert "make: 2 solves at once (MemAvailable 7000 MB / 3000 MB a solve, 8 cores)" in plan.stdout.split("\n")
    cells = [line for line in plan.stdout.split("\n") if line.strip().startswith("make ") and " cells " in line]
    assert len(cells) == 1 and " -j2 " in cells[0] and " -k " in cells[0], cells


def test_solve_jobs_from_the_command_line():
    run = run_make("print-SOLVE_JOBS", "SOLVE_JOBS=3", f"MEMINFO={MEMINFO_CASES / 'absent.meminfo'}")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "3"


def test_meminfo_without_memavailable_stops_make():
    run = run_make("print-SOLVE_JOBS", f"MEMINFO={MEMINFO_CASES / 'no_available.meminfo'}")
    assert run.returncode != 0
    assert "has no MemAvailable line" in run.stderr, run.stderr
    assert not run.stdout


def test_missing_meminfo_stops_make():
    run = run_make("print-SOLVE_JOBS", f"MEMINFO={MEMINFO_CASES / 'absent.meminfo'}")
    assert run.returncode != 0
    assert "cannot read" in run.stderr and "absent.meminfo" in run.stderr, run.stderr
    assert not run.stdout
