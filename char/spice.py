"""ngspice in batch mode: one run per folder, one thread per run."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# lines of an ngspice log that void its results
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|could not find|unknown subckt|undefined (?:parameter|node)|singular matrix",
                    re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def kit_root(pdk_root):
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise SpiceError(f"no kit {KIT} under {pdk_root}")
    return root


def model_lines(pdk_root, corner):
    library = kit_root(pdk_root) / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not library.is_file():
        raise SpiceError(f"no model library {library}")
    return [f".lib {library} mos_{corner.process}", f".temp {corner.temp:g}"]


def spiceinit(pdk_root):
    osdi = sorted((kit_root(pdk_root) / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"no compiled device models in {kit_root(pdk_root)}/libs.tech/ngspice/osdi")
    return "\n".join(["set num_threads=1", *(f"osdi {path}" for path in osdi)]) + "\n"


def run(folder, deck, pdk_root):
    """Run one deck in its own folder. Returns the log text; an error in the log or a non-zero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    found = _ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return log


def read_table(path, columns):
    """The columns that wrdata wrote with wr_singlescale and wr_vecnames, as {name: [values]}.

    The header must name exactly the expected columns, after 'time'. A missing or empty file, a short or
    extra row, a value that is not a finite number, or time that does not increase raises SpiceError.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise SpiceError(f"{path} is empty")
    header = [name.lower() for name in rows[0]]
    wanted = ["time", *(name.lower() for name in columns)]
    if header != wanted:
        raise SpiceError(f"{path}: columns {' '.join(header)}, expected {' '.join(wanted)}")
    if len(rows) < 3:
        raise SpiceError(f"{path} holds {len(rows) - 1} rows of data")
    table = {name: [] for name in wanted}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(wanted):
            raise SpiceError(f"{path} line {number}: {len(row)} values, expected {len(wanted)}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise SpiceError(f"{path} line {number}: not a number in {' '.join(row)}") from None
        if not all(map(math.isfinite, values)):
            raise SpiceError(f"{path} line {number}: a value is not finite")
        for name, value in zip(wanted, values):
            table[name].append(value)
    times = table["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError(f"{path}: time does not increase")
    return table
