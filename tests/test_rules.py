import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

# The venv's Python may lack klayout, so the scripts run under the one that has it.
PYTHON = os.environ.get("PYTHON_EXE") or "/usr/bin/python3"

FAILING = ["lu_far", "lu_partly_far", "m2_wide_close", "m3_close", "m1_close", "tm2_close", "only_well"]
PASSING = ["lu_near", "lu_in_well", "m2_wide_apart", "m2_wide_short_run", "m3_apart", "tm2_apart"]


def run(*args):
    return subprocess.run([PYTHON, *map(str, args)], cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_klayout_is_there():
    found = run("-c", "import klayout.db")
    assert found.returncode == 0, f"{PYTHON} cannot import klayout: {found.stderr}"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_cases")
    made = run(ROOT / "tests" / "cases" / "rules_cases.py", folder)
    assert made.returncode == 0, made.stderr
    return folder


@pytest.mark.parametrize("name", FAILING)
def test_planted_case_fails(cases, name):
    result = run(RULES, cases / f"{name}.gds")
    assert result.returncode == 1, result.stdout + result.stderr


@pytest.mark.parametrize("name", PASSING)
def test_case_inside_the_rules_passes(cases, name):
    result = run(RULES, cases / f"{name}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 violations" in result.stdout


def test_far_n_plus_is_reported(cases):
    result = run(RULES, cases / "lu_far.gds")
    assert "LU.b" in result.stdout and "(26.000, 0.000; 28.000, 2.000)" in result.stdout


def test_close_wide_metal2_is_reported(cases):
    result = run(RULES, cases / "m2_wide_close.gds")
    assert "metal2: 0.300 um" in result.stdout and "0.6 um is needed" in result.stdout


def test_unreadable_file_fails(tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_text("not a layout")
    assert run(RULES, broken).returncode != 0
    assert run(RULES, tmp_path / "missing.gds").returncode != 0


def test_drawn_core_passes(tmp_path):
    gds = tmp_path / "aalder_rect.gds"
    made = run(ROOT / "layout" / "aalder_rect.py", gds)
    assert made.returncode == 0, made.stderr
    result = run(RULES, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2 N+ areas" in result.stdout
