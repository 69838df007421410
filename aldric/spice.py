# ==========================================================================
# spice.py  ngspice batch runs, log scan and raw vectors
# ==========================================================================

import re
from pathlib import Path

import numpy as np
from spicelib.raw.raw_read import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator


class SimulationError(RuntimeError):
    pass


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


def run_deck(deck: str, run_dir: Path, name: str) -> str:
    """Write a deck into its run folder, run ngspice once and return its log."""
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    NGspiceSimulator.set_compatibility_mode(None)
    # No start-up file: a .spiceinit in HOME or the run folder can change
    # options such as temp, so results would depend on where ngspice runs.
    status = NGspiceSimulator.run(path.resolve(), cmd_line_switches=["-n"], cwd=run_dir,
                                  exe_log=True)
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
