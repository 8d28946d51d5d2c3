#!/usr/bin/env python3
"""Run the generator over the benchmark circuits and their reordered copies, one at a time, and tabulate width,
effort and memory."""

import argparse
import concurrent.futures
import dataclasses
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

import reorder_circuit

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

# budgets of a circuit of up to BUDGET_DEVICES devices, reported but not enforced
BUDGET_DEVICES = 14
BUDGET_SECONDS = 60
BUDGET_MB = 1536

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
    "target (sites)",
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
    """Return [(cell, kit or None, width or None, target or None)] in the order of the list."""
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
        sites = {}
        for key in ("width", "target"):
            value = sites[key] = entry.get(key)
            if value is not None and (type(value) is not int or value < 1):
                raise BenchError(f"{path}: circuit {cell} has {key} {value!r}, not a positive whole number of sites")
        unknown = set(entry) - {"cell", "kit", "width", "target"}
        if unknown:
            raise BenchError(f"{path}: circuit {cell} has unknown keys {', '.join(sorted(unknown))}")
        listed.append((cell, kit, sites["width"], sites["target"]))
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


def chosen_width(report, previous=None, original=None):
    """The width routed at, or how the search ended, marked against the width routed at before if any, or for a
    copy against the width its original routed at."""
    if routed(report):
        sites = field(report, "width_sites")
        if previous is None or sites == previous:
            return str(sites)
        return f"{sites} ({'wider' if sites > previous else 'narrower'} than {previous})"

    widths = tried_widths(report)
    reach = f"widest tried {plural(widths[-1]['sites'], 'site')}" if widths else "no width tried"
    message = field(report, "message")
    text = f"{report['outcome']}: {message} ({reach})" if message else f"{report['outcome']} ({reach})"
    if previous is None:
        return text
    return f"{text} ({original} routed at {previous})" if original else f"{text} (routed at {previous} before)"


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


def copy_fault(copy, report, original, original_sites):
    """A line saying how a reordered copy fell behind its original, or None. A copy may come out one site wider,
    and nothing is asked of it when its original did not route (original_sites is None)."""
    if original_sites is None:
        return None
    if not routed(report):
        return (f"{copy} did not route ({report['outcome']}), where {original} routed at "
                f"{plural(original_sites, 'site')}")
    sites = field(report, "width_sites")
    if sites > original_sites + 1:
        return f"{copy} routed at {plural(sites, 'site')}, {sites - original_sites} wider than {original}"
    return None


def target_missed(cell, report, target):
    """A line for the targets missed when the circuit is wider than its target or did not route, or None."""
    if target is None:
        return None
    if not routed(report):
        return f"{cell}: {report['outcome']}, target {plural(target, 'site')}"
    sites = field(report, "width_sites")
    if sites > target:
        return f"{cell}: {plural(sites, 'site')}, target {target}"
    return None


def budget_missed(cell, report, run):
    """A line for the budgets missed when a circuit small enough to have a budget ran too long or too large."""
    devices = field(report, "devices")
    if type(devices) is not int:
        raise BenchError(f"devices is {devices!r}, not a whole number")
    seconds, megabytes = run["wall_seconds"], run["peak_kb"] / 1024
    if devices > BUDGET_DEVICES or (seconds <= BUDGET_SECONDS and megabytes <= BUDGET_MB):
        return None
    return f"{cell} ({plural(devices, 'device')}): {seconds:.1f} s, {megabytes:.0f} MB"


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


def circuit_row(cell, kit_width, report, run, previous=None, target=None, original=None):
    """Table cells of one circuit from its report and its measured run {wall_seconds, peak_kb}, with the width
    marked against the one it routed at before, or for a copy against its original's."""
    search = field(report, "search")
    placement_units, routing_units, largest_routing = resource_units(report)
    return [
        cell,
        str(field(report, "devices")),
        str(field(search, "lower_bound_columns", "search")),
        str(field(search, "lower_bound_sites", "search")),
        chosen_width(report, previous, original),
        "" if kit_width is None else str(kit_width),
        "" if target is None else str(target),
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


def listing(title, lines):
    if not lines:
        return f"{title}: none.\n"
    return f"{title}:\n\n" + "".join(f"- {line}\n" for line in lines)


def markdown_table(rows):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row in rows:
        lines.append("| " + " | ".join(table_cell(text) for text in row) + " |")
    return "\n".join(lines) + "\n"


COPIES_NOTE = ("Below each circuit are its copies from tools/reorder_circuit.py, CELL_rs with every series stack "
               "reversed and CELL_rl with the device lines reversed. A copy may come out one site wider than its "
               "original.\n")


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


@dataclasses.dataclass
class Entry:
    cell: str
    circuit: Path
    kit_width: int | None
    target: int | None
    width: int | None  # routed at in the last committed run; None for a copy
    original: str | None = None  # a copy's


@dataclasses.dataclass
class Run:
    """One generator run, with its report if it ended with one that held up, else what went wrong."""
    cell: str
    log: Path
    measured: dict | None = None  # wall_seconds, peak_kb
    report: dict | None = None
    error: str | None = None


@dataclasses.dataclass
class Assessment:
    row: list
    good: bool  # the run and its report held up
    sites: int | None = None  # routed at
    fault: str | None = None  # why the benchmark fails
    target: str | None = None
    budget: str | None = None


def bench_circuit(arguments, cell, circuit):
    """Run the generator on one circuit file and read its report."""
    out = arguments.out / cell
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    command = [
        str(arguments.generator), "--pdk-root", str(arguments.pdk_root), "--kit", KIT,
        "--template", str(arguments.template), "--rule-supplement", str(arguments.rule_supplement),
        "--circuit", str(circuit), "--cell", cell, "--out", str(out),
        "--rlimit", str(arguments.rlimit), "--search-rlimit", str(arguments.search_rlimit),
    ]
    log_path = out / "run.log"
    print(f"bench_generator: {cell}", file=sys.stderr, flush=True)
    try:
        code, measured = run_generator(command, log_path)
    except OSError as error:
        return Run(cell, log_path, error=f"cannot run {arguments.generator}: {error.strerror}")

    if code not in REPORTED_EXITS:
        message = last_error(log_path)
        said = f" ({message})" if message else ""
        return Run(cell, log_path, measured, error=f"generator {exit_text(code)}{said}, see {log_path}")
    try:
        report = read_report(out / "beset" / f"{cell}.json")
        if field(report, "cell") != cell:
            raise BenchError(f"the report is of cell {report['cell']!r}")
        if (code == EXIT_ROUTED) != routed(report):
            raise BenchError(f"generator {exit_text(code)} but the report says {report['outcome']!r}")
    except BenchError as error:
        return Run(cell, log_path, measured, error=f"{error}, see {log_path}")
    except (TypeError, ValueError, AttributeError) as error:
        return Run(cell, log_path, measured, error=f"report has a value of the wrong type ({error}), see {log_path}")
    return Run(cell, log_path, measured, report)


def assess(entry, run, original_sites=None):
    """Row and verdict of one run. A circuit is held to the width of its last committed run, a copy to the width
    its original routed at (original_sites, None if it did not)."""
    if run.error is not None:
        return Assessment(error_row(entry.cell, run.error, run.measured), False)
    report = run.report
    try:
        previous = entry.width if entry.original is None else original_sites
        row = circuit_row(entry.cell, entry.kit_width, report, run.measured, previous, entry.target, entry.original)
        if entry.original is None:
            fault = regression(entry.cell, report, previous)
        else:
            fault = copy_fault(entry.cell, report, entry.original, previous)
        return Assessment(row, True, field(report, "width_sites") if routed(report) else None, fault,
                          target_missed(entry.cell, report, entry.target),
                          budget_missed(entry.cell, report, run.measured))
    except BenchError as error:
        return Assessment(error_row(entry.cell, f"{error}, see {run.log}", run.measured), False)
    except (TypeError, ValueError, AttributeError) as error:
        message = f"report has a value of the wrong type ({error}), see {run.log}"
        return Assessment(error_row(entry.cell, message, run.measured), False)


def assess_all(entries, runs):
    """Assessments in the order of the entries, where each copy follows its original."""
    assessments, sites = [], {}
    for entry, run in zip(entries, runs):
        assessment = assess(entry, run, sites.get(entry.original))
        if entry.original is None:
            sites[entry.cell] = assessment.sites
        assessments.append(assessment)
    return assessments


def write_copies(circuits, cases):
    """Entries of the circuits, each followed by its reordered copies, which are written into cases."""
    shutil.rmtree(cases, ignore_errors=True)
    entries = []
    for cell, kit_width, width, target in circuits:
        circuit = CASES / f"{cell}.sp"
        entries.append(Entry(cell, circuit, kit_width, target, width))
        try:
            copies = reorder_circuit.write_copies(circuit, cell, cases)
        except reorder_circuit.ReorderError as error:
            raise BenchError(f"cannot write the reordered copies of {cell}: {error}") from None
        entries += [Entry(copy, path, kit_width, target, None, cell) for copy, path in copies]
    return entries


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

    # every input is checked and every copy written before the first run, which may take hours
    try:
        circuits = load_circuits(arguments.bench)
        site = site_width(arguments.template)
        lef = arguments.pdk_root / KIT / LEF_IN_KIT
        kit_widths = {cell: None if kit is None else kit_sites(lef, kit, site) for cell, kit, _, _ in circuits}
        for cell, _, _, _ in circuits:
            if not (CASES / f"{cell}.sp").is_file():
                raise BenchError(f"no circuit {CASES / cell}.sp")
        entries = write_copies([(cell, kit_widths[cell], width, target) for cell, _, width, target in circuits],
                               arguments.out / "cases")
        commit = generator_commit()
    except BenchError as error:
        print(f"bench_generator: {error}", file=sys.stderr)
        return 1

    # the rows keep the list's order whatever order the runs end in
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(lambda entry: bench_circuit(arguments, entry.cell, entry.circuit), entries))
    assessments = assess_all(entries, runs)
    failed = [entry.cell for entry, assessment in zip(entries, assessments) if not assessment.good]
    faults = [assessment.fault for assessment in assessments if assessment.fault]

    text = heading(arguments.rlimit, arguments.search_rlimit, commit, datetime.date.today().isoformat())
    text += f"Circuits run {arguments.jobs} at a time, each generator on one core.\n"
    text += COPIES_NOTE
    text += "\n" + markdown_table([assessment.row for assessment in assessments])
    text += "\n" + listing("Targets missed", [assessment.target for assessment in assessments if assessment.target])
    text += "\n" + listing(f"Budgets missed (circuits of up to {BUDGET_DEVICES} devices, {BUDGET_SECONDS} s and "
                           f"{BUDGET_MB} MB)", [assessment.budget for assessment in assessments if assessment.budget])
    print(text, end="")
    arguments.out.mkdir(parents=True, exist_ok=True)
    report_path = arguments.out / "generator.md"
    report_path.write_text(text)
    print(f"bench_generator: wrote {report_path}", file=sys.stderr)
    for line in faults:
        print(f"bench_generator: regression: {line}", file=sys.stderr)
    if failed:
        print(f"bench_generator: failed: {' '.join(failed)}", file=sys.stderr)
    return 1 if failed or faults else 0


if __name__ == "__main__":
    sys.exit(main())
