"""`make` alone must build the netlists and run the typical pattern bench, as the README says."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(*goals):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    result = subprocess.run(["make", "-n", "-B", *goals], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_default_goal_runs_the_typical_pattern():
    lines = dry_run().splitlines()
    runs = [line for line in lines if "signoff sim signoff/hagstone.toml pattern --corner tt" in line]
    assert len(runs) == 1, "make alone does not run the typical pattern bench"
    # the figure is printed after the run
    after = lines[lines.index(runs[0]) + 1:]
    assert any("bit_errors" in line for line in after)


def test_default_goal_builds_the_netlists_first():
    lines = dry_run().splitlines()
    run = next(index for index, line in enumerate(lines) if "pattern --corner tt" in line)
    assert any("xschem" in line and "hc_senseamp.sch" in line for line in lines[:run])


def test_default_goal_is_all():
    assert dry_run() == dry_run("all")
