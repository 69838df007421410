# ==========================================================================
# verify.py  unseen points against direct ngspice runs
# ==========================================================================

import math
import os
import re
import shutil
import tempfile
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import calculator, liberty
from .capture import INPUT_DELAY, max_step, ramp_time, template
from .cells import ROOT, SUPPLY_PINS, cell as find_cell
from .corners import corner as find_corner, device_models
from .errors import AldricError
from .loads import KINDS, KIND_NAMES, Load, parse_load
from .output import write_file, write_text
from .outputs import own_folder
from .spice import run_deck
from .stop import run_jobs

POINTS_FILE      = ROOT / "tests/cases/unseen_points.toml"
BOUND_PCT        = 5.0
BOUND_PS         = 2.0
SETTLE_FRACTION  = 0.01
MIN_JUDGED       = 8            # points per arc class, corner and load kind
GATE_KINDS       = KINDS        # load kinds the unseen-point gate requires
LOOKUP_KINDS     = ("c",)       # load kinds the Liberty lookup covers
PIN_SETTLE       = 200e-12      # s, initial window after the input ramp
SETTLE_TAU       = 5            # further window, in time constants of the wire
DIRECT_DOUBLINGS = 16           # of the window after the ramp, 200 ps to 13 us for a lumped load
SPLIT_TAU        = 2.0          # far end run apart past this many pin windows of wire tau


class VerifyError(AldricError):
    pass


@dataclass
class Point:
    cell: str
    arc: str
    edge: str
    corner: str
    slew: float
    load: Load
    label: str = ""
    direct: dict = field(default_factory=dict)
    model: dict = field(default_factory=dict)
    steps: int = 0

    @property
    def arc_class(self) -> str:
        return find_cell(self.cell).arc(self.arc).arc_class

    @property
    def nodes(self) -> tuple[str, ...]:
        return ("pin", "far") if self.load.has_far_end else ("pin",)


POINT_KEYS = ("cell", "arc", "edge", "corner", "slew_ps", "load")


def load_points(path: Path = POINTS_FILE) -> list[Point]:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise VerifyError(f"{path}: {exc}") from exc
    entries = data.get("point", [])
    if not isinstance(entries, list):
        raise VerifyError(f"{path}: 'point' is {entries!r}, not a list of [[point]] tables")
    if not entries:
        raise VerifyError(f"{path}: no [[point]] entries")
    points, seen = [], {}
    for index, entry in enumerate(entries):
        where = f"{path}: point {index + 1}"
        if not isinstance(entry, dict):
            raise VerifyError(f"{where} is {entry!r}, not a [[point]] table")
        missing = [repr(key) for key in POINT_KEYS if key not in entry]
        if missing:
            raise VerifyError(f"{where} is malformed: {', '.join(missing)} missing")
        unknown = [repr(key) for key in entry if key not in POINT_KEYS]
        if unknown:
            raise VerifyError(f"{where} is malformed: unknown {', '.join(unknown)}")
        for key in POINT_KEYS:
            value = entry[key]
            if key == "slew_ps" and (isinstance(value, bool)
                                     or not isinstance(value, (int, float))):
                raise VerifyError(f"{where} is malformed: 'slew_ps' is {value!r}, not a number")
            if key != "slew_ps" and not isinstance(value, str):
                raise VerifyError(f"{where} is malformed: {key!r} is {value!r}, not a string")
        if entry["edge"] not in ("rise", "fall"):
            raise VerifyError(f"{where} has edge '{entry['edge']}'")
        slew = float(entry["slew_ps"])
        try:
            find_cell(entry["cell"]).arc(entry["arc"])
            find_corner(entry["corner"])
            calculator.check_slew(slew * 1e-12)
            load = parse_load(entry["load"])
        except AldricError as exc:
            raise VerifyError(f"{where} is malformed: {exc}") from exc
        point = Point(cell=entry["cell"], arc=entry["arc"], edge=entry["edge"],
                      corner=entry["corner"], slew=slew * 1e-12, load=load,
                      label=f"p{index + 1:03d}")
        key = (point.cell, point.arc, point.edge, point.corner, slew, load)
        if key in seen:
            raise VerifyError(f"{path}: points {seen[key]} and {point.label} are the same "
                              "point (cell, arc, edge, corner, slew and load)")
        seen[key] = point.label
        points.append(point)
    return points


# ==========================================================================
# Direct transistor runs
# ==========================================================================

_POINT = re.compile(r"^point (\S+) run=(\d+) node=(pin|far) delay=(\S+) slew=(\S+) "
                    r"final=(\S+) stop=(\S+) steps=(\S+)\s*$")


def load_params(load: Load) -> dict:
    """Parameters of the deck's wire: near capacitor, ladder of up to its length, receiver."""
    if load.kind == "c":
        return dict(cnear=load.c_near, nseg=0, rseg=1.0, cseg=0.0, crecv=0.0)
    return dict(cnear=load.c_near, nseg=load.segments, rseg=load.resistance / load.segments,
                cseg=load.c_wire / load.segments, crecv=load.c_receiver)


@dataclass(frozen=True)
class Run:
    """One transient of a point: the nodes it measures, its maximum step and its windows."""
    nodes: tuple[str, ...]
    step: float
    stops: tuple[float, ...]


def wire_tau(load: Load) -> float:
    return load.resistance * (load.c_wire + load.c_receiver)


def far_edge(load: Load) -> float:
    """Half the wire's time constant, the least 20 % to 80 % time of any ladder's far end."""
    return 0.5 * wire_tau(load)


def pin_window(slew: float) -> float:
    return INPUT_DELAY + ramp_time(slew) + PIN_SETTLE


def split(point: Point) -> bool:
    """True where the far end settles so much later than the pin that it is run apart."""
    return point.load.has_far_end and wire_tau(point.load) > SPLIT_TAU * pin_window(point.slew)


def stops(ramp_end: float, window: float, step: float) -> tuple[float, ...]:
    # Every stop lies a whole number of steps after the input ramp's last corner.
    # ngspice restarts there at a tenth of the step and doubles it, so the points
    # of a quiet tail fall half a step off every stop. A stop on those points is
    # missed by the rounding of the summed steps, and the sliver left over ends
    # the run with 'Timestep too small'.
    count = math.ceil((window - ramp_end) / step - 1e-9)
    return tuple(ramp_end + count * 2 ** doubling * step
                 for doubling in range(DIRECT_DOUBLINGS + 1))


def direct_runs(point: Point, ramp_end: float, step=max_step) -> list[Run]:
    """The pin run at the rule's step, and the far end with it or in a run of its own."""
    pin_step = step(point.slew, bool(find_cell(point.cell).gate_net))
    window = pin_window(point.slew)
    if not point.load.has_far_end:
        return [Run(("pin",), pin_step, stops(ramp_end, window, pin_step))]
    far_window = window + SETTLE_TAU * wire_tau(point.load)
    if not split(point):
        return [Run(("pin", "far"), pin_step, stops(ramp_end, far_window, pin_step))]
    far_step = step(far_edge(point.load), False)
    return [Run(("pin",), pin_step, stops(ramp_end, window, pin_step)),
            Run(("far",), far_step, stops(ramp_end, far_window, far_step))]


def direct_deck(points: list[Point], step=max_step) -> str:
    corner = find_corner(points[0].corner)
    vdd = corner.vdd
    arcs = sorted({(p.cell, p.arc) for p in points})
    duts = {key: f"d{index}" for index, key in enumerate(arcs)}
    instances = []
    includes = [f'.include "{find_cell(name).schematic}"' for name in sorted({c for c, _ in arcs})]
    for (name, arc_name), dut in duts.items():
        cell = find_cell(name)
        arc = cell.arc(arc_name)
        nodes = {pin: pin.lower() for pin in SUPPLY_PINS}
        nodes[arc.related_pin] = f"in_{dut}"
        nodes[cell.output] = f"out_{dut}"
        sides = []
        for pin in cell.inputs:
            if pin != arc.related_pin:
                nodes[pin] = f"side_{pin.lower()}_{dut}"
                sides.append(f"VSIDE_{pin}_{dut} {nodes[pin]} 0 {arc.side[pin] * vdd:g}\n")
        length = max([1] + [p.load.segments for p in points if (p.cell, p.arc) == (name, arc_name)])
        wire = [f"out_{dut}"] + [f"w{index}_{dut}" for index in range(1, length)] + [f"far_{dut}"]
        segments = [template("direct_segment.sp") % dict(
            index=index, dut=dut, near=wire[index - 1], far=wire[index])
            for index in range(1, length + 1)]
        instances.append(template("direct_dut.sp") % dict(
            dut=dut, cell=name, vstatic="0", delay=f"{INPUT_DELAY:.6g}",
            ports=" ".join(nodes[p] for p in cell.ports)) + "".join(sides) + "".join(segments))
    blocks = []
    state = {dut: {} for dut in duts.values()}
    for point in points:
        cell = find_cell(point.cell)
        arc = cell.arc(point.arc)
        before, after = arc.input_level(point.edge)
        rising = point.edge == "rise"
        ramp = f"{ramp_time(point.slew):.6g}"
        dut = duts[(point.cell, point.arc)]

        # Load and input ramp are parameters, and the other cells are parked
        # with a flat input. A reset re-reads the circuit, so it is issued only
        # when a parameter changes.
        wanted = {(dut, k): f"{v:.6g}" for k, v in load_params(point.load).items()}
        wanted.update({(dut, "v0"): f"{before * vdd:g}", (dut, "v1"): f"{after * vdd:g}",
                       (dut, "ramp"): ramp})
        for other in duts.values():
            if other != dut and (other, "v0") in state[other]:
                wanted[(other, "v1")] = state[other][(other, "v0")]
        changed = {key: value for key, value in wanted.items()
                   if state[key[0]].get(key) != value}
        reload = "".join(template("direct_param.ctl") % dict(name=f"{k}_{d}", value=v)
                         for (d, k), v in changed.items())
        reload += "reset\n" if changed else ""
        for key, value in changed.items():
            state[key[0]][key] = value

        levels = dict(label=point.label, dut=dut, vhalf=f"{vdd / 2:g}", vlow=f"{0.2 * vdd:g}",
                      vhigh=f"{0.8 * vdd:g}", in_sense="rise" if after > before else "fall",
                      out_sense="rise" if rising else "fall")
        runs = direct_runs(point, INPUT_DELAY + float(ramp), step)
        for number, run in enumerate(runs, 1):
            measured = "".join(template("direct_node.ctl") % dict(
                levels, run=number, node=node, net=f"{'out' if node == 'pin' else 'far'}_{dut}")
                for node in run.nodes)
            blocks.append(template("direct.ctl") % dict(
                label=point.label, part="" if number == 1 else f" run {number}",
                reload=reload if number == 1 else "",
                stops=" ".join(f"{stop:.12g}" for stop in run.stops), step=f"{run.step:.12g}",
                settle_net=f"{'far' if 'far' in run.nodes else 'out'}_{dut}",
                vend=f"{vdd if rising else 0:g}", settle=f"{SETTLE_FRACTION * vdd:g}",
                nodes=measured))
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
            label, run, node = match.group(1), int(match.group(2)), match.group(3)
            if (label, node) in found:
                raise VerifyError(f"direct run gave two {node} figures for point {label}")
            try:
                found[(label, node)] = [run] + [float(x) for x in match.groups()[3:]]
            except ValueError as exc:
                raise VerifyError(f"unparsed direct-run line: {line.strip()}") from exc
    target = {"rise": vdd, "fall": 0.0}
    for point in points:
        if (point.label, "far") in found and not point.load.has_far_end:
            raise VerifyError(f"direct run gave a far-end figure for point {point.label}, "
                              "whose load has no far end")
        point.direct, steps = {}, {}
        for node in point.nodes:
            if (point.label, node) not in found:
                raise VerifyError(f"direct run gave no {'' if node == 'pin' else 'far-end '}"
                                  f"figure for point {point.label}")
            run, delay, slew, final, _, count = found[(point.label, node)]
            if not abs(final - target[point.edge]) < SETTLE_FRACTION * vdd:
                raise VerifyError(f"direct run of point {point.label} did not settle "
                                  f"at the {'pin' if node == 'pin' else 'far end'} "
                                  f"(final {final:.4f} V)")
            point.direct.update({(node, "delay"): delay, (node, "slew"): slew})
            steps[run] = int(count)
        point.steps = sum(steps.values())


def session_order(groups: dict) -> list:
    """Session keys, the one of most expected time points first, so no long one runs last."""
    def points(group):
        return sum(pin_window(p.slew) / max_step(p.slew, bool(find_cell(p.cell).gate_net))
                   for p in group)
    return sorted(groups, key=lambda key: (-points(groups[key]), key))


def run_direct(points: list[Point], run_dir: Path, workers: int | None = None,
               step=max_step) -> None:
    """One deck and one ngspice session per cell, arc and corner, sessions side by side."""
    groups = defaultdict(list)
    for point in points:
        groups[(point.cell, point.arc, point.corner)].append(point)

    root = own_folder(run_dir)

    def run(key):
        cell_name, arc_name, corner_name = key
        folder = root / f"{cell_name}_{arc_name}_{corner_name}"
        log = run_deck(direct_deck(groups[key], step), folder, "direct")
        parse_direct(log, groups[key], find_corner(corner_name).vdd)

    run_jobs(run, session_order(groups), workers or len(os.sched_getaffinity(0)))
    shutil.rmtree(root)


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
    root = own_folder(run_dir)
    log = run_deck(deck, root, "session")
    parse_direct(log, points, find_corner(points[0].corner).vdd)
    found = _ELAPSED.findall(log)
    if not found:
        raise VerifyError(f"{root}: ngspice printed no elapsed time")
    try:
        elapsed = float(found[-1])
    except ValueError as exc:
        raise VerifyError(f"{root}: unparsed elapsed time '{found[-1]}'") from exc
    if not elapsed > 0:
        raise VerifyError(f"{root}: ngspice gave {elapsed} s for {len(points) - 1} points")
    shutil.rmtree(root)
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


def median_error(records: list[dict]) -> float:
    """Median size of the percentage errors, leaving out figures whose direct value is zero."""
    sizes = sorted(abs(r["error_pct"]) for r in records if math.isfinite(r["error_pct"]))
    if not sizes:
        raise VerifyError("no figures for a median")
    middle = len(sizes) // 2
    return sizes[middle] if len(sizes) % 2 else 0.5 * (sizes[middle - 1] + sizes[middle])


def figure_record(point: Point, node: str, figure: str, ours: float, direct: float,
                  source: str) -> dict:
    return {"point": point.label, "cell": point.cell, "arc": point.arc, "edge": point.edge,
            "corner": point.corner, "arc_class": point.arc_class, "load_kind": point.load.kind,
            "load": point.load.spec(), "node": node, "figure": figure, "source": source,
            "slew": point.slew, "load_total": point.load.total_capacitance, "direct": direct,
            "model": ours, "error": ours - direct, "error_pct": error_percent(ours, direct),
            "ratio": error_ratio(ours, direct)}


def compare(points: list[Point], models: dict, view: str = calculator.DEFAULT_VIEW,
            source: str = "calculator") -> list[dict]:
    records = []
    for point in points:
        model = models[(point.cell, point.corner)]
        result = calculator.load_delay(model, point.arc, point.edge, point.slew, point.load,
                                       view)
        point.model = {("pin", "delay"): result.pin.delay, ("pin", "slew"): result.pin.slew}
        if result.far is not None:
            point.model.update({("far", "delay"): result.far.delay,
                                ("far", "slew"): result.far.slew})
        for node in point.nodes:
            for figure in ("delay", "slew"):
                key = (node, figure)
                records.append(figure_record(point, node, figure, point.model[key],
                                             point.direct[key], source))
    return records


def liberty_compare(points: list[Point], tables: dict, left: set = frozenset()) -> list[dict]:
    """Bilinear lookup of the written tables at every lumped point whose edge the library holds.

    tables maps a corner to the tables read from its library. A library that
    holds an edge the pending list leaves out, or lacks one it keeps, is an error.
    """
    records = []
    for point in points:
        if point.load.kind not in LOOKUP_KINDS:
            continue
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
            ours = liberty.bilinear(*held[name], point.slew, point.load.total_capacitance)
            records.append(figure_record(point, "pin", figure, ours, point.direct[("pin", figure)],
                                         "liberty"))
    return records


def beyond_max_capacitance(points: list[Point], tables: dict, limits: dict,
                           left: set = frozenset()) -> list[Point]:
    """Lumped points of held edges whose load exceeds the output's max_capacitance.

    OpenSTA reports such a load as a max_capacitance violation and still times
    the path by extrapolation, so these lookups are reported and not judged.
    limits maps a corner to read_max_capacitance of its library. Every other
    point is judged, whatever its slew, because index_1 spans the capture range.
    """
    found = []
    for point in points:
        if point.load.kind not in LOOKUP_KINDS or edge_key(point) in left:
            continue
        if point.corner not in tables or point.corner not in limits:
            raise VerifyError(f"no written library for corner {point.corner}")
        arc = find_cell(point.cell).arc(point.arc)
        held = tables[point.corner].get((point.cell, arc.related_pin, arc.pin), {})
        if f"cell_{point.edge}" not in held:
            continue
        limit = limits[point.corner].get((point.cell, arc.pin))
        if limit is None:
            raise VerifyError(f"the written library at {point.corner} gives {point.cell} "
                              f"pin {arc.pin} no max_capacitance")
        if point.load.total_capacitance > limit:
            found.append(point)
    return found


def edge_key(item) -> tuple:
    if isinstance(item, Point):
        return (item.cell, item.arc, item.edge, item.corner)
    return (item["cell"], item["arc"], item["edge"], item["corner"])


def gate(records: list[dict], points: list[Point], left: set = frozenset(),
         kinds: tuple = GATE_KINDS) -> list[dict]:
    """Worst error per arc class and corner over the edges in the library.

    Every (arc class, corner) of the point list is judged, whichever edges are
    left out. left holds (cell, arc, edge, corner) keys of edges left out of
    the library, and kinds the load kinds the gate covers. A key with fewer
    than MIN_JUDGED judged points of any of those kinds, or fewer figures than
    its judged points give, fails.
    """
    judged = {(point.arc_class, point.corner): {kind: 0 for kind in kinds} for point in points}
    listed = {key: 0 for key in judged}
    for point in points:
        key = (point.arc_class, point.corner)
        if edge_key(point) not in left and point.load.kind in kinds:
            judged[key][point.load.kind] += 1
            listed[key] += 2 * len(point.nodes)
    groups = defaultdict(list)
    for item in records:
        if edge_key(item) in left or item["load_kind"] not in kinds:
            continue
        if math.isfinite(item["model"]) and math.isfinite(item["direct"]):
            groups[(item["arc_class"], item["corner"])].append(item)
    results = []
    for key, counts in sorted(judged.items()):
        got = groups.get(key, [])
        entry = {"arc_class": key[0], "corner": key[1], "points": sum(counts.values()),
                 "kinds": counts, "figures": len(got), "listed": listed[key]}
        short = [f"{KIND_NAMES[kind]} {count} judged points" for kind, count in counts.items()
                 if count < MIN_JUDGED]
        if short:
            entry.update(passed=False, reason=", ".join(short) + f", at least {MIN_JUDGED} "
                                                                 "needed of each kind")
        elif len(got) < listed[key]:
            entry.update(passed=False, reason=f"{len(got)} of {listed[key]} figures")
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
        entry = {"key": key, "points": len({r["point"] for r in mine})}
        if not mine:
            entry.update(passed=None, reason="no unseen point measures it")
        else:
            entry["worst"] = worst(mine)
            entry["passed"] = bool(entry["worst"]["ratio"] <= 1.0)
        status.append(entry)
    return status


# ==========================================================================
# Summaries
# ==========================================================================

def summary(records: list[dict], excluded: set) -> list[dict]:
    """Worst and median error per arc class, load kind, corner and figure."""
    groups = defaultdict(list)
    for item in records:
        if edge_key(item) not in excluded:
            groups[(item["arc_class"], item["load_kind"], item["corner"],
                    item["figure"])].append(item)
    order = {kind: index for index, kind in enumerate(KINDS)}
    rows = []
    for key in sorted(groups, key=lambda k: (k[0], order[k[1]], k[2], k[3])):
        group = groups[key]
        rows.append({"arc_class": key[0], "load_kind": key[1], "corner": key[2],
                     "figure": key[3], "figures": len(group), "worst": worst(group),
                     "median": median_error(group)})
    return rows


def extremes(points: list[Point]) -> dict:
    """Lightest and heaviest unseen load of each cell and corner, by total capacitance."""
    found = {}
    for point in points:
        key = (point.corner, point.cell)
        light, heavy = found.get(key, (point, point))
        total = point.load.total_capacitance
        if total < light.load.total_capacitance:
            light = point
        if total > heavy.load.total_capacitance:
            heavy = point
        found[key] = (light, heavy)
    return found


HISTOGRAM_EDGES = tuple(range(-6, 7))      # percent; one bin below and one above


def histogram(values: list[float], edges=HISTOGRAM_EDGES) -> list[int]:
    """Counts below the first edge, in each interval [a, b), and at or above the last edge."""
    counts = [0] * (len(edges) + 1)
    for value in values:
        if not math.isfinite(value):
            raise VerifyError("a histogram value is not finite")
        counts[sum(value >= edge for edge in edges)] += 1
    return counts


def histogram_text(title: str, series: dict, edges=HISTOGRAM_EDGES) -> str:
    labels = [f"below {edges[0]:+d} %"] + [f"{a:+d} to {b:+d} %" for a, b in
                                           zip(edges, edges[1:])] + [f"{edges[-1]:+d} % and up"]
    lines = [title, ""]
    for name, values in series.items():
        counts = histogram(values, edges)
        lines.append(f"{name} error, {len(values)} figures")
        for label, count in zip(labels, counts):
            lines.append(f"  {label:>16} | {'#' * count:<40} {count}")
        lines.append("")
    return "\n".join(lines)


def histogram_png(path: Path, title: str, series: dict, edges=HISTOGRAM_EDGES) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(series), figsize=(4.2 * len(series), 3.2))
    positions = list(range(len(edges) + 1))
    labels = [f"<{edges[0]}"] + [str(a) for a in edges[:-1]] + [f">={edges[-1]}"]
    for axis, (name, values) in zip(list(getattr(axes, "flat", [axes])), series.items()):
        axis.bar(positions, histogram(values, edges), color="0.35")
        axis.set_xticks(positions, labels, fontsize=7)
        axis.set_xlabel(f"{name} error (%), each bar from its label to the next")
        axis.set_ylabel("figures")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    try:
        write_file(path, lambda stream: figure.savefig(stream, format="png", dpi=100),
                   binary=True)
    finally:
        pyplot.close(figure)


def write_histograms(records: list[dict], excluded: set, folder: Path, run: dict) -> list[Path]:
    """One text and one PNG histogram of signed errors per arc class and corner."""
    from .runid import run_text
    groups = defaultdict(list)
    for item in records:
        if edge_key(item) not in excluded:
            groups[(item["arc_class"], item["corner"])].append(item)
    written = []
    for (arc_class, corner), group in sorted(groups.items()):
        series = {figure: [r["error_pct"] for r in group if r["figure"] == figure
                           and math.isfinite(r["error_pct"])] for figure in ("delay", "slew")}
        title = (f"Signed error of the calculator against ngspice, {arc_class}, {corner}, "
                 f"pin and far end of every load kind, edges in the library; run {run_text(run)}")
        stem = folder / f"histogram_{arc_class.replace(' ', '_')}_{corner}"
        write_text(stem.with_suffix(".txt"), histogram_text(title, series))
        histogram_png(stem.with_suffix(".png"), f"{arc_class} {corner}", series)
        written += [stem.with_suffix(".txt"), stem.with_suffix(".png")]
    return written


# ==========================================================================
# Reports
# ==========================================================================

COMMAND = ("python -m aldric verify --report reports/unseen_points.md "
           "--summary reports/error_summary.md --separability reports/separability.md")


def _percent(value: float) -> str:
    return "n/a" if math.isnan(value) else f"{value:+.2f} %"


def _figure(item: dict) -> str:
    return f"{_percent(item['error_pct'])} ({item['error'] * 1e12:+.2f} ps, {item['point']})"


def _where(item: dict) -> str:
    return f"{item['figure']} at the {'pin' if item['node'] == 'pin' else 'far end'}"


def _worst_rows(records: list[dict], results: list[dict], excluded: set) -> list[str]:
    rows = []
    for result in results:
        group = [r for r in records if r["arc_class"] == result["arc_class"]
                 and r["corner"] == result["corner"] and edge_key(r) not in excluded]
        delays = [r for r in group if r["figure"] == "delay"]
        slews = [r for r in group if r["figure"] == "slew"]
        verdict = "pass" if result["passed"] else f"FAIL ({result.get('reason', 'bound')})"
        counts = ", ".join(f"{count} {KIND_NAMES[kind]}" for kind, count in result["kinds"].items())
        rows.append(f"| {result['arc_class']} | {result['corner']} | {counts} | "
                    f"{result['figures']} of {result['listed']} | "
                    f"{_figure(worst(delays)) if delays else 'none'} | "
                    f"{_figure(worst(slews)) if slews else 'none'} | {verdict} |")
    return rows


def report(records: list[dict], results: list[dict], run: dict, left: list = (),
           lookups: list[dict] = (), lookup_results: list[dict] = (), ibis: list[dict] = (),
           ibis_results: list[dict] = (), beyond: list[dict] = (),
           command: str = COMMAND) -> str:
    from .runid import run_text
    excluded = {entry["key"] for entry in left}
    heading = ["| Arc class | Corner | Judged points | Figures | Worst delay error | "
               "Worst slew error | Result |", "|---|---|---|---|---|---|---|"]
    lines = [f"Regenerated by `{command}`; run {run_text(run)}.", "",
             "# Unseen points", "",
             f"The bound is the larger of {BOUND_PCT:g} % and {BOUND_PS:g} ps on the worst "
             "figure of each arc class and corner, over the edges in the written library, with "
             f"at least {MIN_JUDGED} judged points of each load kind per class and corner. Delay "
             "and slew are compared at the pin and, for pi loads and RC ladders, at the far end. "
             "The calculator's worst errors against ngspice in the drive view, which writes the "
             "library, are listed below.", "", *heading,
             *_worst_rows(records, results, excluded)]
    if ibis_results:
        lines += ["", "The IBIS view at the same points and edges is a score beside it and "
                  "gates nothing.", "", *heading, *_worst_rows(ibis, ibis_results, excluded)]
    if lookup_results:
        lines += ["", "The written Liberty tables are looked up bilinearly, as OpenSTA looks "
                  "them up, at every lumped point whose edge the library holds and whose slew "
                  "and load lie inside the table, and held to the same bound.", "", *heading,
                  *_worst_rows(lookups, lookup_results, excluded)]
    if beyond:
        lines += ["", "The points below load a cell beyond its max_capacitance, which OpenSTA "
                  "reports as a violation while it still times the path by extrapolating the "
                  "table. Their lookup error is listed here and is not judged by the lookup "
                  "gate. The calculator is judged at these points as everywhere.", "",
                  "| Point | Cell | Edge | Corner | Slew (ps) | Load | Figure | Error |",
                  "|---|---|---|---|---|---|---|---|"]
        for item in beyond:
            lines.append(f"| {item['point']} | {item['cell']} | {item['edge']} | "
                         f"{item['corner']} | {item['slew'] * 1e12:g} | {item['load']} | "
                         f"{item['figure']} | {_figure(item)} |")
    if left:
        lines += ["", "The edges below are left out of the written library because a point "
                  "misses the bound. Their worst errors are these.", "",
                  "| Cell | Arc | Edge | Corner | Points | Worst error |", "|---|---|---|---|---|---|"]
        for entry in left:
            cell, arc, edge, corner = entry["key"]
            figure = (f"{_where(entry['worst'])} {_figure(entry['worst'])}"
                      if "worst" in entry else entry["reason"])
            lines.append(f"| {cell} | {arc} | {edge} | {corner} | {entry['points']} | {figure} |")
    table = {(item["point"], item["node"], item["figure"]): item for item in lookups}
    scores = {(item["point"], item["node"], item["figure"]): item for item in ibis}
    lines += ["", "Every point is listed below with ngspice, the drive view, the IBIS view and, "
              "where the library holds the edge of a lumped point, the Liberty lookup, in ps. A "
              "far-end row follows the pin row of each pi load and RC ladder.", "",
              "| Point | Cell | Edge | Corner | Slew (ps) | Load | Node | Delay | Slew |",
              "|---|---|---|---|---|---|---|---|---|"]
    by_point = {}
    for item in records:
        by_point.setdefault((item["point"], item["node"]), {})[item["figure"]] = item

    def figures(item):
        text = f"{item['direct'] * 1e12:.2f} / {item['model'] * 1e12:.2f}"
        score = scores.get((item["point"], item["node"], item["figure"]))
        text += f" / {score['model'] * 1e12:.2f}" if score else ""
        looked_up = table.get((item["point"], item["node"], item["figure"]))
        return text + (f" / {looked_up['model'] * 1e12:.2f}" if looked_up else "")

    for (label, node), pair in by_point.items():
        delay, slew = pair["delay"], pair["slew"]
        lines.append(f"| {label} | {delay['cell']} | {delay['edge']} | {delay['corner']} | "
                     f"{delay['slew'] * 1e12:g} | {delay['load']} | {node} | "
                     f"{figures(delay)} | {figures(slew)} |")
    return "\n".join(lines) + "\n"


def summary_report(records: list[dict], run: dict, left: list = (),
                   command: str = COMMAND) -> str:
    from .runid import run_text
    excluded = {entry["key"] for entry in left}
    lines = [f"Regenerated by `{command}`; run {run_text(run)}.", "",
             "# Error per load kind", "",
             "The table gives the calculator's worst error and the median size of its errors "
             "against ngspice at the unseen points, per arc class, load kind and corner, over "
             "the edges in the written library. Pin and far-end figures are taken together.", "",
             "| Arc class | Load kind | Corner | Figure | Figures | Worst error | Median size |",
             "|---|---|---|---|---|---|---|"]
    for row in summary(records, excluded):
        lines.append(f"| {row['arc_class']} | {KIND_NAMES[row['load_kind']]} | {row['corner']} | "
                     f"{row['figure']} | {row['figures']} | {_where(row['worst'])} "
                     f"{_figure(row['worst'])} | {row['median']:.2f} % |")
    return "\n".join(lines) + "\n"


def separability_report(points: list[Point], records: list[dict], models: dict, run: dict,
                        left: set = frozenset(), command: str = COMMAND) -> str:
    from .runid import run_text
    lines = [f"Regenerated by `{command}`; run {run_text(run)}.", "",
             "# Separability", "",
             "A driver model captured with one fixture resistance is taken to hold into any "
             "load. The table tests that at the ends of the load range, with the calculator's "
             "error against ngspice at the lightest and the heaviest unseen load of each cell "
             "and corner (by total capacitance) and the fixture resistance R_fix of the model "
             "that made it. Edges left out of the library are marked.", "",
             "| Corner | Cell | Load | Point | Edge | Slew (ps) | Load spec | R_fix (ohm) | "
             "Delay error | Slew error | Far-end delay error | In library |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    by_figure = {(r["point"], r["node"], r["figure"]): r for r in records}
    for (corner, cell), pair in sorted(extremes(points).items()):
        for name, point in zip(("lightest", "heaviest"), pair):
            if any((point.label, "pin", figure) not in by_figure for figure in ("delay", "slew")):
                raise VerifyError(f"no figures for point {point.label}")
            rfix = models[(cell, corner)]["arcs"][point.arc]["rfix"]
            far = by_figure.get((point.label, "far", "delay"))
            lines.append(
                f"| {corner} | {cell} | {name} | {point.label} | {point.edge} | "
                f"{point.slew * 1e12:g} | {point.load.spec()} | {rfix:g} | "
                f"{_figure(by_figure[(point.label, 'pin', 'delay')])} | "
                f"{_figure(by_figure[(point.label, 'pin', 'slew')])} | "
                f"{_figure(far) if far else 'none'} | "
                f"{'no' if edge_key(point) in left else 'yes'} |")
    return "\n".join(lines) + "\n"
