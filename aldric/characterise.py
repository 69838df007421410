# ==========================================================================
# characterise.py  capture jobs, models, Liberty and Verilog views
# ==========================================================================

import json
import logging
import math
import os
import shutil
import signal
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import calculator, liberty, outputs, verify
from .calculator import DEFAULT_VIEW
from .errors import AldricError
from .loads import Load
from .capture import LIBERTY_SLEWS, Job, capture_arc
from .cells import LIBRARIES, ROOT, cell as find_cell
from .corners import BUILT_CORNERS, LIMIT_CORNERS, REFERENCE_CORNER, corner as find_corner
from .pending import LeftEdge, left_edges
from .model import build_model, load_model, model_path, write_model
from .output import write_text
from .runid import run_text
from .solve import bracket
from .spice import set_death_signal
from .stop import current as current_stop, watch, worker_process

BUILD            = ROOT / "build"
FIRST_LOAD       = 0.5e-15
MAX_TRANSITION   = 1.5e-9
LIMIT_HALVINGS   = 14              # of an octave, to 4e-5 of the load
VERILOG_ENTRY    = (4, 3)          # index_1 and index_2 positions of the specify delay

log = logging.getLogger("aldric.characterise")


class CharacteriseError(AldricError):
    pass


# ==========================================================================
# Phase times
# ==========================================================================

# Phase, clock and what its runs count, in the order printed
PHASES = {
    "start":   ("ngspice start",   "ngspice", "sessions (deck and device models read)"),
    "iv":      ("I-V",             "ngspice", "DC sweeps"),
    "vt":      ("V-t",             "ngspice", "transients, doublings included"),
    "ramp":    ("ramp",            "ngspice", "transients"),
    "pincap":  ("pin charge",      "ngspice", "transients"),
    "drive":   ("drive",           "ngspice", "DC sweeps, first stage included"),
    "ac":      ("AC",              "ngspice", "AC analyses"),
    "session": ("ngspice process", "CPU",     "sessions, the phases above and their set-up"),
    "reading": ("capture reading", "CPU",     "sessions (decks written, raw files read)"),
    "model":   ("model",           "CPU",     "models built"),
    "limits":  ("limits",          "CPU",     "calls of the calculator kernel"),
    "tables":  ("tables",          "CPU",     "calls of the calculator kernel"),
    "reports": ("reports",         "CPU",     "files written (Verilog and reports)"),
}


def add_phases(*records: dict) -> dict:
    """Seconds and runs of every phase summed over jobs, in the order of PHASES."""
    total = {}
    for record in records:
        for phase, found in record.items():
            if phase not in PHASES:
                raise CharacteriseError(f"unknown phase '{phase}'")
            seconds, runs = found["seconds"], found["runs"]
            if not (math.isfinite(seconds) and seconds >= 0) or runs < 0:
                raise CharacteriseError(f"phase {phase}: {seconds} s over {runs} runs")
            before = total.get(phase, {"seconds": 0.0, "runs": 0})
            total[phase] = {"seconds": before["seconds"] + seconds, "runs": before["runs"] + runs}
    return {phase: total[phase] for phase in PHASES if phase in total}


def phase_rows(phases: dict) -> list[dict]:
    return [{"phase": PHASES[phase][0], "clock": PHASES[phase][1],
             "seconds": found["seconds"], "runs": found["runs"], "counted": PHASES[phase][2]}
            for phase, found in add_phases(phases).items()]


def timed_calls(job) -> tuple:
    """Result of a table job, its CPU seconds and its calls of the calculator kernel."""
    calls = calculator.kernel_calls
    started = time.process_time()
    result = job()
    return result, {"seconds": time.process_time() - started,
                    "runs": calculator.kernel_calls - calls}


# ==========================================================================
# Worker processes
# ==========================================================================

_parent = None


def _stop_worker(signum=None, frame=None) -> None:
    # The worker leads its own process group, which holds every ngspice it started
    os.killpg(os.getpgrp(), signal.SIGKILL)


def worker_start(parent: int) -> None:
    global _parent
    _parent = parent
    os.setsid()
    signal.signal(signal.SIGTERM, _stop_worker)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    worker_process()
    set_death_signal(signal.SIGTERM)
    stop_if_orphaned("nothing")


def stop_if_orphaned(what: str) -> None:
    """A worker whose parent has gone stops before it writes anything."""
    if _parent is not None and os.getppid() != _parent:
        log.error("parent process %d has gone, %s written", _parent, what)
        _stop_worker()


def stop_pool(pool: ProcessPoolExecutor) -> None:
    """Kill every worker and its process group, then release the pool."""
    # The executor keeps its worker processes in a private map
    for process in list((getattr(pool, "_processes", None) or {}).values()):
        for kill in (os.kill, os.killpg):
            try:
                kill(process.pid, signal.SIGKILL)
            except (ProcessLookupError, PermissionError):
                pass
    pool.shutdown(wait=True, cancel_futures=True)


class StopPool(ProcessPoolExecutor):
    """A process pool that takes no job once a signal has stopped the verb."""

    def submit(self, *arguments, **options):
        current_stop().check()
        return super().submit(*arguments, **options)


@contextmanager
def job_pool(workers: int):
    stop = current_stop()
    stop.check()
    pool = StopPool(max_workers=workers, initializer=worker_start, initargs=(os.getpid(),))
    stop.pools[id(pool)] = pool
    try:
        yield pool
        pool.shutdown(wait=True)
    except BaseException:
        stop_pool(pool)
        raise
    finally:
        stop.pools.pop(id(pool), None)


# ==========================================================================
# Capture jobs
# ==========================================================================

def capture_job(cell_name: str, corner_name: str, run: dict, target: Path,
                runs: Path) -> tuple[str, dict]:
    """One cell at one corner: capture every arc, build and write its model, with phase times."""
    cell, corner = find_cell(cell_name), find_corner(corner_name)
    job = Job(cell, corner, Path(runs) / corner_name / cell_name)
    captures = {arc.name: capture_arc(job, arc) for arc in cell.arcs}
    phases = []
    for arc_name, captured in captures.items():
        if "phases" not in captured:
            raise CharacteriseError(f"{cell_name} {arc_name} {corner_name}: the capture "
                                    "returned no phase times")
        phases.append(captured.pop("phases"))
    started = time.process_time()
    model = build_model(cell, corner, captures, run)
    phases.append({"model": {"seconds": time.process_time() - started, "runs": 1}})
    path = model_path(Path(target), cell_name, corner_name)
    stop_if_orphaned(f"no model of {cell_name} at {corner_name}")
    write_model(model, path)
    return str(path), add_phases(*phases)


def capture_all(cells: list[str], corners: list[str], run: dict, target: Path, runs: Path,
                workers: int | None = None, progress=None) -> dict:
    """Models of every cell and corner into target, each job in its own folder under runs.

    Returns the phase times summed over the jobs.
    """
    jobs = [(c, k) for k in corners for c in cells]
    workers = workers or min(len(jobs), len(os.sched_getaffinity(0)))
    failures, phases = [], []
    with job_pool(workers) as pool:
        futures = {pool.submit(capture_job, c, k, run, target, runs): (c, k) for c, k in jobs}
        for future in as_completed(futures):
            cell_name, corner_name = futures[future]
            try:
                phases.append(future.result()[1])
            except AldricError as exc:
                failures.append(f"{cell_name} at {corner_name}: {exc}")
                model_path(Path(target), cell_name, corner_name).unlink(missing_ok=True)
            if progress:
                progress.update(1)
    if failures:
        raise CharacteriseError("characterisation failed, models of the voided jobs deleted:\n  "
                                + "\n  ".join(failures))
    return add_phases(*phases)


def analysis_count(cells: list[str], corners: list[str]) -> dict:
    """ngspice analyses that the capture sessions plan, by kind."""
    from .capture import session_deck
    counts = {"I-V": 0, "V-t": 0, "ramp": 0, "pin charge": 0, "drive": 0, "AC": 0}
    for corner_name in corners:
        for cell_name in cells:
            cell = find_cell(cell_name)
            for arc in cell.arcs:
                _, plan = session_deck(Job(cell, find_corner(corner_name), BUILD), arc)
                counts["I-V"] += len(plan["iv"])
                counts["V-t"] += len(plan["vt"])
                counts["ramp"] += len(plan["ramp"])
                counts["pin charge"] += len(plan["pincap"])
                counts["drive"] += 1
                counts["AC"] += len(plan["ac"]["points"])
    return counts


# ==========================================================================
# Liberty tables
# ==========================================================================

def table_evaluator(model: dict, arc: str, edges=("rise", "fall"), view: str = DEFAULT_VIEW):
    """Tables at every slew and load, every slew and edge of one call in one kernel call.

    Each slew and edge is one batch of lumped loads on its own time grid, and
    its driver is prepared once for every call of the evaluator.
    """
    plans = {}

    def plan(edge, slew):
        if (edge, slew) not in plans:
            driver = calculator.make_driver(model, arc, edge, slew, view)
            plans[(edge, slew)] = (driver.plan(), driver.capacitance)
        return plans[(edge, slew)]

    def evaluate(slews, loads):
        tables = {kind: np.zeros((len(slews), len(loads)))
                  for edge in edges for kind in (f"cell_{edge}", f"{edge}_transition")}
        batch = [Load("c", c_near=float(load)) for load in loads]
        systems, places = [], []
        for i, slew in enumerate(slews):
            for edge in edges:
                found, capacitance = plan(edge, float(slew))
                networks = [calculator.Network.from_load(load, capacitance) for load in batch]
                systems.append((found, networks, edge == "rise", [False] * len(batch)))
                places.append((i, edge))
        for (i, edge), results in zip(places, calculator.integrate_plans(systems, model["vdd"])):
            tables[f"cell_{edge}"][i] = [pin.delay for pin, _ in results]
            tables[f"{edge}_transition"][i] = [pin.slew for pin, _ in results]
        return tables
    return evaluate


def load_for_transition(model: dict, arc: str, edge: str, target: float,
                        view: str = DEFAULT_VIEW) -> float:
    """Load at which the output transition reaches target with an input at the same limit."""
    slew = MAX_TRANSITION
    low, high = 1e-15, 1e-15
    while calculator.lumped_delay(model, arc, edge, slew, high, view).slew < target:
        low, high = high, high * 2
        if high > 1e-10:
            raise CharacteriseError(f"{model['cell']} {arc} {edge}: transition stays under "
                                    f"{target * 1e9:g} ns beyond 100 pF")
    low, _ = bracket(lambda load: calculator.lumped_delay(model, arc, edge, slew, float(load),
                                                view).slew >= target,
                     low, high, LIMIT_HALVINGS, lambda low, high: math.sqrt(low * high))
    return float(low)


def max_capacitance(models_by_corner: dict, cell_name: str,
                    view: str = DEFAULT_VIEW) -> tuple[float, str]:
    """Smallest load that reaches the transition limit, over corners and edges."""
    found = []
    for corner_name, model in models_by_corner.items():
        for arc in model["arcs"]:
            for edge in ("rise", "fall"):
                found.append((load_for_transition(model, arc, edge, MAX_TRANSITION, view),
                              corner_name))
    return min(found)


def bound_allowance(value):
    """Allowance of the accuracy bound, the larger of 5 % and 2 ps."""
    return np.maximum(verify.BOUND_PCT / 100 * np.abs(value), verify.BOUND_PS * 1e-12)


def slew_residue_check(residues: list) -> None:
    """Refuse a table whose interpolation between index_1 rows misses the bound."""
    missed = [r for r in residues if not r["slew_ratio"] <= 1.0]
    if missed:
        raise CharacteriseError(
            "slew interpolation of the written tables misses the 5 % or 2 ps bound: "
            + "; ".join(f"{r['cell']} {r['arc']} {r['slew_table']} at {r['corner']}, "
                        f"{r['slew_at'] * 1e12:g} ps into {r['slew_load'] * 1e15:.3g} fF, "
                        f"{r['slew_residue'] * 1e12:.2f} ps ({r['slew_ratio']:.2f} of the bound)"
                        for r in missed))


def edge_tables(edge: str) -> tuple[str, str]:
    return (f"cell_{edge}", f"{edge}_transition")


def residue_record(residue) -> dict:
    return {"table": residue.table, "slew": residue.slew, "load": residue.load,
            "value": residue.value, "residue": residue.residue,
            "allowance": residue.allowance, "ratio": residue.ratio}


def refine_edges(evaluate_for, edges: tuple, slews, load_min: float,
                 load_max: float) -> tuple:
    """Load grid of the edges whose tables meet the bound, and the edges left out.

    Every table is held to the bound halfway in both axes and on its index_1
    rows halfway between loads, once the load axis is refined. An edge whose
    table misses there is left out, and the axis is refined again for the
    edges that remain, so the written grid serves only the written tables.
    Returns the grid (None when no edge remains), the kept edges and one
    record per left-out edge with its worst residue.
    """
    kept, dropped = tuple(edges), []
    while kept:
        grid = liberty.refine_load_axis(evaluate_for(kept), slews, load_min, load_max,
                                        bound=bound_allowance)
        over = []
        for edge in kept:
            names = [name for name in edge_tables(edge) if name in grid.by_table]
            found = [(kind, getattr(grid.by_table[name], kind))
                     for name in names for kind in ("centre", "load")]
            kind, worst = max(found, key=lambda pair: pair[1].ratio)

            # An edge over the bound between index_1 rows is kept, because the
            # slew residue check must fail the run on it rather than a pending
            # row leave it out
            if any(not grid.by_table[name].slew.ratio <= 1.0 for name in names):
                continue
            if not worst.ratio <= 1.0:
                over.append(edge)
                dropped.append({"edge": edge, "kind": kind, "points": len(grid.loads),
                                **residue_record(worst)})
        if not over:
            return grid, kept, dropped
        kept = tuple(edge for edge in kept if edge not in over)
    return None, kept, dropped


def left_row(record: dict, run: dict) -> str:
    """The pending row that leaves out an edge whose table misses the bound."""
    where = ("halfway in both axes" if record["kind"] == "centre"
             else "on an index_1 row halfway between two loads")
    key = LeftEdge(record["cell"], record["arc"], record["edge"], record["corner"]).key
    return (f"{key}   left out of the library, {record['table']} residue "
            f"{record['residue'] * 1e12:.3f} ps {where} ({record['slew'] * 1e12:g} ps into "
            f"{record['load'] * 1e15:.2f} fF), {record['ratio']:.2f} of the 5 % or 2 ps bound "
            f"at {record['points']} load points, run commit {run['commit']} "
            f"'{run['command']}'")


def cell_entry(model: dict, cell_name: str, cmax: float, residues: list, left: set,
               view: str = DEFAULT_VIEW) -> dict:
    """Liberty entry of one cell, with only the edges that the library holds.

    Appends one residue row per arc to residues. Its "tables" hold the worst
    residues of every written table, and its "left" the edges whose tables
    miss the bound and are therefore not written.
    """
    cell = find_cell(cell_name)
    corner = model["corner"]
    arcs = []
    for arc in cell.arcs:
        kept = tuple(edge for edge in ("rise", "fall")
                     if LeftEdge(cell_name, arc.name, edge, corner) not in left)
        if not kept:
            continue
        grid, kept, dropped = refine_edges(
            lambda edges: table_evaluator(model, arc.name, edges, view), kept,
            np.array(LIBERTY_SLEWS), FIRST_LOAD, cmax)
        place = {"cell": cell_name, "arc": arc.name, "corner": corner}
        dropped = [{**place, **record} for record in dropped]
        if grid is None:
            residues.append({**place, "edges": [], "tables": [], "left": dropped})
            continue
        tables = [{**place, "table": name, "points": len(grid.loads),
                   **{kind: residue_record(getattr(found, kind))
                      for kind in ("load", "slew", "centre")}}
                  for name, found in grid.by_table.items()]
        slew = grid.slew_worst
        residues.append({"cell": cell_name, "arc": arc.name, "corner": corner,
                         "edges": list(kept), "points": len(grid.loads),
                         "converged": grid.converged, "table": grid.worst.table,
                         "residue": grid.worst.residue, "value": grid.worst.value,
                         "ratio": grid.worst.ratio, "slew_table": slew.table,
                         "slew_at": slew.slew, "slew_load": slew.load,
                         "slew_residue": slew.residue, "slew_value": slew.value,
                         "slew_ratio": slew.ratio,
                         "load_bound_residue": grid.load_bound_worst.residue,
                         "load_bound_ratio": grid.load_bound_worst.ratio,
                         "centre_table": grid.centre_worst.table,
                         "centre_residue": grid.centre_worst.residue,
                         "centre_ratio": grid.centre_worst.ratio,
                         "tables": tables, "left": dropped})
        arcs.append({"related_pin": arc.related_pin, "pin": arc.pin,
                     "timing_sense": arc.timing_sense, "timing_type": "combinational",
                     "index_1": list(grid.slews), "index_2": list(grid.loads),
                     "tables": grid.tables})
    inputs = [{"name": pin, "rise_capacitance": model["input_capacitance"][pin]["rise"],
               "fall_capacitance": model["input_capacitance"][pin]["fall"]}
              for pin in cell.inputs]
    return {"name": cell_name, "area": cell.area, "inputs": inputs,
            "outputs": [{"name": cell.output, "function": cell.function, "max_capacitance": cmax}],
            "arcs": arcs}


def _load(source: Path, cell_name: str, corner_name: str) -> dict:
    return load_model(model_path(source, cell_name, corner_name), find_cell(cell_name),
                      find_corner(corner_name))


def limit_job(cell_name: str, source: Path, view: str) -> tuple[tuple[float, str], dict]:
    return timed_calls(lambda: max_capacitance({k: _load(source, cell_name, k)
                                                for k in LIMIT_CORNERS}, cell_name, view))


def entry_job(cell_name: str, corner_name: str, cmax: float, left: set, view: str,
              source: Path):
    residues = []
    entry, phase = timed_calls(lambda: cell_entry(_load(source, cell_name, corner_name),
                                                  cell_name, cmax, residues, left, view))
    return entry, residues, phase


def write_library(library: str, corners: list[str], run: dict, cells: list[str], source: Path,
                  view: str = DEFAULT_VIEW, workers: int | None = None) -> dict:
    """Liberty of every corner from the models in source, cells and corners side by side.

    max_capacitance is taken from the models of every limit corner, which
    source must hold whether or not the run writes their Liberty.
    """
    source = Path(source)
    left = left_edges()
    workers = workers or len(os.sched_getaffinity(0))
    with job_pool(workers) as pool:
        found = dict(zip(cells, pool.map(limit_job, cells, [source] * len(cells),
                                         [view] * len(cells))))
        limits = {c: limit for c, (limit, _) in found.items()}
        jobs = {(c, k): pool.submit(entry_job, c, k, limits[c][0], left, view, source)
                for k in corners for c in cells}
        done = {key: job.result() for key, job in jobs.items()}
    phases = add_phases(*({"limits": phase} for _, phase in found.values()),
                        *({"tables": phase} for *_, phase in done.values()))
    residues, tables, dropped, written = [], [], [], {}
    for corner_name in corners:
        corner = find_corner(corner_name)
        header = liberty.read_kit_header(corner)
        entries = []
        for cell_name in cells:
            entry, rows, _ = done[(cell_name, corner_name)]
            entries.append(entry)
            for row in rows:
                tables += row.pop("tables", [])
                dropped += row.pop("left", [])
                if row["edges"]:
                    residues.append(row)
        folder = source / "lib" / library
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{corner_name}.lib"
        liberty.write_liberty(path, f"{library}_{corner_name}", corner, header, entries,
                              run_text(run))
        written[corner_name] = {"path": path, "cells": entries}
    slew_residue_check(residues)
    return {"written": written, "residues": residues, "tables": tables, "left": dropped,
            "max_capacitance": limits, "phases": phases}


# ==========================================================================
# Summary report
# ==========================================================================

def summary(run: dict, models: list[dict], result: dict) -> str:
    lines = [f"Regenerated by `python -m aldric characterise --report "
             f"reports/characterisation.md`; run {run_text(run)}.", "",
             "# Characterisation", "",
             "The driver model of each cell and corner is summarised below. C_comp is the mean "
             "of the ramp curve over 0 to VDD in the high and low states.", "",
             "| Cell | Corner | R_fix (ohm) | C_comp (fF) | A rise / fall capacitance (fF) | "
             "Fallbacks | Coefficient excursions |",
             "|---|---|---|---|---|---|---|"]
    for model in models:
        arc = next(iter(model["arcs"].values()))
        pin = model["input_capacitance"]["A"]
        lines.append(f"| {model['cell']} | {model['corner']} | {arc['rfix']:g} | "
                     f"{model['ccomp']['value'] * 1e15:.3f} | "
                     f"{pin['rise'] * 1e15:.3f} / {pin['fall'] * 1e15:.3f} | "
                     f"{len(model['fallbacks'])} | {len(model['excursions'])} |")
    lines += ["", f"The load axis of each written timing group is refined to at most "
              f"{liberty.LOAD_CAP} points under the grid rule of 1 % or 0.5 ps, judged on every "
              "index_1 row halfway between neighbouring loads. Halfway between neighbouring "
              "index_1 rows, at every load, the table is held to the 5 % or 2 ps bound, because "
              "load points cannot lower that residue and a characterisation that misses it "
              "fails. Halfway in both axes, and on the index_1 rows halfway between loads, a "
              "table that still misses the 5 % or 2 ps bound is not written, and its edge and "
              "corner leave the library. The largest of each residue against its rule is given "
              "for the tables that the library holds, as linear or bilinear interpolation "
              "against the calculator.", "",
              "| Cell | Arc | Corner | Edges written | Loads | max_capacitance (fF) | "
              "Load residue (ps) | Share of the grid rule | Load residue against the bound | "
              "Halfway in both axes against the bound | "
              "Slew residue (ps) | Share of the bound |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for residue in result["residues"]:
        lines.append(f"| {residue['cell']} | {residue['arc']} | {residue['corner']} | "
                     f"{', '.join(residue['edges'])} | {residue['points']} | "
                     f"{result['max_capacitance'][residue['cell']][0] * 1e15:.1f} | "
                     f"{residue['residue'] * 1e12:.3f} ({residue['table']}) | "
                     f"{residue['ratio']:.2f} | {residue['load_bound_ratio']:.2f} "
                     f"({residue['load_bound_residue'] * 1e12:.3f} ps) | "
                     f"{residue['centre_ratio']:.2f} ({residue['centre_residue'] * 1e12:.3f} ps, "
                     f"{residue['centre_table']}) | "
                     f"{residue['slew_residue'] * 1e12:.3f} "
                     f"({residue['slew_table']}, {residue['slew_at'] * 1e12:g} ps) | "
                     f"{residue['slew_ratio']:.2f} |")
    dropped = result.get("left", [])
    if dropped:
        lines += ["", "## Edges left out by their residue", "",
                  "The edges below are not written, because a table of theirs misses the "
                  "5 % or 2 ps bound at its final load points. Each must stand in "
                  "signoff/pending as the row given, and a build test fails while it does not.",
                  "", "```"]
        lines += [left_row(record, run) for record in dropped]
        lines.append("```")
    return "\n".join(lines) + "\n"


# ==========================================================================
# One characterisation run
# ==========================================================================

def whole_library(library: str, cells: list[str], corners: list[str]) -> bool:
    """Refuse an empty or repeated name; True when the run covers the whole library."""
    for what, names in (("cell", cells), ("corner", corners)):
        if not names:
            raise CharacteriseError(f"the run names no {what}")
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise CharacteriseError(f"the run names {what} {', '.join(twice)} twice")
    return set(cells) == set(LIBRARIES[library]) and set(corners) == set(BUILT_CORNERS)


def write_reports(folder: Path, run: dict, models: list[dict], result: dict, started: float,
                  files: int) -> str:
    """The summary, the residues and characterise.json, written last with the phase times.

    The reports phase, added to result, runs from started (a process_time
    reading) to the writing of characterise.json, and its runs count the
    files written, the reports and the given files.
    """
    reports = Path(folder) / "reports"
    write_text(reports / outputs.RESIDUES, json.dumps({
        "run": run, "tables": result.get("tables", []),
        "left": [{**record, "row": left_row(record, run)}
                 for record in result.get("left", [])]}, indent=1))
    text = summary(run, models, result)
    write_text(reports / "characterisation.md", text)
    result["phases"] = add_phases(result["phases"], {"reports": {
        "seconds": time.process_time() - started, "runs": files + len(outputs.REPORTS)}})
    write_text(reports / "characterise.json", json.dumps({
        "run": run, "residues": result["residues"],
        "max_capacitance": {c: {"farads": v[0], "corner": v[1]}
                            for c, v in result["max_capacitance"].items()},
        "fallbacks": [f for m in models for f in m["fallbacks"]],
        "excursions": [e for m in models for e in m["excursions"]],
        "phases": phase_rows(result["phases"])}, indent=1))
    return text


def run_library(library: str, cells: list[str], corners: list[str], run: dict,
                view: str = DEFAULT_VIEW, workers: int | None = None, progress=None,
                build: Path | None = None) -> dict:
    """Capture, models, Liberty, Verilog and reports of one run, installed whole or not at all.

    A run of the whole library installs its set as build/current. Any other
    run keeps its set under build/partial. A failed or interrupted run
    removes its staging folder and leaves build/current as it was.
    """
    whole = whole_library(library, cells, corners)
    limit_only = [k for k in LIMIT_CORNERS if k not in corners]
    build = Path(build or BUILD)
    staged = runs = None
    with watch("characterise") as stop:
        try:
            staged = outputs.staging_folder(build)
            runs = outputs.own_folder(build / "runs" / "characterise")
            captured = capture_all(cells, list(corners) + limit_only, run, staged, runs, workers,
                                   progress)
            result = write_library(library, corners, run, cells, staged, view, workers)
            result["phases"] = add_phases(captured, result["phases"])
            started, verilog = time.process_time(), []
            if REFERENCE_CORNER in result["written"]:
                from .verilog import write_models
                order = [REFERENCE_CORNER] + [c for c in corners if c != REFERENCE_CORNER]
                verilog = write_models({c: result["written"][c]["cells"] for c in order},
                                       staged / "verilog", VERILOG_ENTRY)
            models = [json.loads(model_path(staged, c, k).read_text())
                      for k in corners for c in cells]
            text = write_reports(staged, run, models, result, started, len(verilog))
            note = None
            if not whole:
                note = outputs.partial_note(f"{', '.join(cells)} at {', '.join(corners)}")
                write_text(staged / "README.txt", f"{note}\nRun {run_text(run)}.\n")
            outputs.write_manifest(staged, run)

            # A signal from here on is held until the set is in place
            with stop.held():
                if whole:
                    folder = outputs.install(build, staged)
                    stop.kept = (f"the set of run {run_text(run)} is installed whole and its "
                                 "run folders were removed")
                else:
                    folder = outputs.keep_partial(build, staged)
                    stop.kept = (f"the partial set of run {run_text(run)} is kept whole "
                                 "and its run folders were removed")
        except BaseException:
            if staged is not None:
                shutil.rmtree(staged, ignore_errors=True)
            if runs is not None and stop.received:
                shutil.rmtree(runs, ignore_errors=True)
            raise
        shutil.rmtree(runs, ignore_errors=True)
        stop.check()
    for entry in result["written"].values():
        entry["path"] = (build / "lib" / library / entry["path"].name if whole
                         else folder / "lib" / library / entry["path"].name)
    return {**result, "whole": whole, "folder": folder, "note": note, "models": models,
            "limit_only": limit_only, "summary": text}
