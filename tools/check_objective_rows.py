#!/usr/bin/env python3
"""Check that every undecided objective step in a cell's generator report is named by its signoff/pending row."""

import argparse
import json
import re
import sys
from pathlib import Path

PROGRAM = "check_objective_rows"


class CheckError(Exception):
    pass


def row_key(cell):
    return f"objective:{cell}"


def read_pending(path):
    """Return the rows as {key: [reason, ...]} and a list of problems with the file's lines."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CheckError(f"{path}: missing")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read ({error})")

    rows = {}
    problems = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line[0].isspace():
            problems.append(f"{path}:{number}: garbled row, no key at the start of the line: {line.strip()!r}")
            continue
        key, *reason = line.split(None, 1)
        rows.setdefault(key, []).append(reason[0].strip() if reason else "")
    return rows, problems


def read_report(path):
    """Return the report's undecided steps, or raise CheckError saying what is wrong with it."""
    try:
        raw = Path(path).read_bytes()
    except FileNotFoundError:
        raise CheckError(f"report {path} is missing")
    except OSError as error:
        raise CheckError(f"cannot read report {path} ({error})")

    try:
        report = json.loads(raw)
    except ValueError as error:
        raise CheckError(f"report {path} is not valid JSON ({error})")
    if not isinstance(report, dict):
        raise CheckError(f"report {path} is not a JSON object")

    if "outcome" not in report:
        raise CheckError(f"report {path} has no outcome")
    if report["outcome"] != "routed":
        raise CheckError(f"report {path} has outcome {report['outcome']!r}, not 'routed'")

    if "undecided_steps" not in report:
        raise CheckError(f"report {path} has no undecided_steps")
    steps = report["undecided_steps"]
    if not isinstance(steps, list) or not all(isinstance(step, str) for step in steps):
        raise CheckError(f"report {path} has undecided_steps that is not a list of strings")
    return steps


def names_step(reason, step):
    # Match the step as a whole token, so that a reason naming total_hits>=11 does not count as naming
    # total_hits>=1. A trailing full stop or comma still ends the token.
    pattern = r"(?<!\w)" + re.escape(step) + r"(?!\w|\.\d)"
    return re.search(pattern, reason) is not None


def check_cell(cell, reports, rows):
    """Return the success line for one cell, or raise CheckError naming what fails."""
    steps = read_report(Path(reports) / f"{cell}.json")
    key = row_key(cell)
    reasons = rows.get(key, [])

    if len(reasons) > 1:
        raise CheckError(f"the pending file has {len(reasons)} rows keyed {key}, so the one to judge is unclear")

    if not steps:
        if reasons:
            raise CheckError(f"every objective step is decided, but the row {key} is still pending")
        return f"{cell}: every objective step decided"

    if not reasons:
        raise CheckError(f"undecided steps {', '.join(steps)} and no row keyed {key}")
    unnamed = [step for step in steps if not names_step(reasons[0], step)]
    if unnamed:
        raise CheckError(f"undecided steps {', '.join(unnamed)} are not named by the row {key}")
    return f"{cell}: undecided steps {', '.join(steps)} named by {key}"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM, description=__doc__)
    parser.add_argument("--pending", type=Path, required=True, help="the signoff/pending file")
    parser.add_argument("--reports", type=Path, required=True, help="directory holding CELL.json reports")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    return parser.parse_args(argv)


def main(argv):
    arguments = parse_arguments(argv)

    try:
        rows, problems = read_pending(arguments.pending)
    except CheckError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1

    lines = []
    for cell in arguments.cells:
        try:
            lines.append(check_cell(cell, arguments.reports, rows))
        except CheckError as error:
            problems.append(f"{cell}: {error}")

    if problems:
        for problem in problems:
            print(f"{PROGRAM}: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
