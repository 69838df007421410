# ==========================================================================
# model.py  model assembly, content hashes and the model file
# ==========================================================================

import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np

from .capture import (AC_FREQUENCIES, AC_TABLE_INDEX, CAPTURE_SLEWS, FINE_DIVISOR, FINE_STEP,
                      INPUT_DELAY, STEP_DIVISOR, fine_step, ramp_time)
from .cells import ROOT, Cell
from .corners import Corner, device_models
from .errors import AldricError, OutputError
from .output import write_text

SCHEMA_VERSION    = 2
COEFFICIENT_RANGE = (-0.05, 1.05)
NO_SWING          = 0.01
GRID_POINTS       = 4000
LEVELS            = (0.02, 0.05) + tuple(round(0.1 + 0.05 * k, 2) for k in range(17)) + (0.95, 0.98)
LEVEL_SAMPLES     = 16
SLEW_RANGE        = (CAPTURE_SLEWS[0], CAPTURE_SLEWS[-1])
CCOMP_RULE        = "once"
AC_AGREEMENT      = 0.10       # AC at 100 MHz against the ramp value
SPREAD_LIMIT      = 0.05       # AC at 10 MHz and 1 GHz against 100 MHz


class ModelError(AldricError):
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


def capture_hash() -> str:
    """Capture slews and step rule, so a model captured under others is stale."""
    settings = (CAPTURE_SLEWS, FINE_STEP, FINE_DIVISOR, STEP_DIVISOR)
    return _sha(repr(settings).encode())


def current_hashes(cell: Cell, corner: Corner) -> dict:
    return {"netlist": netlist_hash(cell), "device_models": device_model_hash(corner),
            "decks": deck_hash(), "capture": capture_hash()}


# ==========================================================================
# Common time grid
# ==========================================================================

def common_grid(gnd: dict, pwr: dict, slew: float) -> np.ndarray:
    stop = max(gnd["time"][-1], pwr["time"][-1])
    step = max(fine_step(slew), stop / GRID_POINTS)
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


def _rows(values, digits=7) -> list:
    return [_round(row, digits) for row in np.asarray(values)]


def drive_tables(captured: dict) -> tuple[dict, dict]:
    """Drive family and the 100 MHz capacitance tables as stored in the model."""
    drive, ac = captured["drive"], captured["ac"]
    gates, pins, grid = drive["gates"], drive["volts"], ac["grid"]
    family = {"g0": float(gates[0]), "dg": float(gates[1] - gates[0]), "ng": len(gates),
              "v0": float(pins[0]), "dv": float(pins[1] - pins[0]), "nv": len(pins),
              "pullup": _rows(drive["pullup"]), "pulldown": _rows(drive["pulldown"])}
    spread = {name: float(np.max(np.abs(ac[name][:, :, [0, 2]]
                                        / ac[name][:, :, [AC_TABLE_INDEX]] - 1)))
              for name in ("c_out", "c_m")}
    capacitance = {"g0": float(grid[0]), "dg": float(grid[1] - grid[0]), "n": len(grid),
                   "v0": float(grid[0]), "dv": float(grid[1] - grid[0]),
                   "frequency": AC_FREQUENCIES[AC_TABLE_INDEX],
                   "c_out": _rows(ac["c_out"][:, :, AC_TABLE_INDEX]),
                   "c_m": _rows(ac["c_m"][:, :, AC_TABLE_INDEX]), "spread": spread,
                   "spot": spot_spreads(ac)}
    if "c_gg" in ac:
        capacitance["c_gg"] = _rows(ac["c_gg"][:, :, AC_TABLE_INDEX])
        capacitance["c_gd"] = _rows(ac["c_gd"][:, :, AC_TABLE_INDEX])
        capacitance["input"] = {"g0": float(grid[0]), "dg": float(grid[1] - grid[0]),
                                "v0": float(grid[0]), "dv": float(grid[1] - grid[0]),
                                "c_ag": _rows(ac["c_ag"][:, :, AC_TABLE_INDEX])}
    return family, capacitance


def stage1_table(captured: dict) -> dict:
    """First-stage current into the gate net, rows by input and columns by gate net."""
    stage1 = captured["stage1"]
    inputs, gates = stage1["inputs"], stage1["gates"]
    return {"g0": float(inputs[0]), "dg": float(inputs[1] - inputs[0]),
            "v0": float(gates[0]), "dv": float(gates[1] - gates[0]),
            "current": _rows(stage1["current"])}


def spot_spreads(ac: dict) -> list[dict]:
    """Spread of 10 MHz and 1 GHz against 100 MHz at five bias points of the grid."""
    grid = ac["grid"]
    last, middle = len(grid) - 1, (len(grid) - 1) // 2
    found = []
    for i, j in ((0, 0), (0, last), (last, 0), (last, last), (middle, middle)):
        for name in ("c_out", "c_m"):
            values = ac[name][i, j]
            base = values[AC_TABLE_INDEX]
            worst = float(np.max(np.abs(values / base - 1))) if base else float("inf")
            found.append({"table": name, "g": float(grid[i]), "v": float(grid[j]),
                          "spread": worst})
    return found


def build_arc(cell: Cell, corner: Corner, arc, captured: dict, ccomp: float,
              fallbacks: list, excursions: list, drive_fallbacks: list) -> dict:
    # Imported here because the solves raise ModelError from this module
    from .solve import solve_coefficients, solve_levels

    volts, pullup, pulldown = captured["volts"], captured["pullup"], captured["pulldown"]
    vdd, rfix = corner.vdd, captured["rfix"]
    slews = sorted({slew for (_, slew, _) in captured["waveforms"]})
    family, capacitance = drive_tables(captured)
    arc_model = {"rfix": rfix, "drive": dict(family), "capacitance": dict(capacitance)}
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
            if "gate" in gnd:
                rows = np.stack([np.interp(grid, wave["time"], wave["gate"])
                                 for wave in (gnd, pwr)])
            else:
                rows = np.interp(grid, gnd["time"], gnd["vin"])
            levels = solve_levels(arc_model, waves, rows, edge, vdd, where)
            gate = np.atleast_2d(rows).mean(axis=0)
            if levels["fallback"]:
                drive_fallbacks.append({"cell": cell.name, "arc": arc.name, "edge": edge,
                                        "slew": slew, "corner": corner.name,
                                        "worst_condition": levels["worst_condition"]})
            t50 = INPUT_DELAY + ramp_time(slew) / 2
            curves.append({"slew": slew, "t0": float(grid[0] - t50),
                           "dt": float(grid[1] - grid[0]), "n": len(grid),
                           "ku": _round(solved["ku"]), "kd": _round(solved["kd"]),
                           "fallback": solved["fallback"],
                           "worst_condition": float(min(solved["worst_condition"], 1e300)),
                           "gpu": _round(levels["gpu"]), "gpd": _round(levels["gpd"]),
                           "gate": _round(gate), "drive_fallback": levels["fallback"],
                           "drive_condition": float(min(levels["worst_condition"], 1e300)),
                           "off": levels["off"], "drive_residue": levels["residue"]})
        edges[edge] = {"slews": slews, "curves": curves}
    return {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
            "arc_class": arc.arc_class, "side": dict(arc.side), "rfix": rfix,
            "iv": {"v0": float(volts[0]), "dv": float(volts[1] - volts[0]), "n": len(volts),
                   "pullup": _round(pullup), "pulldown": _round(pulldown)},
            "drive": family, "capacitance": capacitance, "edges": edges,
            **({"stage1": stage1_table(captured)} if "stage1" in captured else {})}


def build_model(cell: Cell, corner: Corner, captures: dict, run: dict, view="schematic") -> dict:
    first = next(iter(captures.values()))
    ccomp = ccomp_value(first["ramps"])
    fallbacks, excursions, drive_fallbacks, arcs = [], [], [], {}
    for arc in cell.arcs:
        arcs[arc.name] = build_arc(cell, corner, arc, captures[arc.name], ccomp,
                                   fallbacks, excursions, drive_fallbacks)
    pins = {}
    for arc in cell.arcs:
        pins[arc.related_pin] = dict(captures[arc.name]["pincap"])
    return {
        "schema": SCHEMA_VERSION, "cell": cell.name, "corner": corner.name,
        "process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
        "view": view, "hashes": current_hashes(cell, corner), "run": run,
        "capture_slews": list(CAPTURE_SLEWS),
        "ccomp": {"rule": CCOMP_RULE, "method": "ramp", "value": ccomp,
                  "curves": first["ramps"], "ac": ac_curves(first["ac"], ccomp, corner.vdd)},
        "input_capacitance": pins, "arcs": arcs,
        "fallbacks": fallbacks, "drive_fallbacks": drive_fallbacks, "excursions": excursions,
    }


def ac_curves(ac: dict, ccomp: float, vdd: float) -> dict:
    """AC die capacitance in the static states at each frequency, against the ramp value."""
    curves = {}
    for state, stored in ac["static"].items():
        curves[state] = {"volts": _round(stored["volts"]),
                         **{f"{frequency:g}": _round(stored["farads"][:, index])
                            for index, frequency in enumerate(AC_FREQUENCIES)}}
    mean = float(np.mean([np.mean(ac["static"][state]["farads"][:, AC_TABLE_INDEX])
                          for state in ("high", "low")]))
    difference = mean / ccomp - 1
    return {"frequencies": list(AC_FREQUENCIES), "curves": curves, "mean": mean,
            "difference": difference, "agrees": bool(abs(difference) <= AC_AGREEMENT)}


# ==========================================================================
# Model file
# ==========================================================================

REQUIRED = ("schema", "cell", "corner", "vdd", "view", "hashes", "run", "ccomp",
            "input_capacitance", "arcs", "fallbacks", "drive_fallbacks")


def model_path(build: Path, cell: str, corner: str) -> Path:
    return build / "models" / corner / f"{cell}.json"


def write_model(model: dict, path: Path) -> None:
    try:
        write_text(path, json.dumps(model))
    except OutputError as exc:
        raise ModelError(f"model of {model.get('cell')} at {model.get('corner')}: {exc}") from exc


# ==========================================================================
# Model structure
# ==========================================================================

TYPE_NAMES = {dict: "table", list: "list", str: "string"}


def _part(stored: dict, key: str, where: str, kind=dict):
    if not isinstance(stored, dict) or key not in stored:
        raise ModelError(f"{where} has no '{key}'")
    if not isinstance(stored[key], kind):
        raise ModelError(f"{where} '{key}' is not a {TYPE_NAMES[kind]}")
    return stored[key]


def _number(stored: dict, key: str, where: str, positive: bool = False) -> float:
    value = stored.get(key) if isinstance(stored, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} '{key}' is {value!r}, not a finite number")
    if positive and not value > 0:
        raise ModelError(f"{where} '{key}' is {value!r}, not above 0")
    return float(value)


def _count(stored: dict, key: str, where: str) -> int:
    value = stored.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 2:
        raise ModelError(f"{where} '{key}' is {value!r}, not a count of at least 2")
    return value


def _values(stored: dict, key: str, where: str, shape: tuple) -> None:
    """Finite numbers of the given shape, where None leaves an axis free but at least 2."""
    values = _part(stored, key, where, list)
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{where} '{key}' is not a regular array of numbers") from exc
    found = array.shape
    if len(found) != len(shape) or any(
            size < 2 if wanted is None else size != wanted
            for size, wanted in zip(found, shape)):
        stated = " by ".join("any" if wanted is None else str(wanted) for wanted in shape)
        raise ModelError(f"{where} '{key}' holds {' by '.join(map(str, found))} values, "
                         f"its stated size is {stated}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{where} '{key}' holds values that are not finite")


def _grid(stored: dict, where: str, keys=("g0", "dg", "v0", "dv")) -> None:
    for key in keys:
        _number(stored, key, where, positive=key.startswith("d"))


def check_structure(model: dict, cell: Cell, where: str) -> None:
    """Every arc and edge the cell has, every array at its stated length."""
    _number(model, "vdd", where, positive=True)
    ccomp = _part(model, "ccomp", where)
    _number(ccomp, "value", f"{where} ccomp")
    _part(ccomp, "rule", f"{where} ccomp", str)
    arcs = _part(model, "arcs", where)
    for arc in cell.arcs:
        if arc.name not in arcs:
            raise ModelError(f"{where} has no arc '{arc.name}' of {cell.name}")
        stored = _part(arcs, arc.name, where)
        place = f"{where} arc {arc.name}"
        _number(stored, "rfix", place, positive=True)

        # I-V curves
        iv = _part(stored, "iv", place)
        size = _count(iv, "n", f"{place} iv")
        _grid(iv, f"{place} iv", ("v0", "dv"))
        for key in ("pullup", "pulldown"):
            _values(iv, key, f"{place} iv", (size,))

        # Drive family
        drive = _part(stored, "drive", place)
        shape = (_count(drive, "ng", f"{place} drive"), _count(drive, "nv", f"{place} drive"))
        _grid(drive, f"{place} drive")
        for key in ("pullup", "pulldown"):
            _values(drive, key, f"{place} drive", shape)

        # Capacitance tables
        caps = _part(stored, "capacitance", place)
        size = _count(caps, "n", f"{place} capacitance")
        _grid(caps, f"{place} capacitance")
        names = ("c_out", "c_m") + (("c_gg", "c_gd") if cell.gate_net else ())
        for key in names:
            _values(caps, key, f"{place} capacitance", (size, size))
        if cell.gate_net:
            coupling = _part(caps, "input", f"{place} capacitance")
            _grid(coupling, f"{place} capacitance input")
            _values(coupling, "c_ag", f"{place} capacitance input", (size, size))
            stage1 = _part(stored, "stage1", place)
            _grid(stage1, f"{place} stage1")
            _values(stage1, "current", f"{place} stage1", (None, None))

        # Curves per capture slew
        edges = _part(stored, "edges", place)
        for edge in ("rise", "fall"):
            if edge not in edges:
                raise ModelError(f"{place} has no edge '{edge}'")
            edge_model = _part(edges, edge, place)
            span = f"{place} edge {edge}"
            slews = _part(edge_model, "slews", span, list)
            curves = _part(edge_model, "curves", span, list)
            if len(curves) != len(slews) or len(slews) < 2:
                raise ModelError(f"{span} has {len(curves)} curves for {len(slews)} slews")
            previous = 0.0
            for index, curve in enumerate(curves):
                label = f"{span} curve {index + 1}"
                slew = _number(curve, "slew", label, positive=True)
                if slew != slews[index] or slew <= previous:
                    raise ModelError(f"{label} slew {slew!r} is not slew {index + 1} of "
                                     "a rising slew list")
                previous = slew
                _number(curve, "t0", label)
                _number(curve, "dt", label, positive=True)
                size = _count(curve, "n", label)
                for key in ("ku", "kd", "gpu", "gpd", "gate"):
                    _values(curve, key, label, (size,))


def load_model(path: Path, cell: Cell, corner: Corner, view="schematic") -> dict:
    if not path.exists():
        raise ModelError(f"no model for {cell.name} at {corner.name} ({path}); "
                         "run aldric characterise first")
    if not path.is_file():
        raise ModelError(f"{path}: not a model file: not a regular file")
    try:
        model = json.loads(path.read_text())
    except OSError as exc:
        raise ModelError(f"{path}: cannot be read ({exc.strerror or exc})") from exc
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
    hashes = _part(model, "hashes", str(path))
    for key, value in current_hashes(cell, corner).items():
        if hashes.get(key) != value:
            raise ModelError(f"{path}: {key} hash differs from the current {cell.name} "
                             f"{'netlist' if key == 'netlist' else key}, so the model is stale")
    check_structure(model, cell, str(path))
    return model
