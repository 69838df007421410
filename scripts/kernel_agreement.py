#!/usr/bin/env python3
# ==========================================================================
# kernel_agreement.py  compiled kernel against the pure-Python stepping loop
# ==========================================================================
"""Run the identity cases and the unseen points through the compiled kernel
and through the pure-Python stepping loop, on the models of a characterised
set, and report the largest relative difference of every delay and slew."""

import argparse
import sys
from pathlib import Path

from aldric import calculator
from aldric.cells import cell as find_cell
from aldric.corners import corner as find_corner
from aldric.model import load_model, model_path
from aldric.verify import load_points

sys.path.insert(0, str(Path(__file__).parent))
import identity_cases  # noqa: E402

LIMIT = 1e-6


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


def both(run) -> tuple[dict, dict]:
    kernel = run()
    compiled = calculator.load_delays
    calculator.load_delays = calculator.load_delays_python
    try:
        python = run()
    finally:
        calculator.load_delays = compiled
    return kernel, python


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--models", type=Path, required=True, help="characterised set")
    args = parser.parse_args(argv)
    models = identity_cases.set_models(args.models)
    failed = False
    for name, run in (("identity cases", lambda: identity(models)),
                      ("unseen points", lambda: unseen(args.models))):
        kernel, python = both(run)
        ours, theirs = dict(numbers(kernel)), dict(numbers(python))
        if ours.keys() != theirs.keys():
            print(f"{name}: the two loops give different entries")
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
