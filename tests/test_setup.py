# ==============================================================================
# test_setup.py  Makefile settings as a new user gives them
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(folder, *arguments):
    return subprocess.run(["make", "--no-print-directory", "-n", "-C", str(folder), *arguments],
                          capture_output=True, text=True)


@pytest.mark.parametrize("folder, target", [(ROOT, "block"), (ROOT / "flow", "central")])
@pytest.mark.parametrize("jobs", ["abc", "0", "-1", "2.5", ""])
def test_jobs_that_are_no_count_stop_make(folder, target, jobs):
    result = dry_run(folder, target, f"JOBS={jobs}")
    assert result.returncode != 0
    assert f"JOBS={jobs}: must be a whole number of cores, at least 1" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("folder, target", [(ROOT, "block"), (ROOT / "flow", "central")])
def test_jobs_of_one_core_is_taken(folder, target):
    result = dry_run(folder, target, "JOBS=1")
    assert result.returncode == 0, result.stderr
