"""Worker pool tests"""

import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from futlib import extract, montecarlo, workers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "workers"
DRIVER = CASES / "driver.py"
CELL = "sky130_fd_sc_hd__stub_1"
JOBS = 2

# Polls of the driver and its processes: the start includes the import of futlib
POLL_SECONDS = 0.1
START_POLLS = 300
END_POLLS = 100


def progress(message):
    print(f"[workers] {message}")


def alive(pid):
    """True while the process runs, counting a zombie as ended."""
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"


def poll(condition, polls):
    for _ in range(polls):
        if condition():
            return True
        time.sleep(POLL_SECONDS)
    return condition()


class StubRun:
    """The driver over stub decks in its own session, and the stub ngspice runs it logged."""

    def __init__(self, folder):
        self.folder = folder
        self.log = folder / "stubs.log"
        self.driver = None

    def start(self, *kinds, mode="stub", jobs=JOBS):
        env = dict(os.environ, PATH=f"{CASES}{os.pathsep}{os.environ.get('PATH', '')}",
                   FUTLIB_STUB_LOG=str(self.log), PYTHONPATH=str(ROOT))
        self.stdout = open(self.folder / "driver.out", "w")
        self.stderr = open(self.folder / "driver.err", "w")
        command = [sys.executable, str(DRIVER), mode, str(self.folder / "build"), *kinds]
        self.driver = subprocess.Popen(command, env=env, stdout=self.stdout, stderr=self.stderr,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
        progress(f"driver {self.driver.pid} started on {' '.join(kinds)}")
        return self.driver

    def stubs(self):
        """(pid, worker pid, deck) of every stub ngspice started so far."""
        if not self.log.is_file():
            return []
        rows = [line.split() for line in self.log.read_text().splitlines()]
        return [(int(pid), int(parent), deck) for pid, parent, deck in rows]

    def sleeping(self):
        return [row for row in self.stubs() if row[2].startswith("sleep")]

    def wait_for_sleepers(self, count):
        started = poll(lambda: len(self.sleeping()) >= count or self.driver.poll() is not None, START_POLLS)
        progress(f"stubs started: {self.stubs()}")
        assert started and len(self.sleeping()) >= count, f"{count} sleeping stubs never started"

    def ended(self):
        return self.driver.poll() is not None

    def errors(self):
        self.stderr.flush()
        return (self.folder / "driver.err").read_text()

    def stop(self):
        # End whatever a failed test left behind, by the ids this test started
        if self.driver is None:
            return
        try:
            os.killpg(self.driver.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        for pid, parent, _ in self.stubs():
            for number in (parent, pid):
                try:
                    os.kill(number, signal.SIGKILL)
                except ProcessLookupError:
                    pass
        self.driver.wait()
        self.stdout.close()
        self.stderr.close()


@pytest.fixture
def stub_run(tmp_path):
    run = StubRun(tmp_path)
    yield run
    run.stop()


# Ctrl-C, parent death and the first failure

def test_interrupt_cancels_queue_and_ends_workers(stub_run):
    kinds = ["quick", "quick", "sleep", "sleep", "sleep", "sleep"]
    driver = stub_run.start(*kinds)
    stub_run.wait_for_sleepers(JOBS)

    # Send Ctrl-C to the whole session, as a terminal does
    os.killpg(driver.pid, signal.SIGINT)
    ended = poll(stub_run.ended, END_POLLS)
    stderr = stub_run.errors()
    progress(f"driver exit {driver.poll()}, stderr {stderr!r}")
    assert ended, f"driver still running {END_POLLS} polls after Ctrl-C"
    assert driver.returncode == 130
    assert "Traceback" not in stderr
    lines = stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("futlib: ")
    assert f"2 of {len(kinds)} samples of {CELL} finished" in lines[0] and "rerun" in lines[0]

    # Check every stub and worker ended and no queued sample started
    stubs = stub_run.stubs()
    pids = {pid for pid, _, _ in stubs} | {parent for _, parent, _ in stubs}
    assert poll(lambda: not any(alive(pid) for pid in pids), END_POLLS), \
        f"still alive: {sorted(pid for pid in pids if alive(pid))}"
    progress(f"{len(stub_run.sleeping())} sleeping stubs started, all ended")
    assert len(stub_run.sleeping()) == JOBS


@pytest.mark.parametrize("name", ["SIGKILL", "SIGTERM"])
def test_workers_end_with_parent(stub_run, name):
    driver = stub_run.start("sleep", "sleep", "sleep", "sleep")
    stub_run.wait_for_sleepers(JOBS)
    stubs = stub_run.stubs()
    pids = {pid for pid, _, _ in stubs} | {parent for _, parent, _ in stubs}
    progress(f"workers {sorted({parent for _, parent, _ in stubs})}, stubs {sorted(pid for pid, _, _ in stubs)}")

    # Kill the driver alone and watch its workers and their stubs
    os.kill(driver.pid, getattr(signal, name))
    assert poll(stub_run.ended, END_POLLS)
    assert poll(lambda: not any(alive(pid) for pid in pids), END_POLLS), \
        f"still alive {END_POLLS} polls after {name}: {sorted(pid for pid in pids if alive(pid))}"
    progress(f"{name}: {len(pids)} workers and stubs ended")
    assert len(stub_run.stubs()) == JOBS


def test_first_failure_stops_pool(stub_run):
    driver = stub_run.start("sleep", "fail", "sleep", "sleep", "sleep")
    assert poll(lambda: stub_run.ended() or len(stub_run.stubs()) >= JOBS, START_POLLS), "stubs never started"
    ended = poll(stub_run.ended, END_POLLS)
    stderr = stub_run.errors()
    progress(f"driver exit {driver.poll()}, stderr {stderr!r}")
    assert ended, f"driver still running {END_POLLS} polls after the failure"
    assert driver.returncode == 1

    # Check the error names the failing deck
    failing = stub_run.folder / "build" / "runs" / CELL / "s001" / "fail.sp"
    lines = stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("futlib: ") and str(failing) in lines[0]

    # Check the sleeping stub ended and the later samples never started
    stubs = stub_run.stubs()
    progress(f"stubs started: {stubs}")
    assert sorted(deck for _, _, deck in stubs) == ["fail.sp", "sleep.sp"]
    pids = {pid for pid, _, _ in stubs} | {parent for _, parent, _ in stubs}
    assert poll(lambda: not any(alive(pid) for pid in pids), END_POLLS)
    assert not (stub_run.folder / "build" / "runs" / CELL / "s002").exists()


# Worker counts

def test_zero_jobs_refused(tmp_path):
    calls = {
        "run_samples": lambda: montecarlo.run_samples({"name": CELL}, "none.sp", tmp_path, [], {}, None, [], jobs=0),
        "measure_points": lambda: montecarlo.measure_points({"name": CELL}, "none.sp", tmp_path, [], {}, jobs=0),
        "extract_cells": lambda: extract.extract_cells([], tmp_path / "out", tmp_path / "work", jobs=0),
    }
    for name, call in calls.items():
        with pytest.raises(ValueError, match="jobs must be") as caught:
            call()
        progress(f"{name}: {caught.value}")


def echo_sample(cell_record, fresh_netlist, run_dir, points, limits, plans, shifts, label):
    # Finish the later sample first, so the order of the results is that of the tasks
    time.sleep(0.2 * (1 - shifts))
    return shifts


def test_none_means_every_core(monkeypatch):
    monkeypatch.setattr(montecarlo, "aged_run", echo_sample)
    results = montecarlo.run_samples({"name": CELL}, "none.sp", "unused", [], {}, None, [0, 1], jobs=None)
    progress(f"jobs=None on a machine of {os.cpu_count()} cores: {results}")
    assert results == [0, 1]


# Threads left by a stopped pool

def sleeping_task(seconds):
    time.sleep(seconds)
    return seconds


def failing_task(seconds):
    if seconds == 0:
        raise RuntimeError("deck 0 failed")
    time.sleep(seconds)
    return seconds


def test_interrupted_pool_leaves_no_thread():
    # Take Ctrl-C as in a terminal, also when the test runs with SIGINT ignored (as a background job does)
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        before = set(threading.enumerate())
        timer = threading.Timer(1.0, os.kill, (os.getpid(), signal.SIGINT))
        timer.start()
        with pytest.raises(workers.Interrupted, match="0 of 4 tasks finished"):
            workers.run(sleeping_task, [30] * 4, jobs=2)
        timer.join()
    finally:
        signal.signal(signal.SIGINT, previous)
    left = set(threading.enumerate()) - before
    progress(f"threads left after Ctrl-C: {[thread.name for thread in left]}")
    assert not left


def test_failed_pool_leaves_no_thread():
    before = set(threading.enumerate())
    with pytest.raises(RuntimeError, match="deck 0 failed"):
        workers.run(failing_task, [0, 30, 30, 30], jobs=2)
    left = set(threading.enumerate()) - before
    progress(f"threads left after a failed task: {[thread.name for thread in left]}")
    assert not left


def _double(value):
    return 2 * value


def _square(value):
    return value * value


def test_together_runs_chains_in_step_and_keeps_their_order():
    def chain(function, rounds, start):
        values = [start]
        for _ in range(rounds):
            values = yield workers.Batch(function, values + [len(values)])
        return values

    found = workers.inline(workers.together([chain(_double, 2, 1), chain(_square, 1, 3), chain(_double, 0, 5)]))
    assert found == [[4, 4, 4], [9, 1], [5]]
