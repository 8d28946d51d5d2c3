"""The SET benches' CPU time in one run, against the budget in set/strike.toml."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STRIKE = Path(__file__).with_name("strike.toml")


class BudgetError(RuntimeError):
    pass


def budget_minutes(path=STRIKE):
    try:
        minutes = float(tomllib.loads(Path(path).read_text())["budget"]["cpu_minutes"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"cannot read the budget in {path}: {error}") from None
    if minutes <= 0:
        raise BudgetError(f"{path}: the budget must be positive")
    return minutes


def read_runs(folder):
    """[(cell, corner, bench, runs, cpu seconds)] from the JSON files that the benches wrote."""
    found = []
    for path in sorted(Path(folder).glob("*/*.json")):
        try:
            data = json.loads(path.read_text())
            found.append((str(data["cell"]), str(data["corner"]), path.stem.split("_")[0], int(data["runs"]),
                          float(data["cpu_s"])))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise BudgetError(f"cannot read {path}: {error}") from None
        if found[-1][4] < 0:
            raise BudgetError(f"{path}: a negative CPU time")
    if not found:
        raise BudgetError(f"no bench wrote its CPU time under {folder}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m set.budget", description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build/set"))
    parser.add_argument("--strike", default=str(STRIKE))
    arguments = parser.parse_args(argv)
    try:
        minutes = budget_minutes(arguments.strike)
        runs = read_runs(arguments.folder)
    except BudgetError as error:
        print(f"set.budget: {error}", file=sys.stderr)
        return 1
    for cell, corner, bench, count, seconds in runs:
        print(f"{bench:6} {cell:16} {corner:3} {count:5} ngspice runs {seconds:8.1f} s")
    used = sum(run[4] for run in runs) / 60
    print(f"SET benches: {used:.1f} CPU minutes in {len(runs)} bench runs, against a budget of {minutes:g}")
    if used > minutes:
        print("set.budget: the SET benches are over their budget", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
