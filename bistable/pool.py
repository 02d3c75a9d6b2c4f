"""Worker pool with one run folder per worker"""

import os
import queue
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


def default_workers():
    """Cores this process may run on, which is fewer than the machine's under an affinity mask."""
    return max(1, len(os.sched_getaffinity(0)))


class Pool:
    """A thread pool whose tasks each borrow a run folder of their own for the length of one run."""

    def __init__(self, workers, work_dir):
        self.workers = workers or default_workers()
        self.work_dir = Path(work_dir)
        if self.work_dir.exists():
            shutil.rmtree(self.work_dir)
        self.folders = queue.Queue()
        for index in range(self.workers):
            folder = self.work_dir / f"worker{index}"
            folder.mkdir(parents=True)
            self.folders.put(folder)
        self.executor = ThreadPoolExecutor(max_workers=self.workers)

    def _call(self, function, item):
        folder = self.folders.get()
        try:
            return function(folder, item)
        finally:
            self.folders.put(folder)

    def map(self, function, items):
        """Call FUNCTION(folder, item) for every item and return the results in order."""
        futures = [self.executor.submit(self._call, function, item) for item in items]
        return [future.result() for future in futures]

    def close(self):
        self.executor.shutdown(wait=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
