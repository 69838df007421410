#!/usr/bin/env python3
# ==========================================================================
# identity_cases.py  fixed calculator, Liberty and model results as JSON
# ==========================================================================
"""Write a fixed set of results with repr-exact floats, or compare with a
before-file, so that a refactor can be held to bit-identical results.

The captures that feed the model rebuild are taken once with ngspice and
pickled under build/identity, so later runs compare the solves alone.
"""

import argparse
import hashlib
import json
import pickle
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from aldric import calculator, characterise, liberty
from aldric.capture import Job, capture_arc
from aldric.cells import ROOT, cell as find_cell
from aldric.corners import corner as find_corner
from aldric.loads import parse_load
from aldric.model import build_model, load_model, model_path
from aldric.output import write_bytes, write_text
from aldric.runid import run_id

FOLDER         = ROOT / "build" / "identity"
BEFORE         = FOLDER / "before.json"
ARCS           = (("aldric__inv_2", "A-Y"), ("aldric__nand2_4", "A-Y"),
                  ("aldric__nand2_4", "B-Y"), ("aldric__buf_16", "A-X"))
CORNERS        = ("tt_025C_1v80", "ss_125C_1v60")
SLEWS          = (7e-12, 60e-12, 700e-12, 2600e-12)
LOADS          = ("c:0.7f", "c:17f", "pi:5f,1k,20f", "rc:20,1k,200f,5f")
SAMPLES        = 5             # waveform points, evenly spaced in index
GRID_CELL      = ("aldric__inv_2", "tt_025C_1v80")
GRID_CMAX      = 100e-15
LOOKUPS        = ((5e-12, 0.2e-15), (60e-12, 17e-15), (700e-12, 64e-15), (3e-9, 150e-15))
CAPTURE_CELLS  = ("aldric__inv_2", "aldric__nand2_4", "aldric__buf_16")
CAPTURE_CORNER = "tt_025C_1v80"
MODEL_RUN      = {"commit": "identity", "command": "scripts/identity_cases.py",
                  "corners": [CAPTURE_CORNER], "seed": 1}
WORKERS        = 2


class IdentityError(RuntimeError):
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

def samples(wave) -> dict:
    count = len(wave.time)
    picks = sorted({round(k * (count - 1) / (SAMPLES - 1)) for k in range(SAMPLES)})
    return {"points": count, "time": [wave.time[i] for i in picks],
            "volts": [wave.volts[i] for i in picks], "slope": [wave.slope[i] for i in picks]}


def measured(result) -> dict:
    return {"delay": result.delay, "slew": result.slew, "waveform": samples(result.waveform)}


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
# Model rebuilt from pickled captures
# ==========================================================================

def capture_file(cell_name: str) -> Path:
    return FOLDER / f"captures_{cell_name}_{CAPTURE_CORNER}.pkl"


def capture_cell(cell_name: str) -> str:
    cell, corner = find_cell(cell_name), find_corner(CAPTURE_CORNER)
    job = Job(cell, corner, FOLDER / "runs" / cell_name)
    captures = {arc.name: capture_arc(job, arc) for arc in cell.arcs}
    return str(write_bytes(capture_file(cell_name), pickle.dumps(captures)))


def ensure_captures(allow: bool) -> None:
    missing = [name for name in CAPTURE_CELLS if not capture_file(name).exists()]
    if missing and not allow:
        raise IdentityError(f"no pickled captures for {', '.join(missing)} in {FOLDER}; "
                            "run the script with --capture on the untouched tree first")
    if missing:
        FOLDER.mkdir(parents=True, exist_ok=True)
        with ProcessPoolExecutor(max_workers=WORKERS) as pool:
            for path in pool.map(capture_cell, missing):
                print(f"captured {path}", flush=True)


def digest_tree(value):
    """Scalars kept, every list replaced by the SHA-256 of its JSON text."""
    if isinstance(value, dict):
        return {key: digest_tree(item) for key, item in value.items()}
    if isinstance(value, list):
        text = json.dumps(value, sort_keys=True)
        return f"sha256:{hashlib.sha256(text.encode()).hexdigest()} ({len(value)} items)"
    return value


def model_cases() -> dict:
    found = {}
    corner = find_corner(CAPTURE_CORNER)
    for cell_name in CAPTURE_CELLS:
        captures = pickle.loads(capture_file(cell_name).read_bytes())
        try:
            model = plain(build_model(find_cell(cell_name), corner, captures, MODEL_RUN))
        except ValueError as exc:
            found[cell_name] = failure(exc)
            continue
        text = json.dumps(model, sort_keys=True)
        found[cell_name] = {"sha256": hashlib.sha256(text.encode()).hexdigest(),
                            "tree": digest_tree(model)}
    return found


# ==========================================================================
# Whole set and comparison
# ==========================================================================

def results() -> dict:
    models = {}
    for cell_name in sorted({name for name, _ in ARCS}):
        for corner in CORNERS:
            path = model_path(characterise.BUILD, cell_name, corner)
            models[(cell_name, corner)] = load_model(path, find_cell(cell_name),
                                                     find_corner(corner))
    return plain({"calculator": calculator_cases(models), "grid": grid_case(models),
                  "models": model_cases()})


def render(run: dict, found: dict) -> str:
    """The run identifier on the first line alone, so the rest compares byte for byte."""
    return ('{"run": ' + json.dumps(run, sort_keys=True) + ',\n"results": '
            + json.dumps(found, indent=1, sort_keys=True) + "}\n")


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
    parser.add_argument("--compare", type=Path, help="before-file that the output must match")
    parser.add_argument("--capture", action="store_true",
                        help="run ngspice for captures that are not pickled yet")
    args = parser.parse_args(argv)

    if args.compare and not args.compare.exists():
        print(f"identity FAILED: no before-file {args.compare}")
        return 1
    ensure_captures(args.capture)
    text = render(run_id(CORNERS, "scripts/identity_cases.py"), results())
    write_text(args.output, text)
    if not args.compare:
        print(f"identity cases written to {args.output}")
        return 0
    found = differences(args.compare.read_text(), text)
    if found:
        print(f"identity FAILED: {args.output} differs from {args.compare}")
        print("\n".join(f"  {line}" for line in found))
        return 1
    print(f"identity passed: {args.output} matches {args.compare} after the run identifier")
    return 0


if __name__ == "__main__":
    sys.exit(main())
