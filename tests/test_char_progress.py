import argparse
import io
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from char import run, sizing, workers
from char.cells import ROOT

KEYS = [("tt", "brick7__inv_1", 0), ("tt", "brick7__inv_1", "leakage"),
        ("tt", "brick7__dly2_1", 0), ("tt", "brick7__dly2_1", "leakage"),
        ("ss", "brick7__inv_1", 0), ("ss", "brick7__inv_1", "leakage")]


def lines_of(order, spans=None):
    stream = io.StringIO()
    progress = run.Progress(KEYS, stream)
    for key in order:
        progress.finished(key, *(spans or {}).get(key, (0.0, 0.0)))
    return stream.getvalue().splitlines()


# progress lines

def test_count_reaches_the_total():
    assert lines_of(KEYS) == ["char tt 1/3 brick7__inv_1 0 s", "char tt 2/3 brick7__dly2_1 0 s",
                              "char ss 3/3 brick7__inv_1 0 s"]


def test_lines_follow_the_finishing_order():
    order = [KEYS[5], KEYS[3], KEYS[0], KEYS[4], KEYS[2], KEYS[1]]
    assert lines_of(order) == ["char ss 1/3 brick7__inv_1 0 s", "char tt 2/3 brick7__dly2_1 0 s",
                               "char tt 3/3 brick7__inv_1 0 s"]


def test_no_line_before_the_last_job_of_a_cell():
    assert lines_of(KEYS[:1] + KEYS[2:3] + KEYS[4:5]) == []


def test_time_runs_from_the_first_start_to_the_last_end():
    spans = {KEYS[0]: (100.0, 130.0), KEYS[1]: (90.0, 131.4)}
    assert lines_of(KEYS[:2], spans) == ["char tt 1/3 brick7__inv_1 41 s"]


def test_unknown_job_fails():
    with pytest.raises(ValueError, match="not expected"):
        lines_of([("ff", "brick7__inv_1", 0)])


def test_job_finishing_twice_fails():
    with pytest.raises(ValueError, match="finished twice"):
        lines_of([KEYS[0], KEYS[1], KEYS[0]])


# jobs on a pool

class Stream(io.StringIO):
    """Progress lines, with an event set once a given line is written."""

    def __init__(self, mark):
        super().__init__()
        self.mark = mark
        self.written = threading.Event()

    def write(self, text):
        size = super().write(text)
        if self.mark in text:
            self.written.set()
        return size


def job(value, gate=None):
    # the job submitted first waits until the other's line is out, so the finishing order needs no timing;
    # the wait is bounded only to keep a broken collect from hanging the tests
    if gate is not None and not gate.wait(60):
        raise TimeoutError("the other job's progress line never came")
    return run.timed(lambda: value)


def failing():
    raise ValueError("no value for dfall_0_0")


def test_collect_prints_in_the_finishing_order():
    stream = Stream("1/2")
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(job, "submitted first", stream.written)
        second = pool.submit(job, "submitted second")
        jobs = {("tt", "brick7__inv_1", 0): first, ("tt", "brick7__dly2_1", 0): second}
        results = run.collect(jobs, run.Progress(jobs, stream))
    assert results == {("tt", "brick7__inv_1", 0): "submitted first", ("tt", "brick7__dly2_1", 0): "submitted second"}
    assert [line.split()[:4] for line in stream.getvalue().splitlines()] == [
        ["char", "tt", "1/2", "brick7__dly2_1"], ["char", "tt", "2/2", "brick7__inv_1"]]


def test_collect_fails_on_a_failed_job():
    with ThreadPoolExecutor(max_workers=1) as pool:
        jobs = {("tt", "brick7__inv_1", 0): pool.submit(run.timed, failing)}
        with pytest.raises(ValueError, match="dfall_0_0"):
            run.collect(jobs, run.Progress(jobs, io.StringIO()))


# jobs

@pytest.mark.parametrize("text, count", [("1", 1), ("2", 2), (" 16 ", 16)])
def test_jobs_of_a_whole_number(text, count):
    assert workers.count(text) == count


@pytest.mark.parametrize("text", ["0", "-1", "2.5", "two", "", "2 3", "+2"])
def test_jobs_other_than_a_whole_number_fail(text):
    with pytest.raises(argparse.ArgumentTypeError, match="whole number of at least 1"):
        workers.count(text)


def test_jobs_default_to_the_cores():
    assert workers.cores() >= 1


@pytest.mark.parametrize("main, arguments", [
    (run.main, ["brick7__inv_1"]),
    (sizing.main, ["--drive", "1", "--targets", "615", "850", "1400", "2040"]),
])
@pytest.mark.parametrize("jobs", ["0", "x"])
def test_bad_jobs_exit_2(main, arguments, jobs):
    with pytest.raises(SystemExit) as stop:
        main(["--jobs", jobs] + arguments)
    assert stop.value.code == 2


def test_bad_jobs_from_the_command_line_exit_2():
    done = subprocess.run([sys.executable, "-m", "char.run", "--jobs", "0", "brick7__inv_1"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "whole number of at least 1" in done.stderr


@pytest.mark.parametrize("jobs, passed", [("JOBS=2", "-m char.run --jobs '2' brick7__inv_1"),
                                          ("JOBS=", "-m char.run brick7__inv_1")])
def test_make_passes_jobs(jobs, passed):
    # a make above pytest must not pass its own flags or JOBS down
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "JOBS")}
    done = subprocess.run(["make", "-n", "-B", "char", jobs], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert passed in " ".join(done.stdout.split())
