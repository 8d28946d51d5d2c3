"""One ngspice process in pipe mode, driven a command at a time, for searches that rerun one deck many times."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

from char.spice import spiceinit

# ngspice's words for a run that must not be used
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|could not find|unknown subckt|undefined (?:parameter|node)|singular matrix|"
                    r"\bfailed!", re.IGNORECASE | re.MULTILINE)
_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)", re.MULTILINE)
MARK = "@@beset-done@@"


class SpiceError(RuntimeError):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Session:
    """ngspice -p on one deck in its own folder. Every command's output is kept in the folder's log.

    A command whose output carries an ngspice error, or an ngspice that ends, raises SpiceError.
    """

    def __init__(self, folder, deck, pdk_root, program="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit(pdk_root))
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "ngspice.log", "w")
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([program, "-p", "deck.sp"], cwd=self.folder, env=env, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, bufsize=1)
        except OSError as error:
            self.log.close()
            raise SpiceError(f"cannot start {program}: {error}") from None
        self.command("echo start")

    def command(self, text):
        """Run one command and return what ngspice printed for it."""
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice in {self.folder} has ended (exit {self.process.returncode})")
        try:
            self.process.stdin.write(f"{text}\necho {MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice in {self.folder} has ended") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SpiceError(f"ngspice in {self.folder} ended during: {text}")
            if line.strip() == MARK:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(f"> {text}\n{output}")
        if found := _ERROR.search(output):
            raise SpiceError(f"ngspice in {self.folder}, on '{text}': {found.group(0).strip()}")
        return output

    def value(self, text, name):
        """The number that a command (meas, print) prints as 'name = number'."""
        output = self.command(text)
        found = [number for key, number in _VALUE.findall(output) if key.lower() == name.lower()]
        if len(found) != 1:
            raise SpiceError(f"ngspice in {self.folder}: '{text}' printed {len(found)} values of {name}")
        try:
            number = float(found[0])
        except ValueError:
            raise SpiceError(f"ngspice in {self.folder}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(number):
            raise SpiceError(f"ngspice in {self.folder}: {name} = {found[0]} is not finite")
        return number

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
