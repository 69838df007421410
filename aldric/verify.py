# ==========================================================================
# verify.py  unseen points against direct ngspice runs
# ==========================================================================

import math
import re
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import calculator, liberty
from .capture import INPUT_DELAY, MAX_DOUBLINGS, max_step, ramp_time, template
from .cells import ROOT, SUPPLY_PINS, cell as find_cell
from .corners import corner as find_corner, device_models
from .spice import run_deck

POINTS_FILE = ROOT / "tests/cases/unseen_points.toml"
BOUND_PCT       = 5.0
BOUND_PS        = 2.0
SETTLE_FRACTION = 0.01
MIN_JUDGED      = 8            # lumped points per arc class and corner


class VerifyError(RuntimeError):
    pass


@dataclass
class Point:
    cell: str
    arc: str
    edge: str
    corner: str
    slew: float
    load: float
    label: str = ""
    direct: dict = field(default_factory=dict)
    model: dict = field(default_factory=dict)

    @property
    def arc_class(self) -> str:
        return find_cell(self.cell).arc(self.arc).arc_class


def load_points(path: Path = POINTS_FILE) -> list[Point]:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise VerifyError(f"{path}: {exc}") from exc
    points = []
    for index, entry in enumerate(data.get("point", [])):
        try:
            point = Point(cell=entry["cell"], arc=entry["arc"], edge=entry["edge"],
                          corner=entry["corner"], slew=float(entry["slew_ps"]) * 1e-12,
                          load=float(entry["load_ff"]) * 1e-15)
        except (KeyError, TypeError, ValueError) as exc:
            raise VerifyError(f"{path}: point {index + 1} is malformed: {exc}") from exc
        find_cell(point.cell).arc(point.arc)
        find_corner(point.corner)
        if point.edge not in ("rise", "fall"):
            raise VerifyError(f"{path}: point {index + 1} has edge '{point.edge}'")
        point.label = f"p{index + 1:03d}"
        points.append(point)
    if not points:
        raise VerifyError(f"{path}: no [[point]] entries")
    return points


# ==========================================================================
# Direct transistor runs
# ==========================================================================

_POINT = re.compile(r"^point (\S+) delay=(\S+) slew=(\S+) final=(\S+) stop=(\S+)\s*$")


def direct_deck(points: list[Point]) -> str:
    corner = find_corner(points[0].corner)
    vdd = corner.vdd
    cells = sorted({p.cell for p in points})
    duts = {name: f"d{index}" for index, name in enumerate(cells)}
    instances, includes = [], []
    for name in cells:
        cell = find_cell(name)
        includes.append(f'.include "{cell.schematic}"')
        dut = duts[name]
        nodes = {pin: pin.lower() for pin in SUPPLY_PINS}
        nodes[cell.inputs[0]] = f"in_{dut}"
        nodes[cell.output] = f"out_{dut}"
        instances.append(template("direct_dut.sp") % dict(
            dut=dut, cell=name, vstatic="0", ports=" ".join(nodes[p] for p in cell.ports)))
    blocks = []
    for point in points:
        cell = find_cell(point.cell)
        arc = cell.arc(point.arc)
        before, after = arc.input_level(point.edge)
        rising = point.edge == "rise"
        ramp = ramp_time(point.slew)
        blocks.append(template("direct.ctl") % dict(
            label=point.label, dut=duts[point.cell], load=f"{point.load:.6g}",
            v0=f"{before * vdd:g}", v1=f"{after * vdd:g}", delay=f"{INPUT_DELAY:.6g}",
            ramp=f"{ramp:.6g}", stop=f"{INPUT_DELAY + 1.5 * ramp + 200e-12:.6g}",
            tstep=f"{max_step(point.slew):.6g}", vend=f"{vdd if rising else 0:g}",
            settle=f"{SETTLE_FRACTION * vdd:g}", doublings=MAX_DOUBLINGS + 4,
            vhalf=f"{vdd / 2:g}", vlow=f"{0.2 * vdd:g}", vhigh=f"{0.8 * vdd:g}",
            in_sense="rise" if after > before else "fall",
            out_sense="rise" if rising else "fall"))
    return template("direct.sp") % dict(
        arc_class=points[0].arc_class, corner=corner.name, models=device_models(),
        process=corner.process, includes="\n".join(includes), temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}", instances="\n".join(instances), points="\n".join(blocks))


def parse_direct(log: str, points: list[Point], vdd: float) -> None:
    found = {}
    for line in log.splitlines():
        if line.startswith("point "):
            match = _POINT.match(line.strip())
            if not match:
                raise VerifyError(f"unparsed direct-run line: {line.strip()}")
            try:
                found[match.group(1)] = [float(x) for x in match.groups()[1:]]
            except ValueError as exc:
                raise VerifyError(f"unparsed direct-run line: {line.strip()}") from exc
    for point in points:
        if point.label not in found:
            raise VerifyError(f"direct run gave no figure for point {point.label}")
        delay, slew, final, _ = found[point.label]
        target = vdd if point.edge == "rise" else 0.0
        if abs(final - target) >= SETTLE_FRACTION * vdd:
            raise VerifyError(f"direct run of point {point.label} did not settle "
                              f"(final {final:.4f} V)")
        point.direct = {"delay": delay, "slew": slew}


def run_direct(points: list[Point], run_dir: Path) -> None:
    """One deck and one ngspice session per arc class and corner."""
    groups = defaultdict(list)
    for point in points:
        groups[(point.arc_class, point.corner)].append(point)
    for (arc_class, corner_name), group in sorted(groups.items()):
        folder = run_dir / f"{arc_class.replace(' ', '_')}_{corner_name}"
        log = run_deck(direct_deck(group), folder, "direct")
        parse_direct(log, group, find_corner(corner_name).vdd)


_ELAPSED = re.compile(r"^elapsed time since last call \(seconds\) = (\S+)\s*$", re.MULTILINE)


def session_point_time(points: list[Point], run_dir: Path) -> float:
    """Time of one more point in an ngspice session whose models are loaded.

    ngspice's own clock is read after the first point and after the last, so
    process start, model load and the first point are left out.
    """
    if len(points) < 2 or len({(p.arc_class, p.corner) for p in points}) != 1:
        raise VerifyError("the session timing needs two or more points of one class and corner")
    deck = direct_deck(points)
    second = f"* ---- point {points[1].label}\n"
    if deck.count(second) != 1 or deck.count("\nquit\n") != 1:
        raise VerifyError("the direct deck does not have the layout the session timing expects")
    deck = deck.replace(second, "rusage cputime\n" + second).replace(
        "\nquit\n", "\nrusage cputime\nquit\n")
    log = run_deck(deck, run_dir, "session")
    parse_direct(log, points, find_corner(points[0].corner).vdd)
    found = _ELAPSED.findall(log)
    if not found:
        raise VerifyError(f"{run_dir}: ngspice printed no elapsed time")
    try:
        elapsed = float(found[-1])
    except ValueError as exc:
        raise VerifyError(f"{run_dir}: unparsed elapsed time '{found[-1]}'") from exc
    if not elapsed > 0:
        raise VerifyError(f"{run_dir}: ngspice gave {elapsed} s for {len(points) - 1} points")
    return elapsed / (len(points) - 1)


# ==========================================================================
# Comparison
# ==========================================================================

def error_ratio(model_value: float, direct_value: float) -> float:
    """Error as a share of its allowance, the larger of 5 % and 2 ps."""
    allowance = max(BOUND_PCT / 100 * abs(direct_value), BOUND_PS * 1e-12)
    return abs(model_value - direct_value) / allowance


def error_percent(model_value: float, direct_value: float) -> float:
    """Signed error in percent of the direct figure's size, NaN where that is zero.

    A delay can be negative (an output that crosses 50 % before a slow input
    does), so the sign follows model minus direct and never the direct figure.
    """
    if not (math.isfinite(direct_value) and math.isfinite(model_value)) or direct_value == 0:
        return math.nan
    return 100 * (model_value - direct_value) / abs(direct_value)


def worst(records: list[dict]) -> dict:
    if not records:
        raise VerifyError("no figures to judge")
    return max(records, key=lambda r: r["ratio"])


def figure_record(point: Point, figure: str, ours: float, direct: float, source: str) -> dict:
    return {"point": point.label, "cell": point.cell, "arc": point.arc, "edge": point.edge,
            "corner": point.corner, "arc_class": point.arc_class, "figure": figure,
            "source": source, "slew": point.slew, "load": point.load, "direct": direct,
            "model": ours, "error": ours - direct, "error_pct": error_percent(ours, direct),
            "ratio": error_ratio(ours, direct)}


def compare(points: list[Point], models: dict) -> list[dict]:
    records = []
    for point in points:
        model = models[(point.cell, point.corner)]
        result = calculator.lumped_delay(model, point.arc, point.edge, point.slew, point.load)
        point.model = {"delay": result.delay, "slew": result.slew}
        for figure in ("delay", "slew"):
            records.append(figure_record(point, figure, point.model[figure], point.direct[figure],
                                  "calculator"))
    return records


def liberty_compare(points: list[Point], tables: dict, left: set = frozenset()) -> list[dict]:
    """Bilinear lookup of the written tables at every point whose edge the library holds.

    tables maps a corner to the tables read from its library. A library that
    holds an edge the pending list leaves out, or lacks one it keeps, is an error.
    """
    records = []
    for point in points:
        if point.corner not in tables:
            raise VerifyError(f"no written library for corner {point.corner}")
        arc = find_cell(point.cell).arc(point.arc)
        held = tables[point.corner].get((point.cell, arc.related_pin, arc.pin), {})
        names = (f"cell_{point.edge}", f"{point.edge}_transition")
        where = f"{point.cell} {point.arc} {point.edge} at {point.corner}"
        if edge_key(point) in left:
            if any(name in held for name in names):
                raise VerifyError(f"the written library holds {where}, "
                                  "which signoff/pending leaves out")
            continue
        if not all(name in held for name in names):
            raise VerifyError(f"the written library lacks {where}, "
                              "which no pending row leaves out")
        for figure, name in zip(("delay", "slew"), names):
            ours = liberty.bilinear(*held[name], point.slew, point.load)
            records.append(figure_record(point, figure, ours, point.direct[figure], "liberty"))
    return records


def edge_key(item) -> tuple:
    if isinstance(item, Point):
        return (item.cell, item.arc, item.edge, item.corner)
    return (item["cell"], item["arc"], item["edge"], item["corner"])


def gate(records: list[dict], points: list[Point], left: set = frozenset()) -> list[dict]:
    """Worst error per arc class and corner over the edges in the library.

    Every (arc class, corner) of the point list is judged, whichever edges are
    left out. left holds (cell, arc, edge, corner) keys of edges left out of
    the library. A key with fewer than MIN_JUDGED judged points, or fewer
    figures than its judged points give, fails.
    """
    judged = {(point.arc_class, point.corner): 0 for point in points}
    for point in points:
        if edge_key(point) not in left:
            judged[(point.arc_class, point.corner)] += 1
    groups = defaultdict(list)
    for item in records:
        if edge_key(item) in left:
            continue
        if math.isfinite(item["model"]) and math.isfinite(item["direct"]):
            groups[(item["arc_class"], item["corner"])].append(item)
    results = []
    for key, count in sorted(judged.items()):
        got = groups.get(key, [])
        entry = {"arc_class": key[0], "corner": key[1], "points": count,
                 "figures": len(got), "listed": 2 * count}
        if count < MIN_JUDGED:
            entry.update(passed=False, reason=f"{count} judged points, at least {MIN_JUDGED} "
                                              "needed")
        elif len(got) < 2 * count:
            entry.update(passed=False, reason=f"{len(got)} of {2 * count} figures")
        else:
            entry.update(worst=worst(got))
            entry["passed"] = bool(entry["worst"]["ratio"] <= 1.0)
        results.append(entry)
    return results


def left_status(records: list[dict], left: set) -> list[dict]:
    """Worst error of each edge left out of the library; one that passes must return."""
    status = []
    for key in sorted(left):
        mine = [r for r in records if edge_key(r) == key]
        entry = {"key": key, "points": len(mine) // 2}
        if not mine:
            entry.update(passed=None, reason="no unseen point measures it")
        else:
            entry["worst"] = worst(mine)
            entry["passed"] = bool(entry["worst"]["ratio"] <= 1.0)
        status.append(entry)
    return status


# ==========================================================================
# Report
# ==========================================================================

def _figure(item: dict) -> str:
    percent = "n/a" if math.isnan(item["error_pct"]) else f"{item['error_pct']:+.2f} %"
    return f"{percent} ({item['error'] * 1e12:+.2f} ps, {item['point']})"


def _worst_rows(records: list[dict], results: list[dict], excluded: set) -> list[str]:
    rows = []
    for result in results:
        group = [r for r in records if r["arc_class"] == result["arc_class"]
                 and r["corner"] == result["corner"] and edge_key(r) not in excluded]
        delays = [r for r in group if r["figure"] == "delay"]
        slews = [r for r in group if r["figure"] == "slew"]
        verdict = "pass" if result["passed"] else f"FAIL ({result.get('reason', 'bound')})"
        rows.append(f"| {result['arc_class']} | {result['corner']} | "
                    f"{result['figures']} of {result['listed']} | "
                    f"{_figure(worst(delays)) if delays else 'none'} | "
                    f"{_figure(worst(slews)) if slews else 'none'} | {verdict} |")
    return rows


def report(records: list[dict], results: list[dict], run: dict, left: list = (),
           lookups: list[dict] = (), lookup_results: list[dict] = ()) -> str:
    from .runid import run_text
    excluded = {entry["key"] for entry in left}
    heading = ["| Arc class | Corner | Figures | Worst delay error | Worst slew error | Result |",
               "|---|---|---|---|---|---|"]
    lines = [f"Regenerated by `python -m aldric verify --report reports/unseen_points.md`; "
             f"run {run_text(run)}.", "",
             "# Unseen points", "",
             f"The bound is the larger of {BOUND_PCT:g} % and {BOUND_PS:g} ps on the worst "
             "point of each arc class and corner, over the edges in the written library, with "
             f"at least {MIN_JUDGED} judged points per class and corner. The calculator's "
             "worst errors against ngspice are listed below.", "", *heading,
             *_worst_rows(records, results, excluded)]
    if lookup_results:
        lines += ["", "The written Liberty tables are looked up bilinearly, as OpenSTA looks "
                  "them up, at every point whose edge the library holds, and held to the same "
                  "bound.", "", *heading, *_worst_rows(lookups, lookup_results, excluded)]
    if left:
        lines += ["", "The edges below are left out of the written library because a point "
                  "misses the bound. Their worst errors are these.", "",
                  "| Cell | Arc | Edge | Corner | Points | Worst error |", "|---|---|---|---|---|---|"]
        for entry in left:
            cell, arc, edge, corner = entry["key"]
            figure = (f"{entry['worst']['figure']} {_figure(entry['worst'])}"
                      if "worst" in entry else entry["reason"])
            lines.append(f"| {cell} | {arc} | {edge} | {corner} | {entry['points']} | {figure} |")
    table = {(item["point"], item["figure"]): item for item in lookups}
    lines += ["", "Every point is listed below: ngspice, the calculator and, where the library "
              "holds the edge, the Liberty lookup.", "",
              "| Point | Cell | Edge | Corner | Slew (ps) | Load (fF) | Delay (ps) | Slew (ps) |",
              "|---|---|---|---|---|---|---|---|"]
    by_point = {}
    for item in records:
        by_point.setdefault(item["point"], {})[item["figure"]] = item

    def figures(item):
        text = f"{item['direct'] * 1e12:.2f} / {item['model'] * 1e12:.2f}"
        looked_up = table.get((item["point"], item["figure"]))
        return text + (f" / {looked_up['model'] * 1e12:.2f}" if looked_up else "")

    for label, pair in by_point.items():
        delay, slew = pair["delay"], pair["slew"]
        lines.append(f"| {label} | {delay['cell']} | {delay['edge']} | {delay['corner']} | "
                     f"{delay['slew'] * 1e12:g} | {delay['load'] * 1e15:g} | "
                     f"{figures(delay)} | {figures(slew)} |")
    return "\n".join(lines) + "\n"
