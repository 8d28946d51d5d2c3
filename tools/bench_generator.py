#!/usr/bin/env python3
"""Run the generator over the benchmark circuits, one at a time, and tabulate width, effort and memory."""

import argparse
import concurrent.futures
import datetime
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "generator"
DEFAULT_BENCH = CASES / "bench.toml"
DEFAULT_GENERATOR = ROOT / "build" / "cmake" / "beset"
DEFAULT_TEMPLATE = ROOT / "tech" / "template.toml"
DEFAULT_RULE_SUPPLEMENT = ROOT / "tech" / "rules_supplement.toml"
DEFAULT_OUT = ROOT / "build" / "bench"
KIT = "ihp-sg13g2"
LEF_IN_KIT = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

DEFAULT_RLIMIT = 250_000_000
DEFAULT_SEARCH_RLIMIT = 2_000_000_000

# exit codes after which the generator has written its report
EXIT_ROUTED = 0
EXIT_NO_ROUTE = 1
EXIT_UNDECIDED = 3
REPORTED_EXITS = (EXIT_ROUTED, EXIT_NO_ROUTE, EXIT_UNDECIDED)

OUTCOMES = ("routed", "no route", "undecided", "search budget spent")

# z3 cores: SMT for placement, SAT over finite domains for routing
CORES = ("smt", "sat")

COLUMNS = [
    "circuit",
    "devices",
    "column lower bound",
    "lower-bound sites",
    "width (sites)",
    "kit width (sites)",
    "narrower widths",
    "layouts at the chosen width",
    "undecided steps",
    "placement units (SMT)",
    "routing units (SAT)",
    "largest routing check",
    "wall time (s)",
    "peak memory (MB)",
    "weakest pin hit points",
    "Metal2 tracks used",
]


class BenchError(Exception):
    pass


# inputs

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} is not valid TOML: {error}") from error


def load_circuits(path):
    """Return [(cell, kit or None, width or None)] in the order of the list."""
    circuits = load_toml(path).get("circuit")
    if not isinstance(circuits, list) or not circuits:
        raise BenchError(f"{path} lists no [[circuit]]")

    listed = []
    for number, entry in enumerate(circuits, 1):
        cell = entry.get("cell")
        kit = entry.get("kit")
        if not isinstance(cell, str) or not cell:
            raise BenchError(f"{path}: circuit {number} has no cell name")
        if kit is not None and (not isinstance(kit, str) or not kit):
            raise BenchError(f"{path}: circuit {cell} has a kit that is not a cell name")
        width = entry.get("width")
        if width is not None and (type(width) is not int or width < 1):
            raise BenchError(f"{path}: circuit {cell} has width {width!r}, not a positive whole number of sites")
        unknown = set(entry) - {"cell", "kit", "width"}
        if unknown:
            raise BenchError(f"{path}: circuit {cell} has unknown keys {', '.join(sorted(unknown))}")
        listed.append((cell, kit, width))
    return listed


def site_width(template_path):
    value = load_toml(template_path).get("cell", {}).get("site_width")
    if not isinstance(value, (int, float)) or value <= 0:
        raise BenchError(f"{template_path} has no positive site_width under [cell]")
    return value


def macro_width(lef_text, macro):
    """Width in um from the SIZE of one MACRO of a LEF."""
    inside = False
    for line in lef_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:2] == ["END", macro]:
            break
        elif inside and words[0] == "SIZE":
            match = re.fullmatch(r"SIZE\s+(\d*\.?\d+)\s+BY\s+(\d*\.?\d+)\s*;", line.strip())
            if not match:
                raise BenchError(f"MACRO {macro}: cannot read {line.strip()!r}")
            return float(match.group(1))
    if inside:
        raise BenchError(f"MACRO {macro} has no SIZE")
    raise BenchError(f"no MACRO {macro} in the kit LEF")


def kit_sites(lef_path, macro, site):
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {lef_path}: {error.strerror}") from error
    width = macro_width(text, macro)
    sites = round(width / site)
    if abs(sites * site - width) > 1e-6:
        raise BenchError(f"MACRO {macro} is {width} um wide, not a whole number of {site} um sites")
    return sites


def read_report(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"no report {path}") from None
    except OSError as error:
        raise BenchError(f"cannot read report {path}: {error.strerror}") from error
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"report {path} is not JSON: {error}") from error
    if not isinstance(report, dict):
        raise BenchError(f"report {path} is not a JSON object")
    return report


# table

def field(table, key, where="report"):
    if not isinstance(table, dict) or key not in table:
        raise BenchError(f"{where} lacks {key!r}")
    return table[key]


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def proved_unroutable(width):
    return (field(width, "routed", "width") == 0 and field(width, "undecided", "width") == 0
            and field(width, "all_placements_tried", "width") is True
            and field(width, "all_origins_tried", "width") is True)


def width_note(width):
    """'proved unroutable', or what was tried at this width and what was not."""
    if proved_unroutable(width):
        return "proved unroutable"

    # origins_tried counts the layouts routed, over every placement at this width
    tried = (f"{plural(field(width, 'origins_tried', 'width'), 'layout')} of "
             f"{plural(field(width, 'placements_tried', 'width'), 'placement')}")
    counts = {name: field(width, name, "width") for name in ("routed", "unroutable", "undecided")}
    if counts["routed"] == 0 and counts["undecided"] == 0:
        note = f"{tried} unroutable"
    else:
        note = f"{tried}: " + ", ".join(f"{count} {name}" for name, count in counts.items() if count)

    untried = [name for name, key in (("placements", "all_placements_tried"), ("origins", "all_origins_tried"))
               if not field(width, key, "width")]
    if untried:
        note += f", further {' and '.join(untried)} not tried"
    return note


def tried_widths(report):
    widths = field(field(report, "search"), "widths", "search")
    if not isinstance(widths, list):
        raise BenchError("search.widths is not a list")
    sites = [field(width, "sites", "width") for width in widths]
    if sites != sorted(set(sites)):
        raise BenchError(f"search.widths is not in ascending order of sites: {sites}")
    return widths


def routed(report):
    outcome = field(report, "outcome")
    if outcome not in OUTCOMES:
        raise BenchError(f"unknown outcome {outcome!r}")
    return outcome == "routed"


def narrower_widths(report):
    """Each width below the chosen one, or every width tried when none routed, with its note."""
    widths = tried_widths(report)
    if routed(report):
        chosen = field(report, "width_sites")
        widths = [width for width in widths if width["sites"] < chosen]
    return "; ".join(f"{width['sites']}: {width_note(width)}" for width in widths)


def chosen_width(report, previous=None):
    """The width routed at, or how the search ended, marked against the width routed at before if any."""
    if routed(report):
        sites = field(report, "width_sites")
        if previous is None or sites == previous:
            return str(sites)
        return f"{sites} ({'wider' if sites > previous else 'narrower'} than {previous})"

    widths = tried_widths(report)
    reach = f"widest tried {plural(widths[-1]['sites'], 'site')}" if widths else "no width tried"
    message = field(report, "message")
    text = f"{report['outcome']}: {message} ({reach})" if message else f"{report['outcome']} ({reach})"
    return text if previous is None else f"{text} (routed at {previous} before)"


def regression(cell, report, previous):
    """A line saying how the circuit fell behind the width routed at before, or None."""
    if previous is None:
        return None
    if not routed(report):
        return f"{cell} did not route ({report['outcome']}), routed at {plural(previous, 'site')} before"
    sites = field(report, "width_sites")
    if sites > previous:
        return f"{cell} routed at {plural(sites, 'site')}, wider than {previous}"
    return None


def chosen_width_layouts(report):
    """What came of the layouts at the chosen width: routed (the first routing and any that beat it), unroutable,
    undecided, shown unable to beat the routing in hand, not compared with it for the budget, wider, and left
    untried after the unroutable limit; blank if not routed."""
    if not routed(report):
        return ""
    chosen = field(report, "width_sites")
    widths = [width for width in tried_widths(report) if width["sites"] == chosen]
    if not widths:
        raise BenchError(f"search.widths has no record of the chosen width {chosen}")
    names = (("routed", "routed"), ("unroutable", "unroutable"), ("undecided", "undecided"),
             ("not_better", "not better"), ("not_compared", "not compared"), ("wider", "wider"),
             ("untried", "untried"))
    counts = [(field(widths[0], key, "width"), text) for key, text in names]
    return ", ".join(f"{count} {text}" for count, text in counts if count)


def undecided_steps(report):
    """How many improvements of the chosen routing were left undecided; blank if not routed."""
    if not routed(report):
        return ""
    steps = field(report, "undecided_steps")
    if not isinstance(steps, list):
        raise BenchError("undecided_steps is not a list")
    return str(len(steps))


def resource_units(report):
    """Units spent by placement on the SMT core, units spent by routing on the SAT core, and the
    largest routing check, or None when there was none. The two cores count different units, so
    their sums are never added together."""
    solves = field(report, "solves")
    if not isinstance(solves, list):
        raise BenchError("solves is not a list")
    used = {core: [] for core in CORES}
    for solve in solves:
        core = field(solve, "core", "solve")
        if core not in CORES:
            raise BenchError(f"solve has 'core' {core!r}, not one of {', '.join(map(repr, CORES))}")
        used[core].append(field(solve, "rlimit_used", "solve"))
    return sum(used["smt"]), sum(used["sat"]), max(used["sat"], default=None)


def weakest_pin(report):
    """'COUNT (PIN)' for the pin with the fewest hit points; blank if not routed."""
    if not routed(report):
        return ""
    hit_points = field(report, "hit_points")
    if not isinstance(hit_points, dict) or not hit_points:
        raise BenchError("routed report has no hit points")
    pin = min(sorted(hit_points), key=lambda name: hit_points[name])
    return f"{hit_points[pin]} ({pin})"


def metal2_tracks(report):
    if not routed(report):
        return ""
    return str(len(field(report, "metal2_tracks_used")))


def circuit_row(cell, kit_width, report, run, previous=None):
    """Table cells of one circuit from its report and its measured run {wall_seconds, peak_kb}, with the width
    marked against the one it routed at before."""
    search = field(report, "search")
    placement_units, routing_units, largest_routing = resource_units(report)
    return [
        cell,
        str(field(report, "devices")),
        str(field(search, "lower_bound_columns", "search")),
        str(field(search, "lower_bound_sites", "search")),
        chosen_width(report, previous),
        "" if kit_width is None else str(kit_width),
        narrower_widths(report),
        chosen_width_layouts(report),
        undecided_steps(report),
        f"{placement_units:,}",
        f"{routing_units:,}",
        "" if largest_routing is None else f"{largest_routing:,}",
        f"{run['wall_seconds']:.1f}",
        f"{run['peak_kb'] / 1024:.0f}",
        weakest_pin(report),
        metal2_tracks(report),
    ]


def error_row(cell, message, run=None):
    row = [cell, f"error: {message}"] + [""] * (len(COLUMNS) - 2)
    if run is not None:
        row[COLUMNS.index("wall time (s)")] = f"{run['wall_seconds']:.1f}"
        row[COLUMNS.index("peak memory (MB)")] = f"{run['peak_kb'] / 1024:.0f}"
    return row


def table_cell(text):
    return " ".join(text.split()).replace("|", "\\|")


def markdown_table(rows):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row in rows:
        lines.append("| " + " | ".join(table_cell(text) for text in row) + " |")
    return "\n".join(lines) + "\n"


def heading(rlimit, search_rlimit, commit, day):
    return (f"Generated by tools/bench_generator.py with rlimit {rlimit:,} per check and search rlimit "
            f"{search_rlimit:,}, generator at commit {commit}, {day}.\n")


# runs

def generator_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"cannot read the git commit: {error}") from error
    return f"{head} + changes" if status.strip() else head


def exit_text(code):
    if code < 0:
        try:
            return f"killed by {signal.Signals(-code).name}"
        except ValueError:
            return f"killed by signal {-code}"
    return f"exit {code}"


def last_error(log_path):
    """The generator's last 'beset: ' message in a log, or blank."""
    try:
        lines = Path(log_path).read_text(errors="replace").splitlines()
    except OSError:
        return ""
    return next((line.strip() for line in reversed(lines) if line.startswith("beset: ")), "")


def run_generator(command, log_path):
    """Run one generator to its end; return its exit code, wall time and its own peak memory."""
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, {"wall_seconds": wall, "peak_kb": usage.ru_maxrss}


def bench_circuit(arguments, cell, kit_width, previous):
    """One table row, whether the circuit's run and report held up, and its regression line or None."""
    out = arguments.out / cell
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    command = [
        str(arguments.generator), "--pdk-root", str(arguments.pdk_root), "--kit", KIT,
        "--template", str(arguments.template), "--rule-supplement", str(arguments.rule_supplement),
        "--circuit", str(CASES / f"{cell}.sp"), "--cell", cell, "--out", str(out),
        "--rlimit", str(arguments.rlimit), "--search-rlimit", str(arguments.search_rlimit),
    ]
    log_path = out / "run.log"
    print(f"bench_generator: {cell}", file=sys.stderr, flush=True)
    try:
        code, run = run_generator(command, log_path)
    except OSError as error:
        return error_row(cell, f"cannot run {arguments.generator}: {error.strerror}"), False, None

    if code not in REPORTED_EXITS:
        message = last_error(log_path)
        said = f" ({message})" if message else ""
        return error_row(cell, f"generator {exit_text(code)}{said}, see {log_path}", run), False, None
    try:
        report = read_report(out / "beset" / f"{cell}.json")
        row = circuit_row(cell, kit_width, report, run, previous)
        if field(report, "cell") != cell:
            raise BenchError(f"the report is of cell {report['cell']!r}")
        if (code == EXIT_ROUTED) != routed(report):
            raise BenchError(f"generator {exit_text(code)} but the report says {report['outcome']!r}")
        fallen = regression(cell, report, previous)
    except BenchError as error:
        return error_row(cell, f"{error}, see {log_path}", run), False, None
    except (TypeError, ValueError, AttributeError) as error:
        return error_row(cell, f"report has a value of the wrong type ({error}), see {log_path}", run), False, None
    return row, True, fallen


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--generator", type=Path, default=DEFAULT_GENERATOR)
    parser.add_argument("--bench", type=Path, default=DEFAULT_BENCH)
    parser.add_argument("--template", type=Path, default=DEFAULT_TEMPLATE)
    parser.add_argument("--rule-supplement", type=Path, default=DEFAULT_RULE_SUPPLEMENT)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--rlimit", type=int, default=DEFAULT_RLIMIT)
    parser.add_argument("--search-rlimit", type=int, default=DEFAULT_SEARCH_RLIMIT)
    parser.add_argument("--jobs", type=int, default=1, help="circuits run at once, each on one core")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.pdk_root is None:
        parser.error("no --pdk-root and PDK_ROOT is not set")
    for name in ("generator", "bench", "template", "rule_supplement", "out"):
        setattr(arguments, name, getattr(arguments, name).resolve())
    return arguments


def main():
    arguments = parse_arguments()

    # every input is checked before the first run, which may take hours
    try:
        circuits = load_circuits(arguments.bench)
        site = site_width(arguments.template)
        lef = arguments.pdk_root / KIT / LEF_IN_KIT
        kit_widths = {cell: None if kit is None else kit_sites(lef, kit, site) for cell, kit, _ in circuits}
        for cell, _, _ in circuits:
            if not (CASES / f"{cell}.sp").is_file():
                raise BenchError(f"no circuit {CASES / cell}.sp")
        commit = generator_commit()
    except BenchError as error:
        print(f"bench_generator: {error}", file=sys.stderr)
        return 1

    # the rows keep the list's order whatever order the runs end in
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda entry: bench_circuit(arguments, entry[0], kit_widths[entry[0]], entry[2]),
                                circuits))
    rows = [row for row, _, _ in results]
    failed = [cell for (cell, _, _), (_, good, _) in zip(circuits, results) if not good]
    regressions = [line for _, _, line in results if line]

    text = heading(arguments.rlimit, arguments.search_rlimit, commit, datetime.date.today().isoformat())
    text += f"Circuits run {arguments.jobs} at a time, each generator on one core.\n" 
    text += "\n" + markdown_table(rows)
    print(text, end="")
    arguments.out.mkdir(parents=True, exist_ok=True)
    report_path = arguments.out / "generator.md"
    report_path.write_text(text)
    print(f"bench_generator: wrote {report_path}", file=sys.stderr)
    for line in regressions:
        print(f"bench_generator: regression: {line}", file=sys.stderr)
    if failed:
        print(f"bench_generator: failed: {' '.join(failed)}", file=sys.stderr)
    return 1 if failed or regressions else 0


if __name__ == "__main__":
    sys.exit(main())
