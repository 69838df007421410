# ==========================================================================
# model.py  switching coefficients, slew interpolation and model file
# ==========================================================================

import hashlib
import json
import logging
import os
import re
from pathlib import Path

import numpy as np

from .capture import CAPTURE_SLEWS, INPUT_DELAY, FIXTURES, max_step, ramp_time
from .cells import ROOT, Cell
from .corners import Corner, device_models

SCHEMA_VERSION    = 1
CONDITION_LIMIT   = 1e3
COEFFICIENT_RANGE = (-0.05, 1.05)
NO_SWING          = 0.01
GRID_POINTS       = 4000
LEVELS            = (0.02, 0.05) + tuple(round(0.1 + 0.05 * k, 2) for k in range(17)) + (0.95, 0.98)
LEVEL_SAMPLES     = 16
SLEW_RANGE        = (CAPTURE_SLEWS[0], CAPTURE_SLEWS[-1])
CCOMP_RULE        = "once"

log = logging.getLogger("aldric.model")


class ModelError(ValueError):
    pass


# ==========================================================================
# Hashes of the cell view, device models and decks
# ==========================================================================

def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def netlist_hash(cell: Cell) -> str:
    return _sha(cell.schematic.read_bytes())


def device_model_hash(corner: Corner, library: Path | None = None) -> str:
    """Hash of the corner's .lib section and every file it includes."""
    library = library or device_models()
    try:
        text = library.read_text(errors="replace")
    except OSError as exc:
        raise ModelError(f"{library}: device models cannot be read ({exc})") from exc
    match = re.search(rf"^\.lib\s+{re.escape(corner.process)}\s*$(.*?)^\.endl",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f"{library}: no .lib section '{corner.process}'")
    digest = hashlib.sha256(match.group(1).encode())
    for name in re.findall(r"^\.include\s+(\S+)", match.group(1), re.MULTILINE):
        included = library.parent / name.strip("\"'")
        try:
            digest.update(included.read_bytes())
        except OSError as exc:
            raise ModelError(f"{included}: included device models cannot be read ({exc})") from exc
    return digest.hexdigest()


def deck_hash() -> str:
    digest = hashlib.sha256()
    for path in sorted((ROOT / "decks").iterdir()):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def current_hashes(cell: Cell, corner: Corner) -> dict:
    return {"netlist": netlist_hash(cell), "device_models": device_model_hash(corner),
            "decks": deck_hash()}


# ==========================================================================
# Switching coefficients
# ==========================================================================

def column_scaled_condition(matrices: np.ndarray) -> np.ndarray:
    """Condition number of each 2 x 2 matrix after scaling its columns to unit norm."""
    norms = np.linalg.norm(matrices, axis=1, keepdims=True)
    with np.errstate(divide="ignore", invalid="ignore"):
        scaled = matrices / norms
        singular = np.linalg.svd(np.nan_to_num(scaled), compute_uv=False)
        condition = singular[:, 0] / singular[:, 1]
    condition[~np.all(norms[:, 0, :] > 0, axis=1)] = np.inf
    # Rounding leaves a singular pair a tiny second singular value
    condition[singular[:, 1] <= 1e-12 * singular[:, 0]] = np.inf
    return np.where(np.isfinite(condition), condition, np.inf)


def solve_coefficients(volts, pullup, pulldown, waves: dict, edge: str, vdd: float,
                       rfix: float, ccomp: float, label: str = "") -> dict:
    """Solve Ku Ipu + Kd Ipd = C_comp dV/dt + (V - V_fix) / R_fix on one time grid.

    waves maps fixture name ('gnd', 'pwr') to (time, volts) arrays on a common grid.
    """
    time = waves["gnd"][0]
    if not np.array_equal(time, waves["pwr"][0]):
        raise ModelError(f"{label}: fixture waveforms are not on one time grid")
    rows, rhs = [], []
    for fixture in ("gnd", "pwr"):
        v = waves[fixture][1]
        vfix = vdd if FIXTURES[fixture] == "VPWR" else 0.0
        rows.append(np.stack([np.interp(v, volts, pullup), np.interp(v, volts, pulldown)], axis=1))
        rhs.append(ccomp * np.gradient(v, time) + (v - vfix) / rfix)
    matrices = np.stack(rows, axis=1)                       # [point, fixture, column]
    condition = column_scaled_condition(matrices)
    worst = float(np.max(condition))

    if worst > CONDITION_LIMIT:
        # Single-waveform fallback: the waveform whose switching device drives
        # against its fixture, with Kd = 1 - Ku.
        fixture = "gnd" if edge == "rise" else "pwr"
        index = 0 if fixture == "gnd" else 1
        up, down = matrices[:, index, 0], matrices[:, index, 1]
        spread = up - down
        if np.any(spread == 0):
            raise ModelError(f"{label}: pullup and pulldown currents are equal, "
                             "so even the single-waveform fallback is singular")
        ku = (rhs[index] - down) / spread
        kd = 1.0 - ku
        log.warning("fallback to single waveform: %s, worst condition number %.3g", label, worst)
        return {"ku": ku, "kd": kd, "fallback": True, "worst_condition": worst}

    a, b = matrices[:, 0, 0], matrices[:, 0, 1]
    c, d = matrices[:, 1, 0], matrices[:, 1, 1]
    det = a * d - b * c
    ku = (rhs[0] * d - b * rhs[1]) / det
    kd = (a * rhs[1] - c * rhs[0]) / det
    return {"ku": ku, "kd": kd, "fallback": False, "worst_condition": worst}


def common_grid(gnd: dict, pwr: dict, slew: float) -> np.ndarray:
    stop = max(gnd["time"][-1], pwr["time"][-1])
    step = max(max_step(slew), stop / GRID_POINTS)
    count = int(np.ceil(stop / step)) + 1
    return np.linspace(0.0, stop, count)


def resample(wave: dict, grid: np.ndarray) -> np.ndarray:
    return np.interp(grid, wave["time"], wave["v"])


# ==========================================================================
# Model assembly
# ==========================================================================

def ccomp_value(ramps: dict) -> float:
    return float(np.mean([ramps[state]["mean"] for state in ("high", "low")]))


def _round(values, digits=7) -> list:
    return [float(f"{x:.{digits}g}") for x in np.asarray(values)]


def build_arc(cell: Cell, corner: Corner, arc, captured: dict, ccomp: float,
              fallbacks: list, excursions: list) -> dict:
    volts, pullup, pulldown = captured["volts"], captured["pullup"], captured["pulldown"]
    vdd, rfix = corner.vdd, captured["rfix"]
    slews = sorted({slew for (_, slew, _) in captured["waveforms"]})
    edges = {}
    for edge in ("rise", "fall"):
        curves = []
        for slew in slews:
            gnd = captured["waveforms"][(edge, slew, "gnd")]
            pwr = captured["waveforms"][(edge, slew, "pwr")]
            grid = common_grid(gnd, pwr, slew)
            waves = {"gnd": (grid, resample(gnd, grid)), "pwr": (grid, resample(pwr, grid))}
            where = (f"cell {cell.name} arc {arc.name} edge {edge} slew {slew * 1e12:g} ps "
                     f"corner {corner.name}")
            solved = solve_coefficients(volts, pullup, pulldown, waves, edge, vdd, rfix, ccomp, where)
            if solved["fallback"]:
                fallbacks.append({"cell": cell.name, "arc": arc.name, "edge": edge, "slew": slew,
                                  "corner": corner.name,
                                  "worst_condition": solved["worst_condition"]})
            for name in ("ku", "kd"):
                low, high = float(np.min(solved[name])), float(np.max(solved[name]))
                if low < COEFFICIENT_RANGE[0] or high > COEFFICIENT_RANGE[1]:
                    excursions.append({"cell": cell.name, "arc": arc.name, "edge": edge,
                                       "slew": slew, "corner": corner.name, "coefficient": name,
                                       "min": low, "max": high})
            t50 = INPUT_DELAY + ramp_time(slew) / 2
            curves.append({"slew": slew, "t0": float(grid[0] - t50),
                           "dt": float(grid[1] - grid[0]), "n": len(grid),
                           "ku": _round(solved["ku"]), "kd": _round(solved["kd"]),
                           "fallback": solved["fallback"],
                           "worst_condition": float(min(solved["worst_condition"], 1e300))})
        edges[edge] = {"slews": slews, "curves": curves}
    return {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
            "arc_class": arc.arc_class, "side": dict(arc.side), "rfix": rfix,
            "iv": {"v0": float(volts[0]), "dv": float(volts[1] - volts[0]), "n": len(volts),
                   "pullup": _round(pullup), "pulldown": _round(pulldown)},
            "edges": edges}


def build_model(cell: Cell, corner: Corner, captures: dict, run: dict, view="schematic") -> dict:
    first = next(iter(captures.values()))
    ccomp = ccomp_value(first["ramps"])
    fallbacks, excursions, arcs = [], [], {}
    for arc in cell.arcs:
        arcs[arc.name] = build_arc(cell, corner, arc, captures[arc.name], ccomp,
                                   fallbacks, excursions)
    pins = {}
    for arc in cell.arcs:
        pins[arc.related_pin] = dict(captures[arc.name]["pincap"])
    return {
        "schema": SCHEMA_VERSION, "cell": cell.name, "corner": corner.name,
        "process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
        "view": view, "hashes": current_hashes(cell, corner), "run": run,
        "capture_slews": list(CAPTURE_SLEWS),
        "ccomp": {"rule": CCOMP_RULE, "method": "ramp", "value": ccomp,
                  "curves": first["ramps"]},
        "input_capacitance": pins, "arcs": arcs,
        "fallbacks": fallbacks, "excursions": excursions,
    }


# ==========================================================================
# Model file
# ==========================================================================

REQUIRED = ("schema", "cell", "corner", "vdd", "view", "hashes", "run", "ccomp",
            "input_capacitance", "arcs", "fallbacks")


def model_path(build: Path, cell: str, corner: str) -> Path:
    return build / "models" / corner / f"{cell}.json"


def write_model(model: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(model))
    os.replace(temporary, path)


def load_model(path: Path, cell: Cell, corner: Corner, view="schematic") -> dict:
    if not path.exists():
        raise ModelError(f"no model for {cell.name} at {corner.name} ({path}); "
                         "run aldric characterise first")
    try:
        model = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ModelError(f"{path}: not a model file: {exc}") from exc
    if not isinstance(model, dict):
        raise ModelError(f"{path}: not a model file: holds a {type(model).__name__}")
    missing = [key for key in REQUIRED if key not in model]
    if missing:
        raise ModelError(f"{path}: missing field(s) {', '.join(missing)}")
    if model["schema"] != SCHEMA_VERSION:
        raise ModelError(f"{path}: schema version {model['schema']}, "
                         f"this program reads {SCHEMA_VERSION}")
    if model["cell"] != cell.name or model["corner"] != corner.name:
        raise ModelError(f"{path}: holds {model['cell']} at {model['corner']}")
    if model["view"] != view:
        raise ModelError(f"{path}: built from the {model['view']} view, {view} asked for")
    current = current_hashes(cell, corner)
    for key, value in current.items():
        if model["hashes"].get(key) != value:
            raise ModelError(f"{path}: {key} hash differs from the current {cell.name} "
                             f"{'netlist' if key == 'netlist' else key}, so the model is stale")
    return model
