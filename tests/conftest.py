# ----------------------------------------------------------------------------
# conftest.py  ngspice runs of the test decks
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# ---------------------------------------------------------------- simulation

@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Runs tests/cases/NAME.sp once per session and gives its run folder.

    Tests that alter the raw files must work on a copy (see copy_run).
    """
    ngspice = shutil.which("ngspice")
    folders = {}

    def run(name):
        if ngspice is None:
            pytest.fail("ngspice is not on PATH")
        if name not in folders:
            folder = tmp_path_factory.mktemp(name)
            result = subprocess.run([ngspice, "-b", str(CASES / f"{name}.sp")], cwd=folder,
                                    capture_output=True, text=True)
            (folder / "ngspice.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                pytest.fail(f"ngspice failed on {name}.sp:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
            folders[name] = folder
        return folders[name]

    return run


@pytest.fixture
def copy_run(simulate, tmp_path):
    """A private copy of a deck's run folder."""
    def copy(name):
        target = tmp_path / name
        shutil.copytree(simulate(name), target)
        return target

    return copy


# ---------------------------------------------------------------- post scripts

@pytest.fixture
def post():
    """Runs python -m nookcoil.post, with its name = number lines in .figures."""
    def run(*arguments):
        result = subprocess.run([sys.executable, "-m", "nookcoil.post", *map(str, arguments)],
                                cwd=ROOT, capture_output=True, text=True)
        result.figures = {}
        for line in result.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                result.figures[name] = float(value)
        return result

    return run
