# ==========================================================================
# cli.py  aldric command line
# ==========================================================================

import argparse
import json
import logging
import math
import re
import sys
import time
from pathlib import Path

from . import calculator, characterise, liberty, verify
from .capture import CaptureError, Job, capture_arc
from .cells import LIBRARIES, CellError, cell as find_cell
from .corners import (BUILT_CORNERS, REFERENCE_CORNER, CornerError, corner as find_corner,
                      device_models)
from .liberty import LibertyError
from .model import ModelError, load_model, model_path
from .output import write_text
from .pending import PendingError, left_edges, rows as pending_rows
from .runid import run_id, run_text
from .spice import SimulationError
from .verilog import VerilogError

DEFAULT_POINT = dict(cell="aldric__inv_2", arc="A-Y", edge="fall", slew="60p", load="17f",
                     corner="ss_125C_1v60")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_QUANTITY = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)(?:s|f|F)?$", re.IGNORECASE)
_LOAD = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(?:([fpnum])F?|F)$")
MAX_LOAD = 100e-12
BENCH_REPEATS = 50
BENCH_SWEEP = 11            # points of the warm ngspice session, the first untimed


class UsageError(ValueError):
    pass


def quantity(text: str, what: str) -> float:
    match = _QUANTITY.match(text.strip())
    if not match:
        raise UsageError(f"{what} '{text}' is not a number with an optional f, p, n, u or m suffix")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def parse_load(spec: str) -> float:
    """A lumped load with a unit: '17f', '17fF', '0.017p' or 'c:17f', above 0 and at most 100 pF."""
    text = spec.strip()
    if text.lower().startswith("c:"):
        text = text[2:]
    elif ":" in text:
        kind = text.split(":", 1)[0]
        raise UsageError(f"load kind '{kind}' is not built yet; only lumped loads (c:VALUE)")
    match = _LOAD.match(text)
    if not match:
        raise UsageError(f"load '{spec}' is not a capacitance with a unit "
                         "(f, p, n, u or m, optionally followed by F, as in 17f or 0.017pF)")
    value = float(match.group(1)) * SUFFIX[match.group(2) or ""]
    if not 0 < value <= MAX_LOAD:
        raise UsageError(f"load '{spec}' must lie above 0 and at most {MAX_LOAD * 1e12:g} pF")
    return value


# ==========================================================================
# Commands
# ==========================================================================

def cmd_characterise(args) -> int:
    if args.library not in LIBRARIES:
        raise UsageError(f"unknown library '{args.library}' (known: {', '.join(LIBRARIES)})")
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    if not corners:
        raise UsageError(f"--corners '{args.corners}' names no corner "
                         f"(known: {', '.join(BUILT_CORNERS)})")
    for name in corners:
        find_corner(name)
    cells = [c.strip() for c in args.cells.split(",") if c.strip()] if args.cells \
        else LIBRARIES[args.library]
    for name in cells:
        find_cell(name)
    device_models()
    run = run_id(corners)
    started = time.time()
    progress = None
    if not args.quiet:
        from tqdm import tqdm
        progress = tqdm(total=len(cells) * len(corners), desc="capture", unit="job")
    characterise.capture_all(cells, corners, run, args.workers, progress)
    if progress:
        progress.close()
    result = characterise.write_library(args.library, corners, run, cells)
    if REFERENCE_CORNER in result["written"]:
        from .verilog import write_models
        order = [REFERENCE_CORNER] + [c for c in corners if c != REFERENCE_CORNER]
        write_models({c: result["written"][c]["cells"] for c in order},
                     characterise.BUILD / "verilog", characterise.VERILOG_ENTRY)
    models = [json.loads(model_path(characterise.BUILD, c, k).read_text())
              for k in corners for c in cells]
    reports = characterise.BUILD / "reports"
    write_text(reports / "characterise.json", json.dumps({
        "run": run, "residues": result["residues"],
        "max_capacitance": {c: {"farads": v[0], "corner": v[1]}
                            for c, v in result["max_capacitance"].items()},
        "fallbacks": [f for m in models for f in m["fallbacks"]],
        "excursions": [e for m in models for e in m["excursions"]]}, indent=1))
    summary = characterise.summary(run, models, result)
    write_text(reports / "characterisation.md", summary)
    if args.report:
        write_text(args.report, summary)
    fallbacks = sum(len(m["fallbacks"]) for m in models)
    print(f"run: {run_text(run)}")
    for corner_name, entry in result["written"].items():
        print(f"liberty: {entry['path'].relative_to(characterise.ROOT)}")
    for residue in result["residues"]:
        state = "" if residue["converged"] else "  (point cap reached)"
        print(f"grid: {residue['cell']} {residue['arc']} {residue['corner']} "
              f"{'/'.join(residue['edges'])} {residue['points']} loads, worst residue "
              f"{residue['residue'] * 1e12:.3f} ps ({residue['ratio']:.2f} of the grid rule)"
              f"{state}")
    print(f"fallbacks to a single waveform: {fallbacks}")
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


def cmd_delay(args) -> int:
    cell, corner, slew, load = _point_args(args)
    model = load_model(model_path(characterise.BUILD, cell.name, corner.name), cell, corner)
    row = left_row(cell.name, args.arc, args.edge, corner.name)
    result = calculator.lumped_delay(model, args.arc, args.edge, slew, load)
    if row:
        print("this edge is left out of the written library:")
        print(f"  {row}")
    print(f"{cell.name} {args.arc} {args.edge} at {corner.name}, input slew "
          f"{slew * 1e12:g} ps, load {load * 1e15:g} fF")
    print(f"  aldric   delay {result.delay * 1e12:9.3f} ps   slew {result.slew * 1e12:9.3f} ps")
    if args.check:
        point = verify.Point(cell.name, args.arc, args.edge, corner.name, slew, load, label="p001")
        verify.run_direct([point], characterise.BUILD / "runs" / "delay_check")
        direct = point.direct
        print(f"  ngspice  delay {direct['delay'] * 1e12:9.3f} ps   "
              f"slew {direct['slew'] * 1e12:9.3f} ps")
        print(f"  error    delay {_error_text(result.delay, direct['delay'])}   "
              f"slew {_error_text(result.slew, direct['slew'])}")
    return 0


def cmd_verify(args) -> int:
    points = verify.load_points(Path(args.points))
    corners = sorted({p.corner for p in points})
    run = run_id(corners)
    models = {}
    for point in points:
        key = (point.cell, point.corner)
        if key not in models:
            models[key] = load_model(model_path(characterise.BUILD, *key),
                                     find_cell(key[0]), find_corner(key[1]))
    tables = {name: liberty.read_tables(characterise.BUILD / "lib" / args.library / f"{name}.lib")
              for name in corners}
    verify.run_direct(points, characterise.BUILD / "runs" / "unseen")
    records = verify.compare(points, models)
    left = {(e.cell, e.arc, e.edge, e.corner) for e in left_edges()}
    results = verify.gate(records, points, left)
    lookups = verify.liberty_compare(points, tables, left)
    lookup_results = verify.gate(lookups, points, left)
    status = verify.left_status(records, left)
    text = verify.report(records, results, run, status, lookups, lookup_results)
    write_text(characterise.BUILD / "reports" / "unseen_points.md", text)
    if args.report:
        write_text(args.report, text)
    print(text)
    stale = [e for e in status if e["passed"] is not False]
    for entry in stale:
        cell, arc, edge, corner = entry["key"]
        why = entry.get("reason") or "every unseen point now passes; remove the row"
        print(f"pending row left:arc:{cell}/{arc}/{edge}/{corner}: {why}")
    failed = False
    for title, judged in (("unseen-point gate", results), ("Liberty lookup gate", lookup_results)):
        missed = [r for r in judged if not r["passed"]]
        if missed:
            failed = True
            print(f"{title} FAILED: " + ", ".join(
                f"{r['arc_class']} {r['corner']}" + (f" ({r['reason']})" if "reason" in r else "")
                for r in missed))
        else:
            print(f"{title} passed")
    return 1 if failed or stale else 0


def cmd_capture(args) -> int:
    cell, corner = find_cell(args.cell), find_corner(args.corner)
    arc = cell.arc(args.arc)
    folder = characterise.BUILD / "runs" / "capture_check" / corner.name / cell.name
    capture_arc(Job(cell, corner, folder), arc)
    print(f"capture of {cell.name} {arc.name} at {corner.name} settled")
    return 0


def cmd_bench(args) -> int:
    cell, corner, slew, load = _point_args(args)
    path = model_path(characterise.BUILD, cell.name, corner.name)

    # Calculator, cold and warm
    started = time.perf_counter()
    model = load_model(path, cell, corner)
    calculator.lumped_delay(model, args.arc, args.edge, slew, load)
    cold = time.perf_counter() - started
    started = time.perf_counter()
    for _ in range(BENCH_REPEATS):
        calculator.lumped_delay(model, args.arc, args.edge, slew, load)
    warm = (time.perf_counter() - started) / BENCH_REPEATS

    # ngspice, one-off and one more point in a loaded session
    points = [verify.Point(cell.name, args.arc, args.edge, corner.name, slew, load,
                           label=f"p{index:03d}") for index in range(1, BENCH_SWEEP + 1)]
    started = time.perf_counter()
    verify.run_direct(points[:1], characterise.BUILD / "runs" / "bench_one")
    one_off = time.perf_counter() - started
    marginal = verify.session_point_time(points, characterise.BUILD / "runs" / "bench_session")

    print(f"benchmark {cell.name} {args.arc} {args.edge} {corner.name} slew {slew * 1e12:g} ps "
          f"load {load * 1e15:g} fF")
    print(f"  calculator, one evaluation, model loaded  {warm * 1e3:10.3f} ms "
          f"(mean of {BENCH_REPEATS})")
    print(f"  calculator, model load and one evaluation {cold * 1e3:10.3f} ms")
    print(f"  ngspice, one more point in a session      {marginal * 1e3:10.1f} ms "
          f"(ngspice's clock over points 2 to {BENCH_SWEEP})")
    print(f"  ngspice, one-off run                      {one_off * 1e3:10.1f} ms")
    print(f"  ratio against one more ngspice point      {marginal / warm:10.0f}x (target 1000x)")
    print(f"  ratio of one-off runs                     {one_off / cold:10.0f}x")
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
    p.set_defaults(run=cmd_characterise)

    p = verbs.add_parser("delay", help="one delay into an unseen load")
    _point_options(p)
    p.add_argument("--check", action="store_true", help="also run ngspice directly")
    p.set_defaults(run=cmd_delay)

    p = verbs.add_parser("verify", help="unseen points against direct ngspice runs")
    p.add_argument("--points", default=str(verify.POINTS_FILE))
    p.add_argument("--library", default="aldric")
    p.add_argument("--report", default="")
    p.set_defaults(run=cmd_verify)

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
    try:
        return args.run(args)
    except (UsageError, CellError, CornerError, ModelError, calculator.CalculatorError,
            verify.VerifyError, LibertyError, characterise.CharacteriseError,
            CaptureError, SimulationError, PendingError, VerilogError) as exc:
        print(f"aldric: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
