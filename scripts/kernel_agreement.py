#!/usr/bin/env python3
# ==========================================================================
# kernel_agreement.py  compiled kernel against the pure-Python stepping loop
# ==========================================================================
"""Write the delays, slews, table entries and limits of the identity cases
and the unseen points on the models of a characterised set (--write), with
whichever calculator the tree holds, or compare two such files (--compare)
and report the largest relative difference of each part.

The pure-Python calculator's file is written from a tree before the kernel
(the script copied into it), the kernel's from the tree that holds it. The
models of a set differ between processors (the solve's condition numbers
pass through LAPACK), so the pure-Python files in tests/cases/identity_python/
are one per processor, and --compare with that folder as the second file
takes the one written from the same models as the first."""

import argparse
import hashlib
import json
import sys
from pathlib import Path

from aldric import calculator
from aldric.cells import cell as find_cell
from aldric.corners import corner as find_corner
from aldric.model import load_model, model_path
from aldric.runid import run_id
from aldric.verify import load_points

sys.path.insert(0, str(Path(__file__).parent))
import identity_cases  # noqa: E402

LIMIT = 1e-6
GENERATED = ("written by scripts/kernel_agreement.py --write from the models of a "
             "characterised set, never edited by hand")


def numbers(value, path=""):
    """Every delay, slew, table entry and limit of a result tree, keyed by its path."""
    if isinstance(value, dict):
        for key, item in value.items():
            if key not in ("waveform", "run", "models"):
                yield from numbers(item, f"{path}/{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from numbers(item, f"{path}[{index}]")
    elif isinstance(value, float):
        yield path, value


def model_digests(models: dict) -> dict:
    """SHA-256 of every model without its provenance hashes, which a deck change alters
    while the captured figures stay the same."""
    found = {}
    for (cell_name, corner), model in models.items():
        figures = {key: value for key, value in model.items() if key != "hashes"}
        text = json.dumps(figures, sort_keys=True)
        found[f"{corner} {cell_name}"] = hashlib.sha256(text.encode()).hexdigest()
    return found


def identity(models: dict) -> dict:
    return identity_cases.plain({"calculator": identity_cases.calculator_cases(models),
                                 "grid": identity_cases.grid_case(models),
                                 "limits": identity_cases.limit_cases(models)})


def unseen(folder: Path) -> dict:
    found, models = {}, {}
    for point in load_points():
        key = (point.cell, point.corner)
        if key not in models:
            models[key] = load_model(model_path(folder, *key), find_cell(point.cell),
                                     find_corner(point.corner))
        for view in calculator.VIEWS:
            result = calculator.load_delay(models[key], point.arc, point.edge, point.slew,
                                           point.load, view)
            for node in ("pin", "far"):
                figures = getattr(result, node)
                if figures is not None:
                    found[f"{point.label} {view} {node} delay"] = figures.delay
                    found[f"{point.label} {view} {node} slew"] = figures.slew
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--models", type=Path, help="characterised set")
    parser.add_argument("--write", type=Path, help="file of figures to write")
    parser.add_argument("--compare", type=Path, nargs=2,
                        help="two files of figures, the second of which may be a folder")
    parser.add_argument("--identity-only", action="store_true",
                        help="write the identity cases alone, without the unseen points")
    args = parser.parse_args(argv)
    if args.write:
        if not args.models:
            parser.error("--write needs --models")
        models = identity_cases.set_models(args.models)
        digests = model_digests(models)
        command = "scripts/kernel_agreement.py " + " ".join(argv if argv is not None
                                                             else sys.argv[1:])
        found = {"generated": GENERATED, "run": run_id(identity_cases.CORNERS, command),
                 "models": digests,
                 "identity cases": dict(numbers(identity(models)))}
        if not args.identity_only:
            found["unseen points"] = unseen(args.models)
        args.write.write_text(json.dumps(found, indent=0) + "\n")
        return 0
    if not args.compare:
        parser.error("give --write or --compare")
    return compare(*args.compare)


def same_models(one: Path, folder: Path) -> Path | None:
    """The one file of figures in folder written from the models of the file one, or None
    after saying why there is none."""
    try:
        models = json.loads(one.read_text()).get("models")
        files = sorted(folder.glob("*.json"))
        found = [path for path in files if json.loads(path.read_text()).get("models") == models]
    except (OSError, ValueError, AttributeError) as exc:
        print(f"agreement FAILED: {exc}")
        return None
    if len(found) != 1:
        print(f"agreement FAILED: {len(found)} of the {len(files)} files in {folder} come from "
              f"the models of {one}")
        return None
    return found[0]


def compare(one: Path, other: Path) -> int:
    """Largest relative difference of each part of two files of figures, 1 past the limit."""
    if other.is_dir():
        other = same_models(one, other)
        if other is None:
            return 1
        print(f"agreement: {other} comes from the same models")
    try:
        first, second = (json.loads(path.read_text()) for path in (one, other))
    except (OSError, ValueError) as exc:
        print(f"agreement FAILED: {exc}")
        return 1
    if first.get("models") != second.get("models"):
        print("agreement FAILED: the two files come from different models")
        return 1
    kept = ("generated", "run", "models")
    parts = [name for name in first if name not in kept]
    failed = not parts or parts != [name for name in second if name not in kept]
    if failed:
        print("agreement FAILED: the two files hold different parts")
    for name in parts:
        ours, theirs = first[name], second.get(name, {})
        if not ours:
            print(f"{name}: no figures")
            failed = True
            continue
        if ours.keys() != theirs.keys():
            print(f"{name}: the two files hold different entries")
            failed = True
            continue
        worst, where = 0.0, "none"
        for key, value in ours.items():
            other = theirs[key]
            difference = abs(value - other) / abs(other) if other else abs(value)
            if not difference <= worst:
                worst, where = difference, key
        verdict = "agree" if worst <= LIMIT else "DISAGREE"
        print(f"{name}: {len(ours)} figures, largest relative difference {worst:.3g} "
              f"at {where}, limit {LIMIT:g}: {verdict}")
        failed |= not worst <= LIMIT
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
