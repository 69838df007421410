# ==========================================================================
# steprule.py  fine-step sample of the time-step rule
# ==========================================================================

import math
from dataclasses import dataclass

from .capture import fine_step, max_step
from .cells import cell as find_cell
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


def sample(tables: dict, corner: str) -> list[Sampled]:
    """Fixed sample of one corner's written tables, chosen by rule.

    Every cell, arc and edge gives its four corner entries (fastest and
    slowest slew into the lightest and heaviest load) and the entry whose
    delay lies nearest zero. tables is read_tables of the corner's library.
    """
    found = {}
    for (cell_name, related, pin), held in sorted(tables.items()):
        arc = f"{related}-{pin}"
        find_cell(cell_name).arc(arc)
        for edge in EDGES:
            name = f"cell_{edge}"
            if name not in held:
                continue
            index_1, index_2, values = held[name]
            if len(index_1) < 2 or len(index_2) < 2:
                raise StepRuleError(f"{cell_name} {arc} {name} at {corner} has fewer than "
                                    "two values on an axis")
            picks = [(i, j, "fastest slew" if i == 0 else "slowest slew")
                     for i in (0, len(index_1) - 1) for j in (0, len(index_2) - 1)]
            nearest = min(((abs(values[i][j]), i, j) for i in range(len(index_1))
                           for j in range(len(index_2))), key=lambda item: item[0])
            if not math.isfinite(nearest[0]):
                raise StepRuleError(f"{cell_name} {arc} {name} at {corner} holds a "
                                    "non-finite delay")
            picks.append((nearest[1], nearest[2], "delay nearest zero"))
            for i, j, reason in picks:
                key = (cell_name, arc, edge, float(index_1[i]), float(index_2[j]))
                found.setdefault(key, []).append(reason)
    if not found:
        raise StepRuleError(f"the written tables at {corner} hold no delay table")
    return [Sampled(cell_name, arc, edge, corner, slew, load, ", ".join(reasons))
            for (cell_name, arc, edge, slew, load), reasons in found.items()]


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
