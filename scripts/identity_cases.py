#!/usr/bin/env python3
# ==========================================================================
# identity_cases.py  fixed calculator, Liberty and model results as JSON
# ==========================================================================
"""Write a fixed set of results with repr-exact floats, or compare with a
before-file, so that a refactor can be held to bit-identical results.

Every case rests on the models of the identity cells at the identity corners.
The test stage takes them from the characterised set of the same run
(--models), whose captures ngspice with one thread repeats exactly on one
machine. --capture instead takes the captures afresh into a folder, pickles
them and builds the models from them here, which gives the same models.

The solve's condition numbers pass through LAPACK, so the before-files in
tests/cases/identity/ are one per processor, each naming its machine on its
first line, and --compare with that folder takes the one of this machine.
"""

import argparse
import hashlib
import json
import os
import pickle
import sys
from pathlib import Path

import numpy as np

from aldric import calculator, characterise, liberty
from aldric.capture import Job, capture_arc
from aldric.cells import ROOT, cell as find_cell
from aldric.corners import corner as find_corner
from aldric.errors import AldricError
from aldric.loads import parse_load
from aldric.model import build_model, check_structure, load_model, model_path
from aldric.output import write_bytes, write_text
from aldric.runid import run_id

FOLDER         = ROOT / "build" / "identity"
BEFORE         = ROOT / "tests" / "cases" / "identity"
COMMAND        = "scripts/identity_cases.py"
GENERATED      = (f"written by {COMMAND} from the models of a characterised set "
                  "(--models build/current), never edited by hand")
ARCS           = (("aldric__inv_2", "A-Y"), ("aldric__nand2_4", "A-Y"),
                  ("aldric__nand2_4", "B-Y"), ("aldric__buf_16", "A-X"))
CORNERS        = ("tt_025C_1v80", "ss_125C_1v60")
SLEWS          = (7e-12, 60e-12, 700e-12, 2600e-12)
LOADS          = ("c:0.7f", "c:17f", "pi:5f,1k,20f", "rc:20,1k,200f,5f")
GRID_CELL      = ("aldric__inv_2", "tt_025C_1v80")
GRID_CMAX      = 100e-15
LOOKUPS        = ((5e-12, 0.2e-15), (60e-12, 17e-15), (700e-12, 64e-15), (3e-9, 150e-15))
LIMIT_CELL     = "aldric__inv_2"
CAPTURE_CELLS  = ("aldric__inv_2", "aldric__nand2_4", "aldric__buf_16")
MODEL_RUN      = {"commit": "identity", "command": COMMAND, "corners": list(CORNERS),
                  "seed": 1}
WORKERS        = 2
LAPACK         = ("the solve passes through LAPACK, whose kernels differ between processors, "
                  "so the figures of one processor cannot be compared bit for bit on another")


class IdentityError(AldricError):
    pass


def plain(value):
    """Numbers as Python floats and ints, arrays and tuples as lists."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return float(value)
    return value


def failure(exc: Exception) -> dict:
    return {"error": f"{type(exc).__name__}: {exc}"}


# ==========================================================================
# Calculator cases
# ==========================================================================

def waveform_digest(wave) -> dict:
    """Point count and the SHA-256 of every time, voltage and slope, repr-exact."""
    text = json.dumps(plain([wave.time, wave.volts, wave.slope]))
    return {"points": len(wave.time), "sha256": hashlib.sha256(text.encode()).hexdigest()}


def measured(result) -> dict:
    return {"delay": result.delay, "slew": result.slew,
            "waveform": waveform_digest(result.waveform)}


def calculator_cases(models: dict) -> dict:
    loads = [parse_load(spec) for spec in LOADS]
    found = {}
    for corner in CORNERS:
        for cell_name, arc in ARCS:
            model = models[(cell_name, corner)]
            for view in calculator.VIEWS:
                for edge in ("rise", "fall"):
                    for slew in SLEWS:
                        key = f"{corner} {cell_name} {arc} {view} {edge} {slew * 1e12:g}ps"
                        try:
                            results = calculator.load_delays(model, arc, edge, slew, loads, view)
                        except ValueError as exc:
                            found[key] = failure(exc)
                            continue
                        found[key] = {
                            spec: {"pin": measured(result.pin),
                                   "far": measured(result.far) if result.far else None}
                            for spec, result in zip(LOADS, results)}
    return found


# ==========================================================================
# Liberty grid and lookup
# ==========================================================================

def grid_case(models: dict) -> dict:
    cell_name, corner = GRID_CELL
    residues = []
    entry = characterise.cell_entry(models[GRID_CELL], cell_name, GRID_CMAX, residues, set())
    lookups = {}
    for arc in entry["arcs"]:
        for name, values in arc["tables"].items():
            lookups[f"{arc['related_pin']}-{arc['pin']} {name}"] = [
                liberty.bilinear(arc["index_1"], arc["index_2"], values, slew, load)
                for slew, load in LOOKUPS]
    return {"cell": cell_name, "corner": corner, "entry": entry, "residues": residues,
            "lookups": lookups}


# ==========================================================================
# Transition limit
# ==========================================================================

def limit_cases(models: dict) -> dict:
    """Load at the transition limit of every edge, which sets max_capacitance."""
    found = {}
    for corner in CORNERS:
        model = models[(LIMIT_CELL, corner)]
        for arc in model["arcs"]:
            for edge in ("rise", "fall"):
                found[f"{corner} {LIMIT_CELL} {arc} {edge}"] = characterise.load_for_transition(
                    model, arc, edge, characterise.MAX_TRANSITION)
    return found


# ==========================================================================
# Captures and the models built from them
# ==========================================================================

def capture_file(folder: Path, cell_name: str, corner: str) -> Path:
    return folder / f"captures_{cell_name}_{corner}.pkl"


def capture_cell(folder: Path, cell_name: str, corner_name: str) -> str:
    cell, corner = find_cell(cell_name), find_corner(corner_name)
    job = Job(cell, corner, folder / "runs" / corner_name / cell_name)
    captures = {arc.name: capture_arc(job, arc) for arc in cell.arcs}
    return str(write_bytes(capture_file(folder, cell_name, corner_name), pickle.dumps(captures)))


def ensure_captures(folder: Path, allow: bool) -> None:
    missing = [(name, corner) for corner in CORNERS for name in CAPTURE_CELLS
               if not capture_file(folder, name, corner).exists()]
    if missing and not allow:
        raise IdentityError(f"no pickled captures for "
                            f"{', '.join(f'{n} at {k}' for n, k in missing)} in {folder}; "
                            "run the script with --capture on the untouched tree first")
    if missing:
        folder.mkdir(parents=True, exist_ok=True)
        with characterise.job_pool(WORKERS) as pool:
            jobs = [pool.submit(capture_cell, folder, name, corner) for name, corner in missing]
            for job in jobs:
                print(f"captured {job.result()}", flush=True)


def build_models(folder: Path) -> dict:
    """Models of every capture cell and corner, passed through JSON as the model file is."""
    models = {}
    for corner_name in CORNERS:
        corner = find_corner(corner_name)
        for cell_name in CAPTURE_CELLS:
            cell = find_cell(cell_name)
            captures = pickle.loads(capture_file(folder, cell_name, corner_name).read_bytes())
            model = json.loads(json.dumps(build_model(cell, corner, captures, MODEL_RUN)))
            check_structure(model, cell, f"identity model of {cell_name} at {corner_name}")
            models[(cell_name, corner_name)] = model
    return models


def set_models(folder: Path) -> dict:
    """Models of every identity cell and corner from a characterised set, under the
    identity run identifier, so that only the run field differs from a built model."""
    models = {}
    for corner_name in CORNERS:
        corner = find_corner(corner_name)
        for cell_name in CAPTURE_CELLS:
            cell = find_cell(cell_name)
            model = json.loads(json.dumps(load_model(model_path(folder, cell_name, corner_name),
                                                     cell, corner)))
            model["run"] = dict(MODEL_RUN)
            check_structure(model, cell, f"set model of {cell_name} at {corner_name}")
            models[(cell_name, corner_name)] = model
    return models


def digest_tree(value):
    """Scalars kept, every list replaced by the SHA-256 of its JSON text."""
    if isinstance(value, dict):
        return {key: digest_tree(item) for key, item in value.items()}
    if isinstance(value, list):
        text = json.dumps(value, sort_keys=True)
        return f"sha256:{hashlib.sha256(text.encode()).hexdigest()} ({len(value)} items)"
    return value


def model_cases(models: dict) -> dict:
    found = {}
    for (cell_name, corner), model in models.items():
        text = json.dumps(model, sort_keys=True)
        found[f"{corner} {cell_name}"] = {"sha256": hashlib.sha256(text.encode()).hexdigest(),
                                          "tree": digest_tree(model)}
    return found


# ==========================================================================
# Whole set and comparison
# ==========================================================================

def results(models: dict) -> dict:
    found = {"models": model_cases(models), "calculator": calculator_cases(models),
             "grid": grid_case(models), "limits": limit_cases(models)}
    return plain(found)


def machine() -> dict:
    """Processor and OpenBLAS core setting, which choose the LAPACK kernels of the solve,
    so that figures compare bit for bit only where they agree."""
    model = "unknown"
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    return {"cpu": model, "openblas_coretype": os.environ.get("OPENBLAS_CORETYPE", "unset")}


def render(run: dict, found: dict, host: dict | None = None) -> str:
    """How the file is made, the run identifier and the machine on the first line, so the
    rest compares byte for byte."""
    return ('{"generated": ' + json.dumps(GENERATED) + ', "machine": '
            + json.dumps(host or machine(), sort_keys=True) + ', "run": '
            + json.dumps(run, sort_keys=True) + ',\n"results": '
            + json.dumps(found, indent=1, sort_keys=True) + "}\n")


def recorded_machine(text: str) -> dict:
    """The machine on the first line of a before-file."""
    first = text.split("\n", 1)[0]
    try:
        found = json.loads(first.rstrip(",") + "}")["machine"]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise IdentityError("the before-file names no machine on its first line") from exc
    if not isinstance(found, dict) or set(found) != {"cpu", "openblas_coretype"}:
        raise IdentityError(f"the before-file names its machine as {found!r}")
    return found


def before_file(folder: Path, host: dict | None = None) -> Path:
    """The one before-file in folder that names this machine (or host) on its first line."""
    host = host or machine()
    files = sorted(folder.glob("*.json"))
    if not files:
        raise IdentityError(f"no before-file in {folder}")
    named = {path: recorded_machine(path.read_text()) for path in files}
    found = [path for path, made_on in named.items() if made_on == host]
    if len(found) > 1:
        raise IdentityError(f"{len(found)} before-files in {folder} name this machine "
                            f"{host}: {', '.join(path.name for path in found)}")
    if not found:
        others = "; ".join(f"{path.name} {made_on}" for path, made_on in named.items())
        raise IdentityError(f"no before-file in {folder} was made on this machine {host} "
                            f"({others}); {LAPACK}")
    return found[0]


def differences(before: str, after: str, limit: int = 20) -> list[str]:
    """Lines after the run identifier that differ, or an empty list when identical."""
    old, new = before.splitlines()[1:], after.splitlines()[1:]
    if old == new:
        return []
    found = [f"line {number + 2}: {a.strip()} -> {b.strip()}"
             for number, (a, b) in enumerate(zip(old, new)) if a != b]
    if len(old) != len(new):
        found.append(f"{len(old)} lines before, {len(new)} after")
    return found[:limit]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path, help="JSON file to write")
    parser.add_argument("--compare", type=Path,
                        help="before-file that the output must match, or a folder of them, "
                             "of which the one made on this machine is taken")
    parser.add_argument("--capture", action="store_true",
                        help="run ngspice for captures that are not pickled yet")
    parser.add_argument("--captures", type=Path, default=FOLDER,
                        help=f"folder of the pickled captures (default {FOLDER})")
    parser.add_argument("--models", type=Path,
                        help="characterised set whose models serve instead of captures")
    args = parser.parse_args(argv)
    if args.models and args.capture:
        parser.error("--models and --capture exclude each other")

    if args.compare and not args.compare.exists():
        print(f"identity FAILED: no before-file {args.compare}")
        return 1
    if args.compare and args.compare.is_dir():
        try:
            args.compare = before_file(args.compare)
        except IdentityError as exc:
            print(f"identity FAILED: {exc}")
            return 1
    try:
        if args.models:
            models = set_models(args.models)
        else:
            ensure_captures(args.captures, args.capture)
            models = build_models(args.captures)
        text = render(run_id(CORNERS, COMMAND), results(models))
    except AldricError as exc:
        print(f"identity FAILED: {exc}")
        return 1
    write_text(args.output, text)
    if not args.compare:
        print(f"identity cases written to {args.output}")
        return 0
    before = args.compare.read_text()
    try:
        made_on = recorded_machine(before)
    except IdentityError as exc:
        print(f"identity FAILED: {exc}")
        return 1
    if made_on != machine():
        print(f"identity FAILED: {args.compare} was made on {made_on}, this machine is "
              f"{machine()}; {LAPACK}")
        return 1
    found = differences(before, text)
    if found:
        print(f"identity FAILED: {args.output} differs from {args.compare}")
        print("\n".join(f"  {line}" for line in found))
        return 1
    print(f"identity passed: {args.output} matches {args.compare} after the run identifier")
    return 0


if __name__ == "__main__":
    sys.exit(main())
