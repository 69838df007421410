# ==========================================================================
# cli.py  aldric command line
# ==========================================================================

import argparse
import json
import logging
import re
import sys
import time
from pathlib import Path

from . import calculator, characterise, verify
from .capture import CaptureError, Job, capture_arc
from .cells import LIBRARIES, CellError, cell as find_cell
from .corners import BUILT_CORNERS, CornerError, corner as find_corner
from .liberty import LibertyError
from .model import ModelError, load_model, model_path
from .pending import PendingError, left_edges
from .runid import run_id, run_text
from .spice import SimulationError

DEFAULT_POINT = dict(cell="aldric__inv_2", arc="A-Y", edge="rise", slew="60p", load="17f",
                     corner="ss_125C_1v60")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_QUANTITY = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)(?:s|f|F)?$", re.IGNORECASE)


class UsageError(ValueError):
    pass


def quantity(text: str, what: str) -> float:
    match = _QUANTITY.match(text.strip())
    if not match:
        raise UsageError(f"{what} '{text}' is not a number with an optional f, p, n, u or m suffix")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def parse_load(spec: str) -> float:
    """A lumped load: '17f', '0.017p' or 'c:17f'."""
    text = spec.strip()
    if text.lower().startswith("c:"):
        text = text[2:]
    elif ":" in text:
        kind = text.split(":", 1)[0]
        raise UsageError(f"load kind '{kind}' is not built yet; only lumped loads (c:VALUE)")
    value = quantity(text, "load")
    if not value > 0:
        raise UsageError(f"load '{spec}' must be positive")
    return value


# ==========================================================================
# Commands
# ==========================================================================

def cmd_characterise(args) -> int:
    if args.library not in LIBRARIES:
        raise UsageError(f"unknown library '{args.library}' (known: {', '.join(LIBRARIES)})")
    corners = [c for c in args.corners.split(",") if c]
    for name in corners:
        find_corner(name)
    cells = args.cells.split(",") if args.cells else LIBRARIES[args.library]
    for name in cells:
        find_cell(name)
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
    if "tt_025C_1v80" in result["written"]:
        from .verilog import write_models
        write_models(result["written"]["tt_025C_1v80"]["cells"], "tt_025C_1v80",
                     characterise.BUILD / "verilog", characterise.VERILOG_ENTRY)
    report = characterise.BUILD / "reports" / "characterise.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    models = [json.loads(model_path(characterise.BUILD, c, k).read_text())
              for k in corners for c in cells]
    report.write_text(json.dumps({
        "run": run, "residues": result["residues"],
        "max_capacitance": {c: {"farads": v[0], "corner": v[1]}
                            for c, v in result["max_capacitance"].items()},
        "fallbacks": [f for m in models for f in m["fallbacks"]],
        "excursions": [e for m in models for e in m["excursions"]]}, indent=1))
    fallbacks = sum(len(m["fallbacks"]) for m in models)
    (characterise.BUILD / "reports" / "characterisation.md").write_text(
        characterise.summary(run, models, result))
    print(f"run: {run_text(run)}")
    for corner_name, entry in result["written"].items():
        print(f"liberty: {entry['path'].relative_to(characterise.ROOT)}")
    for residue in result["residues"]:
        state = "" if residue["converged"] else "  (point cap reached)"
        print(f"grid: {residue['cell']} {residue['arc']} {residue['corner']} "
              f"{residue['points']} loads, worst residue {residue['residue'] * 1e12:.3f} ps "
              f"({residue['ratio']:.2f} of its allowance){state}")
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
    return cell, corner, slew, load


def cmd_delay(args) -> int:
    cell, corner, slew, load = _point_args(args)
    model = load_model(model_path(characterise.BUILD, cell.name, corner.name), cell, corner)
    result = calculator.lumped_delay(model, args.arc, args.edge, slew, load)
    print(f"{cell.name} {args.arc} {args.edge} at {corner.name}, input slew "
          f"{slew * 1e12:g} ps, load {load * 1e15:g} fF")
    print(f"  aldric   delay {result.delay * 1e12:9.3f} ps   slew {result.slew * 1e12:9.3f} ps")
    if args.check:
        point = verify.Point(cell.name, args.arc, args.edge, corner.name, slew, load, label="p001")
        verify.run_direct([point], characterise.BUILD / "runs" / "delay_check")
        direct = point.direct
        print(f"  ngspice  delay {direct['delay'] * 1e12:9.3f} ps   "
              f"slew {direct['slew'] * 1e12:9.3f} ps")
        print(f"  error    delay {100 * (result.delay - direct['delay']) / direct['delay']:+8.2f} %"
              f"    slew {100 * (result.slew - direct['slew']) / direct['slew']:+8.2f} %")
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
    verify.run_direct(points, characterise.BUILD / "runs" / "unseen")
    records = verify.compare(points, models)
    left = {(e.cell, e.arc, e.edge, e.corner) for e in left_edges()}
    results = verify.gate(records, points, left)
    status = verify.left_status(records, left)
    text = verify.report(records, results, run, status)
    out = characterise.BUILD / "reports" / "unseen_points.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if args.report:
        Path(args.report).write_text(text)
    print(text)
    failed = [r for r in results if not r["passed"]]
    stale = [e for e in status if e["passed"] is not False]
    for entry in stale:
        cell, arc, edge, corner = entry["key"]
        why = entry.get("reason") or "every unseen point now passes; remove the row"
        print(f"pending row left:arc:{cell}/{arc}/{edge}/{corner}: {why}")
    if failed:
        print("unseen-point gate FAILED: " + ", ".join(f"{r['arc_class']} {r['corner']}"
                                                     for r in failed))
    if failed or stale:
        return 1
    print("unseen-point gate passed")
    return 0


def cmd_capture(args) -> int:
    cell, corner = find_cell(args.cell), find_corner(args.corner)
    arc = cell.arc(args.arc)
    folder = characterise.BUILD / "runs" / "capture_check" / corner.name / cell.name
    capture_arc(Job(cell, corner, folder), arc)
    print(f"capture of {cell.name} {arc.name} at {corner.name} settled")
    return 0


def cmd_bench(args) -> int:
    cell, corner, slew, load = _point_args(args)
    model = load_model(model_path(characterise.BUILD, cell.name, corner.name), cell, corner)
    repeats = 50
    started = time.perf_counter()
    for _ in range(repeats):
        calculator.lumped_delay(model, args.arc, args.edge, slew, load)
    ours = (time.perf_counter() - started) / repeats
    point = verify.Point(cell.name, args.arc, args.edge, corner.name, slew, load, label="p001")
    started = time.perf_counter()
    verify.run_direct([point], characterise.BUILD / "runs" / "bench")
    direct = time.perf_counter() - started
    print(f"benchmark {cell.name} {args.arc} {args.edge} {corner.name} slew {slew * 1e12:g} ps "
          f"load {load * 1e15:g} fF")
    print(f"  calculator per lumped-load evaluation  {ours * 1e3:10.3f} ms (mean of {repeats})")
    print(f"  direct ngspice run of the same point   {direct * 1e3:10.1f} ms (one run)")
    print(f"  ratio                                  {direct / ours:10.0f}x (target 1000x)")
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
    p.set_defaults(run=cmd_characterise)

    p = verbs.add_parser("delay", help="one delay into an unseen load")
    _point_options(p)
    p.add_argument("--check", action="store_true", help="also run ngspice directly")
    p.set_defaults(run=cmd_delay)

    p = verbs.add_parser("verify", help="unseen points against direct ngspice runs")
    p.add_argument("--points", default=str(verify.POINTS_FILE))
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
            CaptureError, SimulationError, PendingError) as exc:
        print(f"aldric: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
