# ==============================================================================
# command.py  Arguments, errors and progress of the vorsa commands
# ==============================================================================

import argparse
import csv
import multiprocessing
import os
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGS = ROOT / "build" / "logs"
JOBS_VARIABLE = "VORSA_JOBS"
PROGRESS_LINES = 10


def shown(path):
    """A path relative to the working folder where it lies below it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message} (see {self.prog} --help)\n")


def jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def job_limit():
    """Largest pool that VORSA_JOBS (set by the Makefile from JOBS) allows, or None."""
    text = os.environ.get(JOBS_VARIABLE, "").strip()
    if not text:
        return None
    try:
        return jobs(text)
    except argparse.ArgumentTypeError as error:
        raise ValueError(f"{JOBS_VARIABLE}={text}: {error}") from None


def pool_size(asked):
    """Processes for a pool: --jobs if given, never above VORSA_JOBS, else every core."""
    limit = job_limit()
    if asked is None:
        return limit or os.cpu_count() or 1
    return min(asked, limit) if limit else asked


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def fail(prog, error):
    """One line on stderr and exit status 1; a longer message is kept in build/logs."""
    text = str(error).strip() or type(error).__name__
    first, _, rest = text.partition("\n")
    if rest.strip():
        log = LOGS / f"{prog.replace(' ', '_')}.log"
        try:
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(text + "\n")
            first += f" (whole message in {shown(log)})"
        except OSError:
            pass
    print(f"{prog}: {first}", file=sys.stderr, flush=True)
    return 1


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

class Progress:
    """Runs done of runs planned on stderr, about every tenth of the total and at the end."""

    def __init__(self, label, total, where=None, stream=None):
        self.label = label
        self.total = total
        self.where = where
        self.stream = stream
        self.done = 0

    def add(self, runs=1):
        if self.total <= 0:
            return
        before = self.done * PROGRESS_LINES // self.total
        self.done += runs
        if self.done >= self.total:
            place = f" in {shown(self.where)}" if self.where else ""
            self.show(f"{self.label}: {self.total} of {self.total} runs{place}")
        elif self.done * PROGRESS_LINES // self.total > before:
            self.show(f"{self.label}: {self.done} of {self.total} runs")

    def show(self, line):
        print(line, file=self.stream or sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Pools
# ------------------------------------------------------------------------------

def numbered(function, item):
    index, job = item
    return index, function(job)


def run_pool(function, jobs, processes, progress, sizes=None):
    """Results in job order; each job adds its count of runs to progress as it ends."""
    sizes = sizes or [1] * len(jobs)
    results = [None] * len(jobs)
    if processes == 1 or len(jobs) <= 1:
        for index, job in enumerate(jobs):
            results[index] = function(job)
            progress.add(sizes[index])
        return results
    with multiprocessing.Pool(min(processes, len(jobs))) as pool:
        for index, result in pool.imap_unordered(partial(numbered, function), enumerate(jobs), chunksize=1):
            results[index] = result
            progress.add(sizes[index])
    return results


def write_csv(path, header, rows):
    """A CSV file with its header, in a folder made if needed."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
