import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


def imports_klayout(python):
    try:
        probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
    except (OSError, subprocess.TimeoutExpired):
        return False
    return probe.returncode == 0


@pytest.fixture(scope="session")
def klayout_python():
    """A python that imports klayout.db: $PYTHON_EXE first, then the one running pytest."""
    tried = []
    for python in (os.environ.get("PYTHON_EXE"), sys.executable):
        if python and python not in tried:
            tried.append(python)
            if imports_klayout(python):
                return python
    pytest.fail(f"no python with klayout.db (tried {', '.join(tried)})")


@pytest.fixture(scope="session")
def kdb():
    """klayout.db in the python running pytest, for reading GDS back."""
    try:
        import klayout.db
    except ImportError:
        pytest.fail(f"{sys.executable} cannot import klayout.db")
    return klayout.db


@pytest.fixture(scope="session")
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        pytest.fail("PDK_ROOT is not set")
    if not (Path(value) / KIT).is_dir():
        pytest.fail(f"no kit {KIT} under PDK_ROOT={value}")
    return Path(value)


@pytest.fixture(scope="session")
def run():
    # no time-out: the generator's own limits are counts (z3's rlimit), and CI bounds the whole run
    def run_command(command, env=None):
        result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True,
                                text=True, env=env)
        result.output = result.stdout + result.stderr
        return result

    return run_command
