import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
RUNS = Path(__file__).parent.parent / "build" / "tests"


@pytest.fixture
def ngspice_case():
    """Runs a deck of tests/cases in build/tests and returns the path of the file it writes."""
    def run(deck, output):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        RUNS.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / deck, RUNS / deck)
        (RUNS / output).unlink(missing_ok=True)
        subprocess.run(["ngspice", "-b", deck], cwd=RUNS, check=True, capture_output=True)
        return RUNS / output
    return run
