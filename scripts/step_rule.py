# ==========================================================================
# step_rule.py  time-step rule study on the audit entries
# ==========================================================================
# Runs the table-audit entries of the written library and the fine-step
# sample at the reference step and at candidate divisors of the input slew,
# and prints time points, session times and the largest differences.
# Usage: build/venv/bin/python scripts/step_rule.py [--corners C] [--divisors D]

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldric import audit, liberty, steprule                        # noqa: E402
from aldric.capture import CAPTURE_SLEWS, fine_step, max_step       # noqa: E402
from aldric.corners import corner as find_corner                    # noqa: E402
from aldric.loads import Load                                       # noqa: E402
from aldric.model import model_path                                 # noqa: E402
from aldric.verify import Point, direct_deck, parse_direct          # noqa: E402
from aldric.spice import run_deck                                   # noqa: E402

BUILD = audit.BUILD


def audit_points(corner: str) -> list[Point]:
    """The audit entries of the written library, and both end slews of the capture range.

    A library whose index_1 stops short of 2 ps or 4 ns gets those slews
    added into its lightest and heaviest load and the light-load region.
    """
    tables = liberty.read_tables(BUILD / "lib" / audit.LIBRARY / f"{corner}.lib")
    ccomp = {}
    for cell_name in sorted({key[0] for key in tables}):
        # Read as stored, because a changed deck makes the model stale for the calculator
        stored = json.loads(model_path(BUILD, cell_name, corner).read_text())
        ccomp[cell_name] = float(stored["ccomp"]["value"])
    entries, _ = audit.select(corner, tables, ccomp, audit.load_entries())
    found = {(e.cell, e.arc, e.edge, e.slew, e.load) for e in entries}
    for (cell_name, related, pin), held in sorted(tables.items()):
        for edge in ("rise", "fall"):
            if f"cell_{edge}" not in held:
                continue
            index_1, index_2, _ = held[f"cell_{edge}"]
            columns = {j for i, j in audit.region(index_1, index_2, ccomp[cell_name])}
            extra = [(CAPTURE_SLEWS[-1], index_2[j]) for j in columns | {len(index_2) - 1}]
            extra += [(CAPTURE_SLEWS[0], index_2[j]) for j in (0, len(index_2) - 1)]
            for slew, load in extra:
                found.add((cell_name, f"{related}-{pin}", edge, float(slew), float(load)))
    return [Point(cell_name, arc, edge, corner, slew, Load("c", c_near=load),
                  label=f"a{number:04d}")
            for number, (cell_name, arc, edge, slew, load) in enumerate(sorted(found), 1)]


def run_rule(points: list[Point], step, folder: Path, workers: int) -> float:
    """Every point, one session per cell and arc, and the summed session time."""
    groups = {}
    for point in points:
        groups.setdefault((point.cell, point.arc), []).append(point)

    def one(key):
        started = time.monotonic()
        group = groups[key]
        log = run_deck(direct_deck(group, step), folder / f"{key[0]}_{key[1]}", "direct")
        parse_direct(log, group, find_corner(group[0].corner).vdd)
        return time.monotonic() - started

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return sum(pool.map(one, sorted(groups)))


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt_025C_1v80")
    parser.add_argument("--divisors", default="50,100,150,200")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    divisors = [float(d) for d in args.divisors.split(",")]
    print("| Corner | Rule | Points | Time points | Session time (s) | "
          "Worst delay (ps, %) | Worst slew (ps, %) | Worst share of tolerance |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in args.corners.split(","):
        folder = BUILD / "runs" / "step_rule" / corner
        fine = audit_points(corner)
        seconds = run_rule(fine, fine_step, folder / "fine", args.workers)
        print(f"| {corner} | reference | {len(fine)} | {sum(p.steps for p in fine)} | "
              f"{seconds:.0f} | | | |", flush=True)
        for divisor in divisors:
            ruled = audit_points(corner)
            seconds = run_rule(ruled, lambda slew, multi: max_step(slew, multi, divisor),
                               folder / f"slew_{divisor:g}", args.workers)
            records = steprule.compare(fine, ruled)
            cells = []
            for figure in steprule.FIGURES:
                mine = [r for r in records if r["figure"] == figure]
                top = max(mine, key=lambda r: abs(r["difference"]) / max(abs(r["fine"]), 1e-15))
                cells.append(f"{top['difference'] * 1e12:+.4f}, "
                             f"{100 * top['difference'] / top['fine']:+.3f} % "
                             f"({top['label']})")
            top = steprule.worst(records)
            print(f"| {corner} | slew / {divisor:g} | {len(ruled)} | "
                  f"{sum(p.steps for p in ruled)} | {seconds:.0f} | {cells[0]} | {cells[1]} | "
                  f"{top['ratio']:.2f} ({top['label']} {top['cell']} {top['arc']} "
                  f"{top['edge']} {top['figure']}, {top['slew'] * 1e12:g} ps into "
                  f"{top['load'] * 1e15:.3g} fF) |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
