# ==========================================================================
# spice.py  ngspice batch runs, log scan and raw vectors
# ==========================================================================

import ctypes
import functools
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

import numpy as np
from spicelib.raw.raw_read import RawRead

from .errors import AldricError
from .stop import run_process


class SimulationError(AldricError):
    pass


# The one ngspice
# spicelib would take /usr/local/bin/ngspice ahead of PATH, so ngspice is
# started here, as the executable that PATH names and install.sh checked.
NGSPICE_VERSION  = 45
NGSPICE          = shutil.which("ngspice")
PR_SET_PDEATHSIG = 1
COUNT_VARIABLE   = "ALDRIC_NGSPICE_COUNT"     # file that gains a line per ngspice process

_VERSION = re.compile(r"\bngspice-(\d+)\b")


@functools.cache
def _version(executable: str) -> int:
    try:
        done = subprocess.run([executable, "--version"], capture_output=True, text=True,
                              errors="replace")
    except OSError as exc:
        raise SimulationError(f"ngspice at {executable} cannot be run ({exc})") from exc
    match = _VERSION.search(done.stdout + done.stderr)
    if done.returncode != 0 or not match:
        raise SimulationError(f"ngspice at {executable} gives no version (exit status "
                              f"{done.returncode})")
    return int(match.group(1))


def ngspice() -> str:
    """The checked executable, its version read once per process."""
    if NGSPICE is None:
        raise SimulationError(f"ngspice is not on PATH; ngspice-{NGSPICE_VERSION} is needed")
    version = _version(NGSPICE)
    if version != NGSPICE_VERSION:
        raise SimulationError(f"ngspice at {NGSPICE} is version {version}; "
                              f"ngspice-{NGSPICE_VERSION} is needed")
    return NGSPICE


# Log scan
# Errors inside a .control script do not stop ngspice, so every run is
# judged by its log as well as by its exit status.
_FAILURE = re.compile(r"error|timestep too small|singular matrix|no convergence|"
                      r"convergence problem|aborted|gmin stepping failed|"
                      r"source stepping failed|cannot open|not found|no such vector|"
                      r"is not available|out of interval|can't find|could not find",
                      re.IGNORECASE)


def scan_log(text: str, where: str) -> None:
    if not text.strip():
        raise SimulationError(f"{where}: ngspice log is empty")
    bad = [line.strip() for line in text.splitlines() if _FAILURE.search(line)]
    if bad:
        raise SimulationError(f"{where}: ngspice reported: " + " | ".join(bad[:5]))


def set_death_signal(signum: int) -> bool:
    """Ask the kernel to send signum when the parent dies, where prctl exists."""
    try:
        libc = ctypes.CDLL(None, use_errno=True)
        return libc.prctl(PR_SET_PDEATHSIG, int(signum), 0, 0, 0) == 0
    except (OSError, AttributeError):
        return False


def _die_with_parent() -> None:
    # ngspice is killed when the thread that started it ends, so an
    # interrupted verify or audit leaves no session running on its own
    set_death_signal(signal.SIGKILL)


def count_session(executable: str, name: str) -> None:
    """Add a line to the count file, if one is named, for each ngspice process started."""
    counter = os.environ.get(COUNT_VARIABLE)
    if not counter:
        return
    # One short write to a file opened for appending, so processes never interleave
    descriptor = os.open(counter, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(descriptor, f"{executable}\t{name}\n".encode())
    finally:
        os.close(descriptor)


def counted_sessions(path: Path, executable: str) -> tuple[int, int]:
    """Sessions of executable in a count file, and those of any other executable.

    The counting stage creates the file before its first run, so a missing
    file or a line without an executable is an error.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise SimulationError(f"ngspice count file {path} cannot be read ({exc})") from exc
    mine = others = 0
    for line in filter(str.strip, text.splitlines()):
        started, tab, _ = line.partition("\t")
        if not tab or not started:
            raise SimulationError(f"ngspice count file {path}: unparsed line '{line}'")
        if started == executable:
            mine += 1
        else:
            others += 1
    return mine, others


def run_deck(deck: str, run_dir: Path, name: str) -> str:
    """Write a deck into its run folder, run ngspice once and return its log."""
    ngspice()
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    # No start-up file: a .spiceinit in HOME or the run folder can change
    # options such as temp, so results would depend on where ngspice runs.
    path = path.resolve()
    command = [NGSPICE, "-n", "-b", "-o", str(path.with_suffix(".log")),
               "-r", str(path.with_suffix(".raw")), str(path)]
    count_session(NGSPICE, name)
    with open(path.with_suffix(".exe.log"), "w") as console:
        status = run_process(command, cwd=run_dir, stdout=console, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, preexec_fn=_die_with_parent).returncode
    log_path = path.with_suffix(".log")
    text = log_path.read_text(errors="replace") if log_path.exists() else ""
    exe = path.with_suffix(".exe.log")
    if exe.exists():
        text += "\n" + exe.read_text(errors="replace")
    where = f"{run_dir}/{path.name}"
    if status != 0:
        lines = [l.strip() for l in text.splitlines() if _FAILURE.search(l)] or ["no message"]
        raise SimulationError(f"{where}: ngspice exited with status {status}: "
                              + " | ".join(lines[:5]))
    scan_log(text, where)
    if "ngspice-" not in text and "Circuit:" not in text:
        raise SimulationError(f"{where}: log does not look like an ngspice log")
    return text


# Raw vectors
def read_raw(path: Path) -> dict:
    if not path.exists():
        raise SimulationError(f"{path}: raw file missing")
    # spicelib raises bare Exceptions, and reads the data only when a wave is asked for
    try:
        raw = RawRead(str(path), verbose=False)
        vectors = {}
        for name in raw.get_trace_names():
            data = np.real(np.asarray(raw.get_trace(name).get_wave(0), dtype=complex))
            vectors[name.lower()] = data
    except Exception as exc:
        raise SimulationError(f"{path}: raw file unreadable: {exc}") from exc
    return vectors


def check_span(vectors: dict, axis: str, start: float, stop: float, where: str,
               tolerance: float = 1e-9) -> None:
    """Every vector must run from the requested start to the requested stop."""
    if axis not in vectors:
        raise SimulationError(f"{where}: no '{axis}' vector in raw file")
    x = vectors[axis]
    span = abs(stop - start) or 1.0
    if len(x) < 2:
        raise SimulationError(f"{where}: '{axis}' has {len(x)} points")
    if abs(x[0] - start) > tolerance * span or abs(x[-1] - stop) > tolerance * span:
        raise SimulationError(f"{where}: '{axis}' spans {x[0]:.6g} to {x[-1]:.6g}, "
                              f"requested {start:.6g} to {stop:.6g}")
    for name, data in vectors.items():
        if len(data) != len(x):
            raise SimulationError(f"{where}: vector '{name}' has {len(data)} points, "
                                  f"'{axis}' has {len(x)}")
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"{where}: vector '{name}' holds non-finite values")
