# ==========================================================================
# cli.py  aldric command line
# ==========================================================================

import argparse
import logging
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from . import calculator, characterise, liberty, loads, verify
from .capture import Job, capture_arc
from .cells import CELLS, LIBRARIES, cell as find_cell
from .corners import (BUILT_CORNERS, LIMIT_CORNERS, REFERENCE_CORNER, corner as find_corner,
                      device_models)
from .errors import AldricError, UsageError
from .loads import Load, LoadError
from .model import load_model, model_path
from .output import write_text
from .outputs import check_set, own_folder
from .pending import left_edges, rows as pending_rows
from .runid import run_id, run_text
from .spice import ngspice
from .stop import watch

DEFAULT_POINT = dict(cell="aldric__inv_2", arc="A-Y", edge="fall", slew="60p", load="17f",
                     corner="ss_125C_1v60")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_QUANTITY = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?$", re.IGNORECASE)
BENCH_REPEATS = 50
BENCH_SWEEP = 11            # points of the warm ngspice session, the first untimed
BENCH_BATCH = 100
BENCH_LADDER = "rc:20,1k,200f,5f"
BENCH_ONE_OFF = 3             # one-off aldric delay processes, their median taken
BENCH_ONE_TARGET = 100        # batch of one against one more ngspice point
BENCH_BATCH_TARGET = 1000     # per load at a batch of 100
BENCH_START_LIMIT = 1.0       # s, one-off aldric delay process


def quantity(text: str, what: str) -> float:
    match = _QUANTITY.match(text.strip())
    if not match:
        raise UsageError(f"{what} '{text}' is not a time in seconds with an optional f, p, n, u "
                         "or m (60p, 60ps, 0.06n)")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def parse_load(spec: str) -> Load:
    try:
        return loads.parse_load(spec)
    except LoadError as exc:
        raise UsageError(str(exc)) from exc


# ==========================================================================
# Checks before any work
# ==========================================================================

def name_list(text: str, option: str, known) -> list[str]:
    """Names of a comma-separated option, each given once.

    A name is taken exactly as given, as --cell and --corner take it, so a
    name with a space beside it is refused as unknown by the caller.
    """
    names = text.split(",")
    what = option.removeprefix("--").rstrip("s")
    if not any(name.strip() for name in names):
        raise UsageError(f"{option} '{text}' names no {what} (known: {', '.join(known)})")
    for name in names:
        if name.strip() and names.count(name) > 1:
            raise UsageError(f"{option} names {what} '{name}' {names.count(name)} times")
    return names


def writable(folder: Path, what: str) -> None:
    """The folder, or the nearest one above it that exists, must take a new file."""
    existing = folder.absolute()
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise UsageError(f"{what} cannot be written: {existing} is not a folder")
    # An unnamed temporary file leaves no entry behind where the kernel offers
    # one, so a refused command still writes nothing.
    try:
        with tempfile.TemporaryFile(dir=existing, prefix=".aldric-probe-"):
            pass
    except OSError as exc:
        raise UsageError(f"{what} cannot be written: {existing}: "
                         f"{exc.strerror or exc}") from exc


def report_path(text: str, option: str) -> Path | None:
    if not text:
        return None
    if not text.isascii():
        raise UsageError(f"{option} '{text}' is not an ASCII file name")
    path = Path(text)
    if path.is_dir():
        raise UsageError(f"{option} {text} is a folder, not a file")
    writable(path.parent, f"{option} {text}")
    return path


def cell_corner_lists(args) -> tuple[list[str], list[str]]:
    if args.library not in LIBRARIES:
        raise UsageError(f"unknown library '{args.library}' (known: {', '.join(LIBRARIES)})")
    corners = name_list(args.corners, "--corners", BUILT_CORNERS)
    for name in corners:
        find_corner(name)
    cells = name_list(args.cells, "--cells", CELLS) if args.cells else LIBRARIES[args.library]
    for name in cells:
        find_cell(name)
    return cells, corners


def runs_ngspice() -> None:
    """Device models, the one ngspice and a writable build folder, in that order."""
    device_models()
    ngspice()
    writable(characterise.BUILD, f"build folder {characterise.BUILD}")


# ==========================================================================
# Commands
# ==========================================================================

def cmd_characterise(args) -> int:
    cells, corners = cell_corner_lists(args)
    if args.workers is not None and args.workers < 1:
        raise UsageError(f"--workers {args.workers} must be at least 1")
    report = report_path(args.report, "--report")
    runs_ngspice()

    # Refused before any capture
    characterise.whole_library(args.library, cells, corners)
    run = run_id(corners)
    started = time.time()
    captured = corners + [k for k in LIMIT_CORNERS if k not in corners]
    progress = None
    if not args.quiet:
        from tqdm import tqdm
        progress = tqdm(total=len(cells) * len(captured), desc="capture", unit="job")
    try:
        result = characterise.run_library(args.library, cells, corners, run, args.view,
                                          args.workers, progress)
    finally:
        if progress:
            progress.close()
    if report:
        write_text(report, result["summary"])
    models = result["models"]
    fallbacks = sum(len(m["fallbacks"]) for m in models)
    drive_fallbacks = sum(len(m["drive_fallbacks"]) for m in models)
    print(f"run: {run_text(run)}")
    sessions = sum(len(find_cell(name).arcs) for name in cells) * len(captured)
    print(f"ngspice: {sessions} sessions, "
          + ", ".join(f"{count} {kind}" for kind, count in
                      characterise.analysis_count(cells, captured).items()) + " analyses planned")
    print("phases: seconds summed over every job, ngspice phases by the session's own clock "
          "(wall time), the others CPU time")
    print(f"  {'phase':<16} {'clock':<8} {'seconds':>10} {'runs':>8}  counted")
    for row in characterise.phase_rows(result["phases"]):
        print(f"  {row['phase']:<16} {row['clock']:<8} {row['seconds']:>10.2f} "
              f"{row['runs']:>8}  {row['counted']}")
    if result["limit_only"]:
        print(f"limit: {', '.join(result['limit_only'])} captured for max_capacitance only, "
              "no Liberty written for them")
    for corner_name, entry in result["written"].items():
        print(f"liberty: {os.path.relpath(entry['path'], characterise.ROOT)}")
    for residue in result["residues"]:
        state = "" if residue["converged"] else "  (point cap reached)"
        print(f"grid: {residue['cell']} {residue['arc']} {residue['corner']} "
              f"{'/'.join(residue['edges'])} {residue['points']} loads, worst residue "
              f"{residue['residue'] * 1e12:.3f} ps ({residue['ratio']:.2f} of the grid rule)"
              f"{state}, slew residue {residue['slew_residue'] * 1e12:.3f} ps "
              f"({residue['slew_ratio']:.2f} of the bound)")
    print(f"fallbacks to a single waveform: {fallbacks} in the IBIS view, "
          f"{drive_fallbacks} in the drive view")
    if result["whole"]:
        print(f"installed: {os.path.relpath(result['folder'], characterise.ROOT)} as "
              "build/current")
    else:
        print(f"partial: {result['note']} Its set is "
              f"{os.path.relpath(result['folder'], characterise.ROOT)}.")
    print(f"characterise: {time.time() - started:.1f} s")
    return 0


def _point_args(args) -> tuple:
    cell = find_cell(args.cell)
    corner = find_corner(args.corner)
    cell.arc(args.arc)
    if args.edge not in ("rise", "fall"):
        raise UsageError(f"edge must be rise or fall, not '{args.edge}'")
    slew = quantity(args.slew, "slew")
    calculator.check_slew(slew)
    load = parse_load(args.load)
    device_models()
    return cell, corner, slew, load


def left_row(cell: str, arc: str, edge: str, corner: str) -> str | None:
    """The pending row that leaves an edge out of the written library, if any."""
    key = f"left:arc:{cell}/{arc}/{edge}/{corner}"
    reason = pending_rows().get(key)
    return None if reason is None else f"{key}   {reason}"


def _error_text(ours: float, direct: float) -> str:
    percent = verify.error_percent(ours, direct)
    shown = "     n/a" if math.isnan(percent) else f"{percent:+8.2f} %"
    return f"{shown} ({(ours - direct) * 1e12:+.3f} ps)"


def _figures(result) -> dict:
    """Delay and slew per node of a calculator result."""
    found = {"pin": (result.pin.delay, result.pin.slew)}
    if result.far is not None:
        found["far end"] = (result.far.delay, result.far.slew)
    return found


def _direct_figures(point: verify.Point) -> dict:
    found = {"pin": (point.direct[("pin", "delay")], point.direct[("pin", "slew")])}
    if point.load.has_far_end:
        found["far end"] = (point.direct[("far", "delay")], point.direct[("far", "slew")])
    return found


def _slowdown(figures: dict, reference: dict) -> str:
    parts = []
    for node, (delay, _) in figures.items():
        base = reference[node][0]
        ratio = f"{delay / base:.3f}x" if base > 0 and math.isfinite(delay) else "n/a"
        parts.append(f"{node} delay {ratio}")
    return ", ".join(parts)


def cmd_delay(args) -> int:
    cell, corner, slew, load = _point_args(args)
    if args.check:
        runs_ngspice()
    source = check_set(characterise.BUILD)
    model = load_model(model_path(source, cell.name, corner.name), cell, corner)
    result = _figures(calculator.load_delay(model, args.arc, args.edge, slew, load, args.view))
    reference = None
    if corner.name != REFERENCE_CORNER:
        base = find_corner(REFERENCE_CORNER)
        base_model = load_model(model_path(source, cell.name, base.name), cell, base)
        reference = _figures(calculator.load_delay(base_model, args.arc, args.edge, slew, load,
                                                   args.view))
    for name in [corner.name] + ([REFERENCE_CORNER] if reference else []):
        row = left_row(cell.name, args.arc, args.edge, name)
        if row:
            print(f"this edge is left out of the written library at {name}:")
            print(f"  {row}")
    print(f"{cell.name} {args.arc} {args.edge} at {corner.name}, input slew "
          f"{slew * 1e12:g} ps, load {load.spec()}, {args.view} view")
    for node, (delay, slew_out) in result.items():
        print(f"  aldric   {node:<8} delay {delay * 1e12:9.3f} ps   slew {slew_out * 1e12:9.3f} ps")
    if reference:
        print(f"  slowdown against {REFERENCE_CORNER}, aldric:  {_slowdown(result, reference)}")
    if args.check:
        names = [corner.name] + ([REFERENCE_CORNER] if reference else [])
        points = [verify.Point(cell.name, args.arc, args.edge, name, slew, load,
                               label=f"p{index:03d}") for index, name in enumerate(names, 1)]
        verify.run_direct(points, characterise.BUILD / "runs" / "delay_check")
        direct = {point.corner: _direct_figures(point) for point in points}
        for node, (delay, slew_out) in direct[corner.name].items():
            print(f"  ngspice  {node:<8} delay {delay * 1e12:9.3f} ps   "
                  f"slew {slew_out * 1e12:9.3f} ps")
        for node, (delay, slew_out) in direct[corner.name].items():
            ours = result[node]
            print(f"  error    {node:<8} delay {_error_text(ours[0], delay)}   "
                  f"slew {_error_text(ours[1], slew_out)}")
        if reference:
            print(f"  slowdown against {REFERENCE_CORNER}, ngspice: "
                  f"{_slowdown(direct[corner.name], direct[REFERENCE_CORNER])}")
    return 0


def cmd_verify(args) -> int:
    points = verify.load_points(Path(args.points))
    copies = {option: report_path(getattr(args, option), f"--{option}")
              for option in ("report", "summary", "separability")}
    runs_ngspice()
    corners = sorted({p.corner for p in points})
    run = run_id(corners)
    source = check_set(characterise.BUILD)
    models = {}
    for point in points:
        key = (point.cell, point.corner)
        if key not in models:
            models[key] = load_model(model_path(source, *key),
                                     find_cell(key[0]), find_corner(key[1]))
    lookup = args.library != "none"
    libraries = {name: source / "lib" / args.library / f"{name}.lib"
                 for name in corners} if lookup else {}
    tables = {name: liberty.read_tables(path) for name, path in libraries.items()}
    limits = {name: liberty.read_max_capacitance(path) for name, path in libraries.items()}
    verify.run_direct(points, characterise.BUILD / "runs" / "unseen")
    sessions = len({(p.cell, p.arc, p.corner) for p in points})
    print(f"ngspice: {sessions} sessions, {len(points)} direct transient runs")
    records = verify.compare(points, models)
    ibis = verify.compare(points, models, "ibis", "ibis")
    left = {(e.cell, e.arc, e.edge, e.corner) for e in left_edges()}
    results = verify.gate(records, points, left)
    ibis_results = verify.gate(ibis, points, left)
    lookups, beyond, lookup_results = [], [], []
    if lookup:
        outside = {p.label for p in verify.beyond_max_capacitance(points, tables, limits, left)}
        inside = [p for p in points if p.label not in outside]
        lookups = verify.liberty_compare(inside, tables, left)
        beyond = verify.liberty_compare([p for p in points if p.label in outside], tables, left)
        lookup_results = verify.gate(lookups, inside, left, verify.LOOKUP_KINDS)

    # Edges left out of cells or at corners that the point list does not visit
    # are the audit's to measure
    cells = {p.cell for p in points}
    status = verify.left_status(records, {key for key in left
                                          if key[0] in cells and key[3] in corners})
    reports = characterise.BUILD / "reports"
    command = "python -m " + run["command"]
    outputs = (
        (verify.report(records, results, run, status, lookups, lookup_results, ibis,
                       ibis_results, beyond, command),
         "unseen_points.md", copies["report"]),
        (verify.summary_report(records, run, status, command), "error_summary.md",
         copies["summary"]),
        (verify.separability_report(points, records, models, run, left, command),
         "separability.md", copies["separability"]))
    for text, name, copy in outputs:
        write_text(reports / name, text)
        if copy:
            write_text(copy, text)
    histograms = verify.write_histograms(records, left, reports, run)
    print(outputs[0][0])
    print(outputs[1][0])
    print(outputs[2][0])
    for path in histograms:
        print(f"histogram: {path.relative_to(characterise.ROOT)}")
    stale = [e for e in status if e["passed"] is not False]
    for entry in stale:
        cell, arc, edge, corner = entry["key"]
        why = entry.get("reason") or "every unseen point now passes; remove the row"
        print(f"pending row left:arc:{cell}/{arc}/{edge}/{corner}: {why}")
    failed = False
    if not lookup:
        print("Liberty lookup gate not run: --library none names no written library")
    for title, judged in (("unseen-point gate", results),
                          ("Liberty lookup gate", lookup_results if lookup else None)):
        if judged is None:
            continue
        missed = [r for r in judged if not r["passed"]]
        if missed:
            failed = True
            print(f"{title} FAILED: " + ", ".join(
                f"{r['arc_class']} {r['corner']}" + (f" ({r['reason']})" if "reason" in r else "")
                for r in missed))
        else:
            print(f"{title} passed")
    return 1 if failed or stale else 0


def cmd_audit(args) -> int:
    from . import audit
    report = report_path(args.report, "--report")
    runs_ngspice()
    check_set(audit.BUILD)
    return audit.main(report)


def cmd_map(args) -> int:
    from . import mapping
    writable(characterise.BUILD, f"build folder {characterise.BUILD}")
    source = check_set(mapping.BUILD)
    return mapping.main(source / "lib" / mapping.LIBRARY, mapping.BUILD / "runs" / "mapping")


def cmd_ccomp(args) -> int:
    from . import ccomp
    cells, corners = cell_corner_lists(args)
    source = check_set(characterise.BUILD)
    models = [load_model(model_path(source, c, k), find_cell(c), find_corner(k))
              for k in corners for c in cells]
    print(ccomp.report(models))
    return 0


def cmd_capture(args) -> int:
    cell, corner = find_cell(args.cell), find_corner(args.corner)
    arc = cell.arc(args.arc)
    runs_ngspice()
    folder = own_folder(characterise.BUILD / "runs" / "capture_check")
    capture_arc(Job(cell, corner, folder), arc)
    shutil.rmtree(folder)
    print(f"capture of {cell.name} {arc.name} at {corner.name} settled")
    return 0


def _calculator_times(model_path_, cell, corner, arc, edge, slew, loads, view) -> tuple:
    """Model load and first batch, then the mean time per load of repeated batches."""
    started = time.perf_counter()
    model = load_model(model_path_, cell, corner)
    calculator.load_delays(model, arc, edge, slew, loads, view)
    cold = time.perf_counter() - started
    repeats = max(1, BENCH_REPEATS // len(loads))
    started = time.perf_counter()
    for _ in range(repeats):
        calculator.load_delays(model, arc, edge, slew, loads, view)
    return cold, (time.perf_counter() - started) / (repeats * len(loads))


def _ngspice_times(cell, corner, arc, edge, slew, load) -> tuple:
    """One-off run and one more point in a loaded session, from ngspice's own clock."""
    folder = characterise.BUILD / "runs" / f"bench_{load.kind}"
    points = [verify.Point(cell.name, arc, edge, corner.name, slew, load, label=f"p{index:03d}")
              for index in range(1, BENCH_SWEEP + 1)]
    started = time.perf_counter()
    verify.run_direct(points[:1], folder / "one")
    one_off = time.perf_counter() - started
    return one_off, verify.session_point_time(points, folder / "session")


def _one_off_delay(cell, corner, arc, edge, slew, load) -> float:
    """Wall time of a whole `aldric delay` process, start-up and model load included."""
    command = [sys.executable, "-m", "aldric", "delay", "--cell", cell.name, "--arc", arc,
               "--edge", edge, "--slew", f"{slew * 1e12:g}p", "--load", load.spec(),
               "--corner", corner.name]
    times = []
    for _ in range(BENCH_ONE_OFF):
        started = time.perf_counter()
        done = subprocess.run(command, capture_output=True, text=True)
        times.append(time.perf_counter() - started)
        if done.returncode != 0:
            raise AldricError(f"one-off 'aldric delay' failed: {done.stderr.strip()}")
    return float(np.median(times))


def _target(name: str, ratio: float, target: float) -> str:
    return f"    {name:<62} {ratio:8.0f}x, target {target:g}x: " + \
        ("met" if ratio >= target else "MISSED")


def cmd_bench(args) -> int:
    cell, corner, slew, load = _point_args(args)
    runs_ngspice()
    path = model_path(check_set(characterise.BUILD), cell.name, corner.name)
    ladder = parse_load(BENCH_LADDER)
    batch = [loads.Load("c", c_near=value) for value in np.geomspace(1e-15, 200e-15, BENCH_BATCH)]
    print(f"benchmark {cell.name} {args.arc} {args.edge} {corner.name} slew {slew * 1e12:g} ps")
    measured, targets = (load, ladder), []
    for item in measured:
        one_off, marginal = _ngspice_times(cell, corner, args.arc, args.edge, slew, item)
        print(f"  load {item.spec()}")
        print(f"    ngspice, one more point in a session      {marginal * 1e3:10.1f} ms "
              f"(ngspice's clock over points 2 to {BENCH_SWEEP})")
        print(f"    ngspice, one-off run                      {one_off * 1e3:10.1f} ms")
        for view in calculator.VIEWS:
            cold, warm = _calculator_times(path, cell, corner, args.arc, args.edge, slew, [item],
                                           view)
            print(f"    {view:<5} view, one evaluation, model loaded {warm * 1e3:10.3f} ms, "
                  f"ratio {marginal / warm:6.0f}x against one more ngspice point")
            print(f"    {view:<5} view, model load and evaluation    {cold * 1e3:10.3f} ms, "
                  f"ratio {one_off / cold:6.0f}x against a one-off run")
            if item is load:
                targets.append(_target(f"{view} view, batch of one against one more point",
                                       marginal / warm, BENCH_ONE_TARGET))
        if item is load:
            for view in calculator.VIEWS:
                _, per_load = _calculator_times(path, cell, corner, args.arc, args.edge, slew,
                                                batch, view)
                print(f"    {view:<5} view, batch of {BENCH_BATCH} lumped loads (1 fF to "
                      f"200 fF), per load {per_load * 1e3:8.3f} ms, ratio "
                      f"{marginal / per_load:6.0f}x against one more ngspice point")
                targets.append(_target(f"{view} view, batch of {BENCH_BATCH} per load against "
                                       "one more point", marginal / per_load,
                                       BENCH_BATCH_TARGET))
            whole = _one_off_delay(cell, corner, args.arc, args.edge, slew, item)
            print(f"    aldric delay, one-off process (median of {BENCH_ONE_OFF}) "
                  f"{whole * 1e3:10.1f} ms, ratio {one_off / whole:6.0f}x against a one-off "
                  "ngspice run")
            targets.append(f"    {'one-off aldric delay, start-up included':<62} "
                           f"{whole * 1e3:8.0f} ms, target under {BENCH_START_LIMIT * 1e3:g} ms: "
                           + ("met" if whole < BENCH_START_LIMIT else "MISSED"))
    print("  targets")
    print("\n".join(targets))
    # A one-off run and a warm session per load
    print(f"ngspice: {2 * len(measured)} sessions, "
          f"{len(measured) * (1 + BENCH_SWEEP)} direct transient runs")
    return 0


# ==========================================================================
# Parser
# ==========================================================================

def _point_options(parser, defaults=DEFAULT_POINT):
    parser.add_argument("--cell", default=defaults["cell"])
    parser.add_argument("--arc", default=defaults["arc"])
    parser.add_argument("--edge", default=defaults["edge"])
    parser.add_argument("--slew", default=defaults["slew"])
    parser.add_argument("--load", default=defaults["load"])
    parser.add_argument("--corner", default=defaults["corner"])


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="aldric", description="waveform-based driver delay calculator")
    verbs = top.add_subparsers(dest="verb", required=True)

    p = verbs.add_parser("characterise", help="capture, model and write Liberty")
    p.add_argument("--library", default="aldric")
    p.add_argument("--corners", default=",".join(BUILT_CORNERS))
    p.add_argument("--cells", default="")
    p.add_argument("--workers", type=int, default=None)
    p.add_argument("--quiet", action="store_true")
    p.add_argument("--report", default="", help="also write the summary to this file")
    p.add_argument("--view", default=calculator.DEFAULT_VIEW, choices=calculator.VIEWS,
                   help="driver view that writes the Liberty tables")
    p.set_defaults(run=cmd_characterise)

    p = verbs.add_parser("delay", help="one delay into an unseen load")
    _point_options(p)
    p.add_argument("--view", default=calculator.DEFAULT_VIEW, choices=calculator.VIEWS)
    p.add_argument("--check", action="store_true", help="also run ngspice directly")
    p.set_defaults(run=cmd_delay)

    p = verbs.add_parser("verify", help="unseen points against direct ngspice runs")
    p.add_argument("--points", default=str(verify.POINTS_FILE))
    p.add_argument("--library", default="aldric",
                   help="written library to look up, or none for cells not written yet")
    p.add_argument("--report", default="", help="also write the point report to this file")
    p.add_argument("--summary", default="", help="also write the error summary to this file")
    p.add_argument("--separability", default="",
                   help="also write the separability report to this file")
    p.set_defaults(run=cmd_verify)

    p = verbs.add_parser("audit", help="written tables against direct ngspice runs")
    p.add_argument("--report", default="", help="also write the report to this file")
    p.set_defaults(run=cmd_audit)

    p = verbs.add_parser("map", help="map a 4-bit adder to every written library with Yosys")
    p.set_defaults(run=cmd_map)

    p = verbs.add_parser("ccomp", help="die capacitance by ramp and by AC")
    p.add_argument("--library", default="aldric")
    p.add_argument("--corners", default=",".join(BUILT_CORNERS))
    p.add_argument("--cells", default="")
    p.set_defaults(run=cmd_ccomp)

    p = verbs.add_parser("capture", help="capture one arc at one corner")
    p.add_argument("--cell", required=True)
    p.add_argument("--arc", default="A-Y")
    p.add_argument("--corner", required=True)
    p.set_defaults(run=cmd_capture)

    p = verbs.add_parser("bench", help="calculator time against a direct ngspice run")
    _point_options(p)
    p.set_defaults(run=cmd_bench)
    return top


def main(argv=None) -> int:
    logging.basicConfig(level=logging.WARNING, format="%(levelname)s %(name)s: %(message)s")
    args = parser().parse_args(argv)
    failure = None
    with watch(args.verb) as stop:
        try:
            try:
                status = args.run(args)
            finally:
                stop.armed = False
        except BaseException as exc:
            failure = exc

        # After a signal, whatever the verb ended with is the signal's doing
        if stop.received:
            stop.clean()
            print(f"aldric: error: {stop.message()}", file=sys.stderr)
            return 2
    if isinstance(failure, AldricError):
        print(f"aldric: error: {failure}", file=sys.stderr)
        return 2
    if failure is not None:
        raise failure
    return status


if __name__ == "__main__":
    sys.exit(main())
