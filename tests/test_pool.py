"""Worker pool"""

import fcntl
import os
import re
import shlex
import subprocess
import sys
import threading
from datetime import datetime, timedelta, timezone
from pathlib import Path

import pytest

from bistable import ngspice, pool as pool_module
from bistable.pool import FolderInUse, FolderLock, Pool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

HOLD = """
import sys
from bistable.pool import Pool
with Pool(1, sys.argv[1]):
    print("holding", flush=True)
    sys.stdin.read()
"""

OPEN = """
import sys
from bistable.pool import FolderInUse, Pool
try:
    Pool(1, sys.argv[1]).close()
except FolderInUse as error:
    print(error)
    sys.exit(3)
"""


def python(script, folder, **options):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return [sys.executable, "-c", script, str(folder)], dict(env=env, text=True, **options)


def hold_in_subprocess(folder):
    command, options = python(HOLD, folder)
    holder = subprocess.Popen(command, stdin=subprocess.PIPE, stdout=subprocess.PIPE, **options)
    assert holder.stdout.readline().strip() == "holding"
    return holder


def kill(holder):
    holder.kill()
    holder.communicate()


def assert_names_holder(message, folder, pid, command=None):
    print("refused:", message)
    assert str(folder) in message
    assert f"pid {pid}," in message
    if command is not None:
        assert command in message
    started = datetime.fromisoformat(re.search(r"started (\S+),", message).group(1))
    assert started.utcoffset() == timedelta(0)
    assert abs(datetime.now(timezone.utc) - started) < timedelta(minutes=5)


# folder lock


def test_second_pool_in_process_is_refused(tmp_path):
    work = tmp_path / "work"
    with Pool(1, work) as first:
        (first.work_dir / "worker0" / "run.log").write_text("running")
        with pytest.raises(FolderInUse) as caught:
            Pool(1, work)
        assert_names_holder(str(caught.value), work, os.getpid(), shlex.join(sys.orig_argv))
        assert (work / "worker0" / "run.log").exists(), "the refused pool deleted the folder in use"


def test_second_pool_from_subprocess_is_refused(tmp_path):
    work = tmp_path / "work"
    with Pool(1, work):
        command, options = python(OPEN, work)
        result = subprocess.run(command, capture_output=True, **options)
    assert result.returncode == 3, result.stderr
    assert_names_holder(result.stdout, work, os.getpid(), shlex.join(sys.orig_argv))


def test_pool_in_use_by_subprocess_is_refused(tmp_path):
    work = tmp_path / "work"
    holder = hold_in_subprocess(work)
    try:
        with pytest.raises(FolderInUse) as caught:
            Pool(1, work)
        assert_names_holder(str(caught.value), work, holder.pid)
    finally:
        kill(holder)


def test_lock_goes_with_close(tmp_path):
    work = tmp_path / "work"
    Pool(1, work).close()
    with Pool(2, work) as pool:
        print("reopened with", pool.workers, "workers")
    assert (tmp_path / "work.lock").read_text() == ""


def test_lock_goes_with_killed_holder(tmp_path):
    work = tmp_path / "work"
    holder = hold_in_subprocess(work)
    kill(holder)
    print("holder killed, lock file reads", (tmp_path / "work.lock").read_text().strip())
    with Pool(1, work):
        assert f'"pid": {os.getpid()},' in (tmp_path / "work.lock").read_text()


@pytest.mark.parametrize("text", [b"", b"\x00\xff garbage {", b'{"pid": 1}', b"[1]"])
def test_stale_lock_file_does_not_block(tmp_path, text):
    work = tmp_path / "work"
    (tmp_path / "work.lock").write_bytes(text)
    with Pool(1, work):
        print(f"opened over lock file {text!r}")


def test_held_garbled_lock_file_still_refuses(tmp_path):
    work = tmp_path / "work"
    lock_file = tmp_path / "work.lock"
    lock_file.write_bytes(b"\xff\xfe{garbage")
    with open(lock_file) as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(FolderInUse, match="does not name") as caught:
            Pool(1, work)
    print("refused:", caught.value)


def test_folder_in_use_inside_is_refused(tmp_path):
    work = tmp_path / "work"
    inner = work / "unseen"
    with Pool(1, inner):
        with pytest.raises(FolderInUse) as caught:
            Pool(1, work)
        assert_names_holder(str(caught.value), inner, os.getpid())
        assert (inner / "worker0").is_dir(), "the refused pool deleted the folder in use"
    with Pool(1, work):
        assert not inner.exists()


def test_lock_as_context_manager(tmp_path):
    folder = tmp_path / "crosscheck"
    with FolderLock(folder):
        with pytest.raises(FolderInUse):
            FolderLock(folder).acquire()
    with FolderLock(folder):
        print("lock taken again after release")


# cancelling a round


def test_results_in_order(tmp_path):
    with Pool(3, tmp_path / "work") as pool:
        results = pool.map(lambda folder, item: (item * item, folder.name), range(20))
    print("results", results[:4], "...")
    assert [value for value, _ in results] == [item * item for item in range(20)]
    assert {name for _, name in results} <= {"worker0", "worker1", "worker2"}


def test_failure_stops_queue_with_one_worker(tmp_path):
    calls = []

    def task(folder, item):
        calls.append(item)
        if item == 1:
            raise ValueError("run 1 failed")
        return item

    with Pool(1, tmp_path / "work") as pool:
        with pytest.raises(ValueError, match="run 1 failed") as caught:
            pool.map(task, range(6))
    print("called", calls, "notes", caught.value.__notes__)
    assert calls == [0, 1]
    assert caught.value.__notes__ == ["4 queued runs of this round were not started"]


@pytest.mark.parametrize("first", [0, 1])
def test_failure_stops_queue_with_two_workers(tmp_path, monkeypatch, first):
    calls = []
    both_started = threading.Barrier(2, timeout=10)
    first_failed = threading.Event()
    record = pool_module.Round.fail

    # let the second run end only once the first failure is on record
    def fail(state, error):
        record(state, error)
        first_failed.set()

    monkeypatch.setattr(pool_module.Round, "fail", fail)

    def task(folder, item):
        calls.append(item)
        if item > 1:
            return item
        both_started.wait()
        if item != first:
            assert first_failed.wait(timeout=10)
        raise ValueError(f"run {item} failed")

    with Pool(2, tmp_path / "work") as pool:
        with pytest.raises(ValueError) as caught:
            pool.map(task, range(8))
    print("called", sorted(calls), "raised", caught.value, caught.value.__notes__)
    assert sorted(calls) == [0, 1]
    assert str(caught.value) == f"run {first} failed"
    assert caught.value.__notes__ == ["6 queued runs of this round were not started, and 1 more runs failed"]


def test_pool_runs_again_after_failure(tmp_path):
    def task(folder, item):
        if item == 0:
            raise ValueError("run 0 failed")
        return item

    with Pool(1, tmp_path / "work") as pool:
        with pytest.raises(ValueError):
            pool.map(task, range(3))
        assert pool.map(lambda folder, item: item, range(3)) == [0, 1, 2]


@pytest.mark.ngspice
def test_failed_ngspice_run_stops_queue(tmp_path):
    names = ["rc_step", "unknown_subckt", "rc_step", "rc_step"]

    def simulate(folder, job):
        number, name = job
        return ngspice.run((CASES / f"{name}.sp").read_text(), folder, f"deck{number}", ["v(out)"], 10e-9)

    with Pool(1, tmp_path / "work") as pool:
        with pytest.raises(ngspice.SimulationError, match="deck1.sp: ngspice exited 1") as caught:
            pool.map(simulate, list(enumerate(names)))
    folder = tmp_path / "work" / "worker0"
    logs = sorted(path.name for path in folder.glob("*.log"))
    print("raised", caught.value, caught.value.__notes__, "logs", logs)
    assert logs == ["deck0.log", "deck1.log"]
    assert caught.value.__notes__ == ["2 queued runs of this round were not started"]


@pytest.mark.parametrize("workers", [-1, 1.5, True])
def test_worker_count_refused(workers, tmp_path):
    with pytest.raises(ValueError, match="workers must be a count"):
        Pool(workers, tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_paths_and_crosscheck_lock_their_folders(tmp_path):
    from types import SimpleNamespace

    from bistable import crosscheck, paths

    # a held folder stops both commands before they run a tool
    with FolderLock(tmp_path / "paths"):
        with pytest.raises(FolderInUse, match="paths is in use by pid"):
            paths.run(None, tmp_path / "absent.lib", work_dir=tmp_path / "paths")
    with FolderLock(tmp_path / "work" / "ci" / "cell" / "crosscheck"):
        run = SimpleNamespace(name="ci", cells=("cell",), corner=SimpleNamespace(liberty_header=None))
        with pytest.raises(FolderInUse, match="crosscheck is in use by pid"):
            crosscheck.run(run, tmp_path / "absent.lib", work_dir=tmp_path / "work")
