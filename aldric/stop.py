# ==========================================================================
# stop.py  SIGINT and SIGTERM stop of every verb
# ==========================================================================

import os
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from .errors import AldricError

SIGNALS      = (signal.SIGINT, signal.SIGTERM)
NOTHING_KEPT = "nothing was installed and its run folders were removed"


class Interrupted(AldricError):
    pass


def _kill(kill, target: int) -> None:
    try:
        kill(target, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


# ==========================================================================
# Stop of one verb
# ==========================================================================

class Stop:
    """What a signal stops in one verb: its tools, its pools and its run folders."""

    def __init__(self, verb: str):
        self.verb = verb
        self.received = None
        self.armed = True              # raise Interrupted in the main thread on arrival
        self.tools = {}                # running tools in groups of their own, by pid
        self.pools = {}                # process pools, by id
        self.folders = []
        self.kept = None               # what a held step put in place

    def __call__(self, signum, frame):
        if self.received is None:
            self.received = signal.Signals(signum).name
        self.kill()
        if self.armed:
            self.armed = False
            raise Interrupted(self.message())

    def message(self) -> str:
        return f"{self.verb} stopped by {self.received}; {self.kept or NOTHING_KEPT}"

    def check(self) -> None:
        """Raise Interrupted once a signal has arrived, wherever its first raise went."""
        if self.received is not None:
            raise Interrupted(self.message())

    def kill(self) -> None:
        # A tool is polled first, so that a process group whose leader has
        # been reaped is never signalled under a number that may be reused
        for process in list(self.tools.values()):
            if process.poll() is None:
                _kill(os.killpg, process.pid)

        # Each worker of a pool leads a process group that holds its ngspice
        for pool in list(self.pools.values()):
            for worker in list((getattr(pool, "_processes", None) or {}).values()):
                _kill(os.kill, worker.pid)
                _kill(os.killpg, worker.pid)

    def claim(self, folder: Path) -> None:
        self.folders.append(Path(folder))

    def clean(self) -> None:
        """Kill what is left and remove every run folder of the verb."""
        self.armed = False
        self.kill()
        for folder in reversed(self.folders):
            shutil.rmtree(folder, ignore_errors=True)

    @contextmanager
    def held(self):
        """A step that must finish whole: a signal inside is recorded, not raised."""
        self.check()
        self.armed = False
        yield self


# The stop of the running verb, None outside one; a worker process holds none
_current = None
_own_groups = True
_idle = Stop("")


def current() -> Stop:
    return _current or _idle


def claim(folder: Path) -> None:
    if _current is not None:
        _current.claim(folder)


def worker_process() -> None:
    """In a pool worker, which leads the group of its tools and is killed with it."""
    global _current, _own_groups
    _current, _own_groups = None, False


def _quiet(hook):
    # A signal that lands in a finaliser or a weakref callback is dropped by
    # Python, so its report is left out and the stop is raised again at the
    # next check
    def quiet(unraisable):
        if not isinstance(unraisable.exc_value, Interrupted):
            hook(unraisable)
    return quiet


@contextmanager
def watch(verb: str):
    """SIGINT and SIGTERM stop the verb inside; a nested watch shares the outer stop."""
    global _current
    if _current is not None:
        yield _current
        return
    stop = _current = Stop(verb)
    previous, hook = {}, sys.unraisablehook
    if threading.current_thread() is threading.main_thread():
        for signum in SIGNALS:
            previous[signum] = signal.signal(signum, stop)
        sys.unraisablehook = _quiet(hook)
    try:
        yield stop
    finally:
        stop.armed = False
        for signum, handler in previous.items():
            signal.signal(signum, handler)
        sys.unraisablehook = hook
        _current = None


# ==========================================================================
# Runs and jobs
# ==========================================================================

def run_process(command: list, **options) -> subprocess.CompletedProcess:
    """subprocess.run in a process group of its own, which a stop kills; none starts after one."""
    stop = current()
    stop.check()
    process = subprocess.Popen(command, process_group=0 if _own_groups else None, **options)
    if _own_groups:
        stop.tools[process.pid] = process
    try:
        # A signal between the check and the start finds the tool registered
        # or is seen here, so the tool is killed at once either way
        stop.check()
        output = process.communicate()
    except BaseException:
        if process.poll() is None:
            _kill(os.killpg if _own_groups else os.kill, process.pid)
        process.wait()
        raise
    finally:
        stop.tools.pop(process.pid, None)
    stop.check()
    return subprocess.CompletedProcess(command, process.returncode, *output)


def _drain(pool: ThreadPoolExecutor) -> None:
    # The jobs that run are waited for even when the signal lands in the wait,
    # because their folders are removed after it
    try:
        pool.shutdown(wait=True, cancel_futures=True)
    except Interrupted:
        pool.shutdown(wait=True, cancel_futures=True)


def run_jobs(function, items, workers: int) -> list:
    """function of every item in threads side by side, no job started after a stop."""
    stop = current()
    stop.check()

    def job(item):
        stop.check()
        return function(item)

    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = [pool.submit(job, item) for item in items]
        results = [future.result() for future in futures]
    except BaseException:
        _drain(pool)
        stop.check()
        raise
    pool.shutdown(wait=True)
    stop.check()
    return results
