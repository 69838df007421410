# ==========================================================================
# steprule.py  fine-step sample of the time-step rule
# ==========================================================================

import math
from dataclasses import dataclass

import numpy as np

from .calculator import DEFAULT_VIEW
from .capture import fine_step, max_step
from .cells import cell as find_cell
from .characterise import table_evaluator
from .errors import AldricError
from .loads import Load
from .verify import Point, run_direct

TOLERANCE_PCT = 0.1          # of the fine-step figure
TOLERANCE_PS  = 0.02         # whichever of the two is larger
FIGURES       = ("delay", "slew")
EDGES         = ("rise", "fall")


class StepRuleError(AldricError):
    pass


@dataclass(frozen=True)
class Sampled:
    """One table position of the sample and why the rule chose it."""
    cell: str
    arc: str
    edge: str
    corner: str
    slew: float
    load: float
    reason: str
    source: str = "written table"


def model_table(models: dict, view: str = DEFAULT_VIEW):
    """Delays that the calculator gives on the models of one corner, keyed by cell name."""
    def table(cell_name: str, arc: str, edge: str, index_1, index_2):
        if cell_name not in models:
            raise StepRuleError(f"no model of {cell_name} for its left-out {arc} {edge} edge")
        evaluate = table_evaluator(models[cell_name], arc, (edge,), view)
        return evaluate(index_1, index_2)[f"cell_{edge}"]
    return table


def _axes(tables: dict, cell, arc) -> tuple:
    """Axes of the written table of the arc, or else of another arc of the same cell.

    Every arc of a cell spans the same capture slews and the same loads from
    the first load to the cell's max_capacitance, so the ends of these axes
    are the ends of the table that a left-out edge would have had.
    """
    keys = [(cell.name, arc.related_pin, arc.pin)]
    keys += [(cell.name, other.related_pin, other.pin) for other in cell.arcs if other != arc]
    for key in keys:
        for edge in EDGES:
            if f"cell_{edge}" in tables.get(key, {}):
                index_1, index_2, _ = tables[key][f"cell_{edge}"]
                return index_1, index_2
    return None


def sample(tables: dict, corner: str, cells: list[str], left_out_table) -> list[Sampled]:
    """Fixed sample of one corner's delay tables, chosen by rule.

    Every cell, arc and edge of the cell list gives its four corner entries
    (fastest and slowest slew into the lightest and heaviest load) and the
    entry whose delay lies nearest zero. tables is read_tables of the
    corner's library. An edge that the library leaves out is sampled on the
    table that left_out_table(cell, arc, edge, index_1, index_2) gives over
    the axes of its arc, or of another arc of its cell (model_table on the
    corner's models).
    """
    known = {(name, arc.related_pin, arc.pin) for name in cells for arc in find_cell(name).arcs}
    stray = sorted(set(tables) - known)
    if stray:
        raise StepRuleError(f"the written tables at {corner} hold "
                            + ", ".join(f"{c} {r}-{p}" for c, r, p in stray)
                            + ", which the cell list does not")
    found = []
    for cell_name in cells:
        cell = find_cell(cell_name)
        for arc in cell.arcs:
            held = tables.get((cell_name, arc.related_pin, arc.pin), {})
            for edge in EDGES:
                name = f"cell_{edge}"
                where = f"{cell_name} {arc.name} {name} at {corner}"
                if name in held:
                    index_1, index_2, values = held[name]
                    source = "written table"
                else:
                    axes = _axes(tables, cell, arc)
                    if axes is None:
                        raise StepRuleError(f"{where} is left out, and no written delay table "
                                            f"of {cell_name} gives its axes")
                    index_1, index_2 = axes
                    values = left_out_table(cell_name, arc.name, edge, index_1, index_2)
                    source = "model"
                for (slew, load), reasons in _picks(where, index_1, index_2, values).items():
                    found.append(Sampled(cell_name, arc.name, edge, corner, slew, load,
                                         ", ".join(reasons), source))
    if not found:
        raise StepRuleError(f"the cell list at {corner} holds no cell")
    return found


def _picks(where: str, index_1, index_2, values) -> dict:
    """Corner entries and the entry nearest zero delay of one table, with their reasons."""
    values = np.asarray(values, dtype=float)
    if len(index_1) < 2 or len(index_2) < 2:
        raise StepRuleError(f"{where} has fewer than two values on an axis")
    if values.shape != (len(index_1), len(index_2)):
        raise StepRuleError(f"{where} holds {' by '.join(map(str, values.shape))} values on "
                            f"axes of {len(index_1)} by {len(index_2)}")
    if not np.all(np.isfinite(values)):
        raise StepRuleError(f"{where} holds a non-finite delay")
    picks = [(i, j, "fastest slew" if i == 0 else "slowest slew")
             for i in (0, len(index_1) - 1) for j in (0, len(index_2) - 1)]
    nearest = np.unravel_index(int(np.argmin(np.abs(values))), values.shape)
    picks.append((*nearest, "delay nearest zero"))
    chosen = {}
    for i, j, reason in picks:
        chosen.setdefault((float(index_1[i]), float(index_2[j])), []).append(reason)
    return chosen


def points(sampled: list[Sampled]) -> list[Point]:
    return [Point(s.cell, s.arc, s.edge, s.corner, s.slew, Load("c", c_near=s.load),
                  label=f"s{number:03d}") for number, s in enumerate(sampled, 1)]


def allowance(fine: float) -> float:
    return max(TOLERANCE_PCT / 100 * abs(fine), TOLERANCE_PS * 1e-12)


def compare(fine: list[Point], ruled: list[Point]) -> list[dict]:
    """Difference of every figure under the step rule from the fine-step run."""
    if [p.label for p in fine] != [p.label for p in ruled]:
        raise StepRuleError("the two runs hold different points")
    records = []
    for reference, point in zip(fine, ruled):
        for figure in FIGURES:
            key = ("pin", figure)
            if key not in reference.direct or key not in point.direct:
                raise StepRuleError(f"point {point.label} has no {figure} in both runs")
            low, high = reference.direct[key], point.direct[key]
            if not (math.isfinite(low) and math.isfinite(high)):
                raise StepRuleError(f"point {point.label} has a non-finite {figure}")
            records.append({"label": point.label, "cell": point.cell, "arc": point.arc,
                            "edge": point.edge, "slew": point.slew,
                            "load": point.load.c_near, "figure": figure, "fine": low,
                            "ruled": high, "difference": high - low,
                            "ratio": abs(high - low) / allowance(low),
                            "fine_steps": reference.steps, "ruled_steps": point.steps})
    return records


def worst(records: list[dict]) -> dict:
    if not records:
        raise StepRuleError("no figures compared")
    return max(records, key=lambda r: r["ratio"])


def run(sampled: list[Sampled], run_dir, workers: int | None = None,
        divisor: float | None = None) -> list[dict]:
    """The sample at the reference step and under the step rule, compared."""
    fine, ruled = points(sampled), points(sampled)
    run_direct(fine, run_dir / "fine", workers, fine_step)
    rule = max_step if divisor is None else (lambda slew, multi: max_step(slew, multi, divisor))
    run_direct(ruled, run_dir / "ruled", workers, rule)
    return compare(fine, ruled)
