import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_make_never_writes_committed_views():
    """Only `make views` copies into views/, so that signoff's rebuilt check compares two real builds."""
    plan = subprocess.run(["make", "-n", "--no-print-directory", "all"], cwd=ROOT, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    written = [line for line in plan.stdout.split("\n") if "views/" in line and ("cp " in line or ">" in line)]
    assert not written, written
