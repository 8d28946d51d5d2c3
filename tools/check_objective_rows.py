#!/usr/bin/env python3
"""Check that each undecided objective step and open end of a cell's search is named by its pending row."""

import argparse
import json
import re
import sys
from pathlib import Path

PROGRAM = "check_objective_rows"

COUNTS = ("sites", "placements_tried", "origins_tried", "routed", "unroutable", "undecided", "not_better",
          "not_compared", "wider", "untried")
FLAGS = ("all_placements_tried", "all_origins_tried")
OPEN_COUNTS = ("undecided", "not_compared", "untried")
OPEN_FLAGS = (("all_placements_tried", "placements"), ("all_origins_tried", "origins"))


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


def is_count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def read_widths(path, report):
    """Return the search's width entries, checked for every key and in ascending sites."""
    if "search" not in report:
        raise CheckError(f"report {path} has no search")
    search = report["search"]
    if not isinstance(search, dict):
        raise CheckError(f"report {path} has a search that is not a JSON object")
    if "widths" not in search:
        raise CheckError(f"report {path} has no search.widths")
    widths = search["widths"]
    if not isinstance(widths, list):
        raise CheckError(f"report {path} has search.widths that is not a list")

    previous = None
    for index, width in enumerate(widths):
        where = f"search.widths[{index}]"
        if not isinstance(width, dict):
            raise CheckError(f"report {path} has {where} that is not a JSON object")
        for key in COUNTS + FLAGS:
            if key not in width:
                raise CheckError(f"report {path} has no {key} in {where}")
        for key in COUNTS:
            if not is_count(width[key]):
                raise CheckError(f"report {path} has {where}.{key} = {json.dumps(width[key])}, not a count")
        for key in FLAGS:
            if not isinstance(width[key], bool):
                raise CheckError(f"report {path} has {where}.{key} = {json.dumps(width[key])}, not true or false")
        if previous is not None and width["sites"] <= previous:
            raise CheckError(f"report {path} has search.widths not in ascending sites "
                             f"({previous} then {width['sites']})")
        previous = width["sites"]
    return widths


def open_ends(width):
    sites = width["sites"]
    ends = [f"{key}@{sites}" for key in OPEN_COUNTS if width[key] > 0]
    ends += [f"{name}@{sites}" for flag, name in OPEN_FLAGS if not width[flag]]
    return ends


def read_report(path):
    """Return the undecided steps, chosen width and open ends, or raise CheckError saying what is wrong."""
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

    if "width_sites" not in report:
        raise CheckError(f"report {path} has no width_sites")
    chosen = report["width_sites"]
    if not is_count(chosen):
        raise CheckError(f"report {path} has width_sites = {json.dumps(chosen)}, not a count")

    widths = read_widths(path, report)
    if not any(width["sites"] == chosen for width in widths):
        raise CheckError(f"report {path} has no search.widths entry at its width of {chosen} sites")
    ends = [end for width in widths if width["sites"] <= chosen for end in open_ends(width)]
    return steps, chosen, ends


def names_step(reason, step):
    # Match the step as a whole token, so that a reason naming total_hits>=11 does not count as naming
    # total_hits>=1. A trailing full stop or comma still ends the token.
    pattern = r"(?<!\w)" + re.escape(step) + r"(?!\w|\.\d)"
    return re.search(pattern, reason) is not None


def describe(steps, ends):
    parts = []
    if steps:
        parts.append(f"undecided steps {', '.join(steps)}")
    if ends:
        parts.append(f"open ends {', '.join(ends)}")
    return " and ".join(parts)


def check_cell(cell, reports, rows):
    """Return the success line for one cell, or raise CheckError naming what fails."""
    steps, chosen, ends = read_report(Path(reports) / f"{cell}.json")
    key = row_key(cell)
    reasons = rows.get(key, [])

    if len(reasons) > 1:
        raise CheckError(f"the pending file has {len(reasons)} rows keyed {key}, so the one to judge is unclear")

    if not steps and not ends:
        decided = f"every objective step and every open end at or below {chosen} sites"
        if reasons:
            raise CheckError(f"{decided} is decided, but the row {key} is still pending")
        return f"{cell}: {decided} decided"

    if not reasons:
        raise CheckError(f"{describe(steps, ends)} have no row keyed {key}")
    unnamed_steps = [step for step in steps if not names_step(reasons[0], step)]
    unnamed_ends = [end for end in ends if not names_step(reasons[0], end)]
    if unnamed_steps or unnamed_ends:
        raise CheckError(f"{describe(unnamed_steps, unnamed_ends)} are not named by the row {key}")
    return f"{cell}: {describe(steps, ends)} named by {key}"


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
