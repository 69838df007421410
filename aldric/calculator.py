# ==========================================================================
# calculator.py  driver views integrated into C, pi and RC loads
# ==========================================================================

import hashlib
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .capture import ramp_time
from .cells import cell as find_cell
from .errors import AldricError
from .loads import Load
from .model import LEVELS, LEVEL_SAMPLES, NO_SWING, SLEW_RANGE, ModelError
from .solve import first_zero
from . import tables
from .tables import EDGE_SLACK, Grid2D, TableError

# Integration settings
LTE_LIMIT         = 1e-4           # V, local error that halves the step
LTE_GROW          = 1e-5           # V, local error below which the step doubles
NEWTON_LIMIT      = 30
NEWTON_TOL        = 1e-7           # V
MAX_STEPS         = 200000
MAX_HALVINGS      = 40
STEPS_PER_SPAN    = 40             # largest step while the coefficients move
DELAY_LEVEL       = 0.5
SLEW_LEVELS       = (0.2, 0.8)
STATIC_HALVINGS   = 80
CROSSING_HALVINGS = 45
VIEWS             = ("drive", "ibis")
GATE_LEAD         = 20e-12         # flat input before the ramp of a gate-node driver
DEFAULT_VIEW      = "drive"
_LEVELS           = np.array(LEVELS)


class CalculatorError(AldricError):
    pass


# ==========================================================================
# Driver at one slew
# ==========================================================================

@dataclass
class Curve:
    """A driver curve on a uniform time axis.

    The driver is static before and after its edge, so the kernel takes a
    time outside the curve at the end value on that side.
    """
    t0: float
    dt: float
    values: np.ndarray

    @property
    def end(self) -> float:
        return self.t0 + self.dt * (len(self.values) - 1)


def _array(stored: dict, name: str) -> np.ndarray:
    """Model lists become arrays once, in place, to keep repeated evaluations fast."""
    if not isinstance(stored[name], np.ndarray):
        stored[name] = np.asarray(stored[name], dtype=float)
    return stored[name]


def _curve(stored: dict, name: str) -> Curve:
    return Curve(stored["t0"], stored["dt"], _array(stored, name))


def interpolate_curve(a: Curve, b: Curve, ramp_a: float, ramp_b: float, weight: float) -> Curve:
    """Blend two capture slews by interpolating level times linearly in slew.

    Between level times the shape is carried by its fraction of the interval,
    before the first level by its fraction of the way from the input ramp's
    start, and after the last level by its time offset. Values are blended in
    proportion to each curve's local time stretch, which keeps the area of a
    feature whose height goes as 1 / slew (the Miller kick) instead of its height.
    A curve without swing blends to a constant.
    """
    try:
        t0, dt, values = kernel().blend(a.values, a.t0, a.dt, b.values, b.t0, b.dt,
                                        ramp_a, ramp_b, weight, _LEVELS, LEVEL_SAMPLES,
                                        NO_SWING)
    except ValueError as exc:
        raise ModelError(f"coefficient never reaches {exc.args[0]:.0%} of its swing") from None
    return Curve(t0, dt, values)


def check_slew(slew: float) -> None:
    low, high = SLEW_RANGE
    if not (math.isfinite(slew) and low * (1 - 1e-9) <= slew <= high * (1 + 1e-9)):
        # The slew is given to as many digits as tell it from the nearer end
        # of the range, so a slew just outside is not printed as the end itself
        end = high if slew > high else low
        for digits in range(6, 18):
            shown = f"{slew * 1e12:.{digits}g}"
            if shown != f"{end * 1e12:.{digits}g}":
                break
        raise CalculatorError(f"input slew {shown} ps is outside the capture range "
                              f"{low * 1e12:g} ps to {high * 1e12:g} ps")


def driver_curves(edge_model: dict, slew: float, names=("ku", "kd")) -> tuple[Curve, ...]:
    """Stored curves at a capture slew, or rebuilt between the two around it."""
    check_slew(slew)
    curves = edge_model["curves"]
    slews = [c["slew"] for c in curves]
    for stored in curves:
        if abs(stored["slew"] - slew) <= 1e-9 * slew:
            return tuple(_curve(stored, name) for name in names)
    upper = next(i for i, s in enumerate(slews) if s > slew)
    below, above = curves[upper - 1], curves[upper]
    weight = (slew - below["slew"]) / (above["slew"] - below["slew"])
    ramps = ramp_time(below["slew"]), ramp_time(above["slew"])
    return tuple(interpolate_curve(_curve(below, name), _curve(above, name), *ramps, weight)
                 for name in names)


# ==========================================================================
# Compiled kernel
# ==========================================================================

KERNEL_SOURCE = Path(__file__).with_name("_kernel.pyx")
_kernel_module = None


def kernel():
    """The compiled kernel, refused when it is missing or built from another source."""
    global _kernel_module
    if _kernel_module is None:
        try:
            from . import _kernel
        except ImportError as exc:
            raise CalculatorError(f"the compiled calculator kernel is missing ({exc}); "
                                  "scripts/install.sh builds it") from exc
        try:
            digest = hashlib.sha256(KERNEL_SOURCE.read_bytes()).hexdigest()
        except OSError as exc:
            raise CalculatorError(f"the kernel source {KERNEL_SOURCE} cannot be read: "
                                  f"{exc.strerror}") from exc
        if _kernel.DIGEST != digest:
            raise CalculatorError(
                f"the compiled calculator kernel is stale: it was built from another "
                f"{KERNEL_SOURCE.name} (sha256 {_kernel.DIGEST[:12] or 'not recorded'}, "
                f"source {digest[:12]}); scripts/install.sh rebuilds it")
        _kernel_module = _kernel
    return _kernel_module


@dataclass
class Table:
    """A table as the kernel reads it: values on a uniform grid of rows by columns.

    A table of one row is a curve in its column axis. mode is "refuse"
    (refused past the edge slack and extrapolated within it), "snap" (held at
    the end within the slack) or "clamp" (held at its edge values beyond the grid).
    """
    values: np.ndarray
    x0: float
    dx: float
    y0: float
    dy: float
    mode: str
    name: str
    rows_what: str = "gate voltage"
    cols_what: str = "pin voltage"

    @classmethod
    def grid(cls, grid: Grid2D, mode: str | None = None) -> "Table":
        return cls(grid.values, grid.g0, grid.dg, grid.v0, grid.dv,
                   "clamp" if grid.clamp else (mode or "snap"), grid.name)

    @classmethod
    def curve(cls, values: np.ndarray, v0: float, dv: float, name: str) -> "Table":
        return cls(values[None, :], 0.0, 1.0, v0, dv, "snap", name)

    def refusal(self, axis: int, value: float) -> str:
        start, step, count = ((self.x0, self.dx, self.values.shape[0]) if axis == 0
                              else (self.y0, self.dy, self.values.shape[1]))
        what = self.rows_what if axis == 0 else self.cols_what
        return (f"{what} {value:.7g} V is outside the {self.name} "
                f"({start:g} V to {start + step * (count - 1):g} V)")


@dataclass
class Term:
    """sign * (table(x, y) - shift) * multiplier, added to the current balance of a node.

    Node 0 is the pin, whose terms sum to the driver current into the load,
    and nodes 1 and up are the view's internal nodes, whose terms sum to zero.
    A source is ("node", j), ("curve", k), ("input",) or None for the row
    axis of a one-row table; a multiplier is ("one",), ("curve", k),
    ("slope",) of the input ramp or ("companion", j), the trapezoidal slope
    of node j. jacobian says whether the table's own slopes enter Newton's
    Jacobian.
    """
    node: int
    table: int
    x: tuple | None
    y: tuple
    multiplier: tuple = ("one",)
    sign: float = 1.0
    shift: float = 0.0
    jacobian: bool = True


@dataclass
class Plan:
    """What the kernel integrates for one view, arc, edge and slew."""
    tables: list
    terms: list
    curves: list
    internal: list = field(default_factory=list)
    t_start: float = 0.0
    t_moving: float = 0.0
    dt: float = 0.0
    v_start: float = 0.0
    v_end: float = 0.0
    ramp: float = 1.0
    before: float = 0.0
    after: float = 0.0


# ==========================================================================
# Driver views
# ==========================================================================

class IV(tables.IV):
    """The shared I-V lookup, with a refused pin voltage raised as a calculator error."""

    @classmethod
    def from_model(cls, arc_model: dict) -> "IV":
        try:
            return super().from_model(arc_model["iv"])
        except KeyError as exc:
            raise CalculatorError(f"the model arc has no I-V curves ({exc})") from exc
        except TableError as exc:
            raise CalculatorError(str(exc)) from exc

    def currents(self, volts):
        try:
            return super().currents(volts)
        except TableError as exc:
            raise CalculatorError(str(exc)) from exc


def static_voltage(iv: IV, ku: float, kd: float, vdd: float) -> float:
    """Pin voltage where the driver supplies no current, by bisection between the rails."""
    try:
        found = kernel().ibis_static(iv.pullup, iv.pulldown, iv.v0, iv.dv, float(ku), float(kd),
                                     -0.5 * vdd, 1.5 * vdd, STATIC_HALVINGS, EDGE_SLACK)
    except ValueError as exc:
        raise CalculatorError(Table.curve(iv.pullup, iv.v0, iv.dv, "I-V range").refusal(
            1, exc.args[0])) from None
    if math.isnan(found):
        raise CalculatorError("the driver has no static operating point between the rails")
    return found


def operating_point(axis: np.ndarray, total: np.ndarray, vdd: float) -> float:
    """Zero of a tabulated driver current between the rails, exact on its segments."""
    found = first_zero(axis, total, -0.5 * vdd, 1.5 * vdd)
    if found is None:
        raise CalculatorError("the driver has no static operating point between the rails")
    return found


@dataclass
class Waveform:
    time: np.ndarray
    volts: np.ndarray
    slope: np.ndarray


class IbisDriver:
    """Ku(t) Ipu(V) + Kd(t) Ipd(V) with C_comp at the pin."""

    def __init__(self, model: dict, arc: str, edge: str, slew: float):
        arc_model = model["arcs"][arc]
        self.ku, self.kd = driver_curves(arc_model["edges"][edge], slew)
        self.iv = IV.from_model(arc_model)
        self.capacitance = model["ccomp"]["value"] if model["ccomp"]["rule"] == "once" else 0.0
        self.t_start = min(self.ku.t0, self.kd.t0)
        self.t_moving = max(self.ku.end, self.kd.end)
        self.dt = min(self.ku.dt, self.kd.dt)
        vdd = model["vdd"]
        self.v_start = static_voltage(self.iv, self.ku.values[0], self.kd.values[0], vdd)
        self.v_end = static_voltage(self.iv, self.ku.values[-1], self.kd.values[-1], vdd)

    def plan(self) -> Plan:
        """Ku(t) Ipu(V) + Kd(t) Ipd(V) into the pin, on the I-V curves' own axis."""
        tables = [Table.curve(self.iv.pullup, self.iv.v0, self.iv.dv, "I-V range"),
                  Table.curve(self.iv.pulldown, self.iv.v0, self.iv.dv, "I-V range")]
        terms = [Term(0, 0, None, ("node", 0), ("curve", 0)),
                 Term(0, 1, None, ("node", 0), ("curve", 1))]
        return Plan(tables, terms, [self.ku, self.kd], [], self.t_start, self.t_moving,
                    self.dt, self.v_start, self.v_end)

class DriveView:
    """Ipu(g_pu(t), V) + Ipd(g_pd(t), V) + C_m(g, V) dg/dt with C_out(g, V) at the pin.

    g is the input ramp of a single-stage cell. C_comp is the constant part
    of the pin capacitance, and the rest of C_out enters as a current.
    """

    def __init__(self, model: dict, arc: str, edge: str, slew: float):
        arc_model = model["arcs"][arc]
        try:
            self.pullup = Grid2D.from_model(arc_model["drive"], "pullup", "drive family")
            self.pulldown = Grid2D.from_model(arc_model["drive"], "pulldown", "drive family")
            self.c_out = Grid2D.from_model(arc_model["capacitance"], "c_out", "C_out table",
                                           clamp=True)
            self.c_m = Grid2D.from_model(arc_model["capacitance"], "c_m", "C_m table", clamp=True)
        except TableError as exc:
            raise CalculatorError(f"model of {model['cell']}: {exc}") from exc
        self.gpu, self.gpd = driver_curves(arc_model["edges"][edge], slew, ("gpu", "gpd"))
        before, after = find_cell(model["cell"]).arc(arc).input_level(edge)
        vdd = model["vdd"]
        self.g_before, self.g_after = before * vdd, after * vdd
        self.ramp = ramp_time(slew)
        self.once = model["ccomp"]["rule"] == "once"
        self.capacitance = model["ccomp"]["value"] if self.once else 0.0
        self.t_start = min(self.gpu.t0, self.gpd.t0)
        self.t_moving = max(self.gpu.end, self.gpd.end)
        self.dt = min(self.gpu.dt, self.gpd.dt)
        self.v_start = self._static(self.gpu.values[0], self.gpd.values[0], vdd)
        self.v_end = self._static(self.gpu.values[-1], self.gpd.values[-1], vdd)

    def plan(self) -> Plan:
        """Ipu(g_pu(t), V) + Ipd(g_pd(t), V) + C_m(g, V) dg/dt - (C_out(g, V) - C_comp) dV/dt."""
        tables = [Table.grid(self.pullup, "refuse"), Table.grid(self.pulldown, "refuse"),
                  Table.grid(self.c_m), Table.grid(self.c_out)]
        terms = [Term(0, 0, ("curve", 0), ("node", 0)),
                 Term(0, 1, ("curve", 1), ("node", 0)),
                 Term(0, 2, ("input",), ("node", 0), ("slope",))]
        if self.once:
            terms.append(Term(0, 3, ("input",), ("node", 0), ("companion", 0), sign=-1.0,
                              shift=self.capacitance, jacobian=False))
        return Plan(tables, terms, [self.gpu, self.gpd], [], self.t_start, self.t_moving,
                    self.dt, self.v_start, self.v_end, self.ramp, self.g_before, self.g_after)

    def _static(self, g_up: float, g_down: float, vdd: float) -> float:
        try:
            total = self.pullup.row(g_up) + self.pulldown.row(g_down)
        except TableError as exc:
            raise CalculatorError(str(exc)) from exc
        return operating_point(self.pullup.pins, total, vdd)

class GateNodeView:
    """Drive view of a multi-stage cell whose output-stage gate net is a node of its own.

    The first stage delivers I1(A, g) + C_ag dA/dt into the gate net, which
    carries C_gg and the coupling C_gd dV/dt from the pin, and the output stage
    delivers Ipu(g, V) + Ipd(g, V) + C_m dg/dt at a pin of C_out. C_gd and C_m
    are measured apart because the device charges are not reciprocal.
    """

    def __init__(self, model: dict, arc: str, edge: str, slew: float):
        check_slew(slew)
        arc_model = model["arcs"][arc]
        caps = arc_model["capacitance"]
        try:
            self.pullup = Grid2D.from_model(arc_model["drive"], "pullup", "drive family")
            self.pulldown = Grid2D.from_model(arc_model["drive"], "pulldown", "drive family")
            self.stage1 = Grid2D.from_model(arc_model["stage1"], "current", "first-stage family")
            self.c_out = Grid2D.from_model(caps, "c_out", "C_out table", clamp=True)
            self.c_m = Grid2D.from_model(caps, "c_m", "C_m table", clamp=True)
            self.c_gg = Grid2D.from_model(caps, "c_gg", "C_gg table", clamp=True)
            self.c_gd = Grid2D.from_model(caps, "c_gd", "C_gd table", clamp=True)
            self.c_ag = Grid2D.from_model(caps["input"], "c_ag", "C_ag table", clamp=True)
        except (TableError, KeyError) as exc:
            raise CalculatorError(f"model of {model['cell']} has no gate-node data: {exc}") from exc
        before, after = find_cell(model["cell"]).arc(arc).input_level(edge)
        vdd = model["vdd"]
        self.a_before, self.a_after = before * vdd, after * vdd
        self.ramp = ramp_time(slew)
        self.once = model["ccomp"]["rule"] == "once"
        self.capacitance = model["ccomp"]["value"] if self.once else 0.0
        self.t_start = -self.ramp / 2 - GATE_LEAD
        self.t_moving = self.ramp / 2
        self.dt = min(self.ramp / 200, 0.5e-12)
        self.g_start, self.v_start = self._static(self.a_before, vdd)
        self.g_end, self.v_end = self._static(self.a_after, vdd)

    def plan(self) -> Plan:
        """The output stage at the pin and the gate net as internal node 1.

        Pin: Ipu(g, V) + Ipd(g, V) + C_m(g, V) dg/dt - (C_out(g, V) - C_comp) dV/dt.
        Gate net: I1(A, g) + C_ag(A, g) dA/dt - C_gg(g, V) dg/dt + C_gd(g, V) dV/dt = 0.
        The capacitance tables' own slopes stay out of the Jacobian.
        """
        tables = [Table.grid(self.pullup), Table.grid(self.pulldown), Table.grid(self.stage1),
                  Table.grid(self.c_out), Table.grid(self.c_m), Table.grid(self.c_gg),
                  Table.grid(self.c_gd), Table.grid(self.c_ag)]
        pin, gate = ("node", 0), ("node", 1)
        terms = [Term(0, 0, gate, pin), Term(0, 1, gate, pin),
                 Term(0, 4, gate, pin, ("companion", 1), jacobian=False)]
        if self.once:
            terms.append(Term(0, 3, gate, pin, ("companion", 0), sign=-1.0,
                              shift=self.capacitance, jacobian=False))
        terms += [Term(1, 2, ("input",), gate),
                  Term(1, 7, ("input",), gate, ("slope",), jacobian=False),
                  Term(1, 5, gate, pin, ("companion", 1), sign=-1.0, jacobian=False),
                  Term(1, 6, gate, pin, ("companion", 0), jacobian=False)]
        return Plan(tables, terms, [], [self.g_start], self.t_start, self.t_moving, self.dt,
                    self.v_start, self.v_end, self.ramp, self.a_before, self.a_after)

    def _static(self, a: float, vdd: float) -> tuple[float, float]:
        try:
            g = operating_point(self.stage1.pins, self.stage1.row(a), vdd)
            total = self.pullup.row(g) + self.pulldown.row(g)
        except TableError as exc:
            raise CalculatorError(str(exc)) from exc
        return g, operating_point(self.pullup.pins, total, vdd)

def make_driver(model: dict, arc: str, edge: str, slew: float, view: str = DEFAULT_VIEW):
    if arc not in model["arcs"]:
        raise CalculatorError(f"model of {model['cell']} has no arc '{arc}'")
    if edge not in ("rise", "fall"):
        raise CalculatorError(f"edge must be rise or fall, not '{edge}'")
    if view not in VIEWS:
        raise CalculatorError(f"view must be {' or '.join(VIEWS)}, not '{view}'")
    if view == "drive" and find_cell(model["cell"]).gate_net:
        return GateNodeView(model, arc, edge, slew)
    return (DriveView if view == "drive" else IbisDriver)(model, arc, edge, slew)


# ==========================================================================
# Integration into RC networks, one vector system per batch
# ==========================================================================

@dataclass
class Network:
    """Nodal capacitances and conductances of one load with the pin capacitance added."""
    caps: np.ndarray
    conductance: np.ndarray
    far: int

    @classmethod
    def from_load(cls, load: Load, pin_capacitance: float) -> "Network":
        caps = load.capacitances()
        caps[0] += pin_capacitance
        if not np.all(caps > 0):
            raise CalculatorError(f"load {load} with {pin_capacitance * 1e15:g} fF at the pin "
                                  "leaves a node without capacitance")
        return cls(caps, load.conductances(), load.nodes - 1)


# ==========================================================================
# Integration in the compiled kernel
# ==========================================================================

MODES = {"refuse": 0, "snap": 1, "clamp": 2}
SCALARS = 9                      # per system, as the kernel reads them


def _source(code, internal: int) -> int:
    k = kernel()
    if code is None:
        return k.SOURCE_NONE
    if code[0] == "node" and 0 <= code[1] <= internal:
        return code[1]
    if code[0] == "curve":
        return k.SOURCE_CURVE + code[1]
    if code[0] == "input":
        return k.SOURCE_INPUT
    raise CalculatorError(f"unknown table source {code!r}")


def _multiplier(code, internal: int) -> int:
    k = kernel()
    if code[0] == "one":
        return k.MULT_ONE
    if code[0] == "curve":
        return k.MULT_CURVE + code[1]
    if code[0] == "slope":
        return k.MULT_SLOPE
    if code[0] == "companion" and 0 <= code[1] <= internal:
        return k.MULT_COMPANION + code[1]
    raise CalculatorError(f"unknown term multiplier {code!r}")


def _finite(what: str, values) -> np.ndarray:
    values = np.ascontiguousarray(values, dtype=float)
    if not np.isfinite(values).all():
        raise CalculatorError(f"{what} holds a value that is not finite")
    return values


_PREPARED = {}
PREPARED_KEPT = 16
kernel_calls = 0                   # of this process, which the characterisation reports


def _root(values: np.ndarray) -> np.ndarray:
    while isinstance(values.base, np.ndarray):
        values = values.base
    return values


def _term_key(term: Term) -> tuple:
    return (term.node, term.table, term.x, term.y, term.multiplier, term.sign, term.shift,
            term.jacobian)


def prepared(plan: Plan, vdd: float):
    """The plan's tables, terms and settings as the kernel reads them, kept for reuse.

    Each kept entry holds its tables, so the arrays whose identities key it
    stay alive and no other array can take an identity that it names.
    """
    internal = len(plan.internal)
    key = (tuple((id(_root(t.values)), t.x0, t.dx, t.y0, t.dy, t.mode) for t in plan.tables),
           tuple(_term_key(t) for t in plan.terms), internal, len(plan.curves), vdd)
    found = _PREPARED.get(key)
    if found is not None and all(_root(a.values) is _root(b.values)
                                 for a, b in zip(found[0], plan.tables)):
        return found[1]
    made = _prepare(plan, internal, vdd)
    if len(_PREPARED) >= PREPARED_KEPT:
        _PREPARED.pop(next(iter(_PREPARED)))
    _PREPARED[key] = (list(plan.tables), made)
    return made


def _prepare(plan: Plan, internal: int, vdd: float):
    k = kernel()
    tables, terms = plan.tables, plan.terms
    if any(t.table >= len(tables) or not 0 <= t.node <= internal for t in terms):
        raise CalculatorError("a term names a table or node that the plan does not hold")
    values = [_finite(f"the {t.name}", t.values) for t in tables]
    sizes = [v.size for v in values]
    axes = _finite("a table axis", [[t.x0, t.dx, t.y0, t.dy] for t in tables]).ravel()
    if not np.all(axes.reshape(-1, 4)[:, [1, 3]] > 0):
        raise CalculatorError("a table axis is not rising")
    if not math.isfinite(vdd) or vdd <= 0:
        raise CalculatorError(f"supply {vdd!r} V is not a positive voltage")
    return k.Prepared(
        np.concatenate([v.ravel() for v in values]),
        np.concatenate([[0], np.cumsum(sizes)[:-1]]).astype(np.int64),
        np.array([v.shape[0] for v in values], dtype=np.int64),
        np.array([v.shape[1] for v in values], dtype=np.int64), axes,
        np.array([MODES[t.mode] for t in tables], dtype=np.int64), EDGE_SLACK,
        np.array([t.node for t in terms], dtype=np.int64),
        np.array([t.table for t in terms], dtype=np.int64),
        np.array([_source(t.x, internal) for t in terms], dtype=np.int64),
        np.array([_source(t.y, internal) for t in terms], dtype=np.int64),
        np.array([_multiplier(t.multiplier, internal) for t in terms], dtype=np.int64),
        _finite("a term sign", [t.sign for t in terms]),
        _finite("a term shift", [t.shift for t in terms]),
        np.array([int(t.jacobian) for t in terms], dtype=np.int64), internal, len(plan.curves),
        np.array([LTE_LIMIT, LTE_GROW, NEWTON_TOL]),
        np.array([STEPS_PER_SPAN, NEWTON_LIMIT, MAX_STEPS, MAX_HALVINGS], dtype=np.int64),
        np.array([DELAY_LEVEL * vdd, SLEW_LEVELS[0] * vdd, SLEW_LEVELS[1] * vdd]),
        CROSSING_HALVINGS)


def integrate_plans(systems: list, vdd: float) -> list:
    """Every system (plan, networks, rising, far ends measured) in one kernel call.

    The systems share the tables and terms of the first plan, so they must
    come from one view of one model arc. Each system's loads share one time
    grid. Returns per system a list of (pin, far) pairs of (Result, Waveform).
    """
    k = kernel()
    first = systems[0][0]
    internal, curves = len(first.internal), len(first.curves)
    for plan, networks, _, _ in systems:
        if plan.tables is not first.tables and [id(t.values) for t in plan.tables] != \
                [id(t.values) for t in first.tables]:
            raise CalculatorError("the systems of one kernel call must share their tables")
        if plan.terms is not first.terms and plan.terms != first.terms \
                or len(plan.curves) != curves or len(plan.internal) != internal:
            raise CalculatorError("the systems of one kernel call must share their terms")
        if not networks:
            raise CalculatorError("no loads to integrate")
    packed = prepared(first, vdd)
    global kernel_calls
    kernel_calls += 1

    curve_values, curve_index, curve_axes, at = [], [], [], 0
    scalars, starts, system_loads, loads, caps, conductance = [], [], [], [], [], []
    for plan, networks, rising, far_ends in systems:
        for curve in plan.curves:
            curve_values.append(curve.values)
            curve_index.append((at, len(curve.values)))
            curve_axes.append((curve.t0, curve.dt))
            at += len(curve.values)
        scalars.append((plan.t_start, plan.t_moving, plan.dt, plan.v_start, plan.v_end,
                        plan.ramp, plan.before, plan.after, 1.0 if rising else 0.0))
        starts.append(plan.internal)
        system_loads.append(len(networks))
        for network, far_end in zip(networks, far_ends):
            loads.append((len(network.caps), network.far, int(far_end)))
            caps.append(network.caps)
            conductance.append(network.conductance.ravel())
    scalars = _finite("a driver time or level", scalars)
    if not (np.all(scalars[:, 2] > 0) and np.all(scalars[:, 5] > 0)):
        raise CalculatorError("a driver time step or input ramp is not positive")
    caps = _finite("a load capacitance", np.concatenate(caps))
    if not np.all(caps > 0):
        raise CalculatorError("a load node has no positive capacitance")
    curve_values = _finite("a driver curve",
                           np.concatenate(curve_values) if curve_values else np.zeros(1))
    try:
        records, figures = k.integrate(
            packed, curve_values, np.array(curve_index or [(0, 1)], dtype=np.int64),
            _finite("a curve axis", curve_axes or [(0.0, 1.0)]), scalars,
            _finite("an internal node start", starts).reshape(len(systems), internal),
            np.array(system_loads, dtype=np.int64), np.array(loads, dtype=np.int64), caps,
            _finite("a load conductance", np.concatenate(conductance)))
    except k.KernelFailure as failure:
        raise CalculatorError(_failure_text(k, failure, first)) from None

    results, row = [], 0
    for (plan, networks, rising, far_ends), (time_axis, pins, fars, pin_slopes, far_slopes) \
            in zip(systems, records):
        found = []
        for column, far_end in enumerate(far_ends):
            delay, slew, far_delay, far_slew = figures[row].tolist()
            pin = Result(delay, slew, Waveform(time_axis, pins[:, column], pin_slopes[:, column]))
            far = Result(far_delay, far_slew, Waveform(time_axis, fars[:, column],
                                                       far_slopes[:, column])) \
                if far_end else None
            found.append((pin, far))
            row += 1
        results.append(found)
    return results


def _failure_text(k, failure, plan: Plan) -> str:
    if failure.kind == k.FAIL_TABLE:
        return plan.tables[failure.table].refusal(failure.axis, failure.value)
    if failure.kind == k.FAIL_NEWTON:
        return f"Newton did not converge at t = {failure.time:.4g} s"
    if failure.kind == k.FAIL_STEP:
        return f"step control failed at t = {failure.time:.4g} s"
    if failure.kind == k.FAIL_STEPS:
        return f"no settled output after {MAX_STEPS} steps"
    if failure.kind == k.FAIL_CROSSING:
        return f"the waveform never crosses {failure.value:.4f} V"
    return "the calculator kernel could not allocate its arrays or holds too many nodes"


# ==========================================================================
# Delay and slew into any load
# ==========================================================================

@dataclass
class Result:
    delay: float
    slew: float
    waveform: Waveform


@dataclass
class LoadResult:
    load: Load
    pin: Result
    far: Result | None


def load_delays(model: dict, arc: str, edge: str, slew: float, loads: list[Load],
                view: str = DEFAULT_VIEW) -> list[LoadResult]:
    """Delay and slew at the pin and the far end of a batch of loads, on one time grid."""
    driver = make_driver(model, arc, edge, slew, view)
    if not all(isinstance(load, Load) for load in loads):
        raise CalculatorError("every load must be a parsed load specification")
    networks = [Network.from_load(load, driver.capacitance) for load in loads]
    (found,) = integrate_plans([(driver.plan(), networks, edge == "rise",
                                 [load.has_far_end for load in loads])], model["vdd"])
    return [LoadResult(load, pin, far) for load, (pin, far) in zip(loads, found)]


def load_delay(model: dict, arc: str, edge: str, slew: float, load: Load,
               view: str = DEFAULT_VIEW) -> LoadResult:
    (result,) = load_delays(model, arc, edge, slew, [load], view)
    return result


def lumped_delay(model: dict, arc: str, edge: str, slew: float, load: float,
                 view: str = DEFAULT_VIEW) -> Result:
    """Delay from the input's 50 % crossing and 20 % to 80 % slew into a lumped load."""
    if not (math.isfinite(load) and load >= 0):
        raise CalculatorError(f"load {load!r} F is not a non-negative capacitance")
    lumped = Load("c", c_near=load)
    return load_delay(model, arc, edge, slew, lumped, view).pin
