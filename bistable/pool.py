"""Worker pool with one run folder per worker"""

import fcntl
import json
import os
import queue
import shlex
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from datetime import datetime, timezone
from pathlib import Path


def default_workers():
    """Cores this process may run on, which is fewer than the machine's under an affinity mask."""
    return max(1, len(os.sched_getaffinity(0)))


class FolderInUse(RuntimeError):
    pass


def _holder(text):
    """The run a lock file names, in words."""
    try:
        record = json.loads(text)
        return f"pid {record['pid']}, started {record['started']}, command {record['command']}"
    except (ValueError, TypeError, KeyError):
        return "a run its lock file does not name"


def _probe(path):
    """The holder of lock file PATH, or None when nobody holds it."""
    try:
        handle = open(path, encoding="utf-8", errors="replace")
    except FileNotFoundError:
        return None
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return _holder(handle.read())
        fcntl.flock(handle, fcntl.LOCK_UN)
        return None


class FolderLock:
    """Exclusive lock on a work folder, taken through a lock file placed beside the folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.path = self.folder.parent / f"{self.folder.name}.lock"
        self.handle = None

    def acquire(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        handle = open(os.open(self.path, os.O_RDWR | os.O_CREAT, 0o644), "r+", encoding="utf-8", errors="replace")

        # refuse at once while another run holds the folder
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = _holder(handle.read())
            handle.close()
            raise FolderInUse(f"work folder {self.folder} is in use by {holder}") from None

        # name this run in the lock file
        record = {"pid": os.getpid(), "command": shlex.join(sys.orig_argv),
                  "started": datetime.now(timezone.utc).isoformat(timespec="seconds")}
        handle.truncate(0)
        handle.write(json.dumps(record) + "\n")
        handle.flush()
        self.handle = handle

        # refuse also while a run holds a folder inside this one, because the caller may delete it
        for inner in sorted(self.folder.rglob("*.lock")):
            holder = _probe(inner)
            if holder:
                self.release()
                raise FolderInUse(f"work folder {inner.with_suffix('')} inside {self.folder} is in use by {holder}")
        return self

    def release(self):
        # leave the file in place, since removing it would let two runs lock different files of one name
        if self.handle is None:
            return
        self.handle.truncate(0)
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        self.handle = None

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exc):
        self.release()


class Round:
    """Failure state shared by the tasks of one map call."""

    def __init__(self):
        self.guard = threading.Lock()
        self.failure = None
        self.failures = 0
        self.skipped = 0

    def skip(self):
        with self.guard:
            if self.failure is None:
                return False
            self.skipped += 1
            return True

    def fail(self, error):
        with self.guard:
            self.failures += 1
            if self.failure is None:
                self.failure = error


class Pool:
    """A thread pool whose tasks each borrow a run folder of their own for the length of one run."""

    def __init__(self, workers, work_dir):
        if workers is not None and (isinstance(workers, bool) or not isinstance(workers, int) or workers < 0):
            raise ValueError(f"workers must be a count of 0 or more (0 for every core), not {workers!r}")
        self.workers = workers or default_workers()
        self.work_dir = Path(work_dir)
        self.lock = FolderLock(self.work_dir).acquire()
        try:
            if self.work_dir.exists():
                shutil.rmtree(self.work_dir)
            self.folders = queue.Queue()
            for index in range(self.workers):
                folder = self.work_dir / f"worker{index}"
                folder.mkdir(parents=True)
                self.folders.put(folder)
        except BaseException:
            self.lock.release()
            raise
        self.executor = ThreadPoolExecutor(max_workers=self.workers)

    def _call(self, state, function, item):
        if state.skip():
            return None
        folder = self.folders.get()
        try:
            return function(folder, item)
        except BaseException as error:
            state.fail(error)
            raise
        finally:
            self.folders.put(folder)

    def map(self, function, items):
        """Call FUNCTION(folder, item) for every item and return the results in order.

        After the first failure the calls not yet started are skipped, and the failure is raised once
        the calls already running have ended.
        """
        state = Round()
        futures = [self.executor.submit(self._call, state, function, item) for item in items]
        wait(futures)
        if state.failure is not None:
            note = f"{state.skipped} queued runs of this round were not started"
            if state.failures > 1:
                note += f", and {state.failures - 1} more runs failed"
            state.failure.add_note(note)
            raise state.failure
        return [future.result() for future in futures]

    def close(self):
        self.executor.shutdown(wait=True)
        self.lock.release()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
