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
from .solve import bisect, first_zero
from . import tables
from .tables import EDGE_SLACK, Grid2D, TableError, linear, segment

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


class CalculatorError(AldricError):
    pass


# ==========================================================================
# Driver at one slew
# ==========================================================================

@dataclass
class Curve:
    """A driver curve on a uniform time axis.

    The driver is static before and after its edge, so a time outside the
    curve takes the end value on that side, for one time and for many.
    """
    t0: float
    dt: float
    values: np.ndarray

    def at(self, t):
        """Value at one time (a float) or at an array of times."""
        position = (t - self.t0) / self.dt
        count = len(self.values)
        if isinstance(position, np.ndarray):
            inside = linear(self.values, *segment(np.clip(position, 0.0, count - 1), count),
                            self.dt)[0]
            return np.where(position <= 0, self.values[0],
                            np.where(position >= count - 1, self.values[-1], inside))
        if position <= 0:
            return float(self.values[0])
        if position >= count - 1:
            return float(self.values[-1])
        return float(linear(self.values, *segment(position, count), self.dt)[0])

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


def level_times(curve: Curve) -> np.ndarray | None:
    """First time the curve reaches each level of its swing, or None without swing."""
    start, end = curve.values[0], curve.values[-1]
    swing = end - start
    if abs(swing) < NO_SWING:
        return None
    progress = (curve.values - start) / swing
    reached = np.maximum.accumulate(progress)
    times = curve.t0 + curve.dt * np.arange(len(progress))
    result = []
    for level in LEVELS:
        index = int(np.argmax(reached >= level))
        if reached[index] < level:
            raise ModelError(f"coefficient never reaches {level:.0%} of its swing")
        if index == 0:
            result.append(times[0])
            continue
        before, after = reached[index - 1], reached[index]
        fraction = (level - before) / (after - before) if after > before else 0.0
        result.append(times[index - 1] + fraction * curve.dt)
    return np.array(result)


def interpolate_curve(a: Curve, b: Curve, ramp_a: float, ramp_b: float, weight: float) -> Curve:
    """Blend two capture slews by interpolating level times linearly in slew.

    Between level times the shape is carried by its fraction of the interval,
    before the first level by its fraction of the way from the input ramp's
    start, and after the last level by its time offset. Values are blended in
    proportion to each curve's local time stretch, which keeps the area of a
    feature whose height goes as 1 / slew (the Miller kick) instead of its height.
    """
    levels_a, levels_b = level_times(a), level_times(b)
    if levels_a is None or levels_b is None:
        constant = (1 - weight) * a.values[-1] + weight * b.values[-1]
        return Curve(min(a.t0, b.t0), min(a.dt, b.dt), np.array([constant, constant]))

    fractions = np.linspace(0.0, 1.0, LEVEL_SAMPLES, endpoint=False)
    times_a, times_b, stretch_a, stretch_b = [], [], [], []

    def add(ta, tb, sa, sb):
        times_a.append(ta)
        times_b.append(tb)
        stretch_a.append(np.broadcast_to(sa, np.shape(ta)))
        stretch_b.append(np.broadcast_to(sb, np.shape(tb)))

    # Before the first level
    start_a, start_b = min(-ramp_a / 2, levels_a[0]), min(-ramp_b / 2, levels_b[0])
    lead = max(start_a - a.t0, start_b - b.t0, 0.0)
    offsets = np.linspace(lead, 0.0, LEVEL_SAMPLES, endpoint=False)
    add(start_a - offsets, start_b - offsets, 1.0, 1.0)
    add(start_a + fractions * (levels_a[0] - start_a), start_b + fractions * (levels_b[0] - start_b),
        levels_a[0] - start_a, levels_b[0] - start_b)

    # Between levels
    for index in range(len(LEVELS) - 1):
        span_a = levels_a[index + 1] - levels_a[index]
        span_b = levels_b[index + 1] - levels_b[index]
        add(levels_a[index] + fractions * span_a, levels_b[index] + fractions * span_b,
            span_a, span_b)

    # After the last level
    tail = max(a.end - levels_a[-1], b.end - levels_b[-1], 0.0)
    offsets = np.linspace(0.0, tail, 4 * LEVEL_SAMPLES)
    add(levels_a[-1] + offsets, levels_b[-1] + offsets, 1.0, 1.0)

    ta, tb = np.concatenate(times_a), np.concatenate(times_b)
    share_a = (1 - weight) * np.concatenate(stretch_a)
    share_b = weight * np.concatenate(stretch_b)
    total = share_a + share_b
    flat = total <= 0
    share_a[flat], share_b[flat], total[flat] = 1 - weight, weight, 1.0
    times = (1 - weight) * ta + weight * tb
    values = (share_a * a.at(ta) + share_b * b.at(tb)) / total
    order = np.argsort(times, kind="stable")
    times, values = times[order], values[order]
    step = min(a.dt, b.dt)
    grid = np.arange(times[0], times[-1] + step, step)
    return Curve(float(grid[0]), step, np.interp(grid, times, values))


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
    """Pin voltage where the driver supplies no current."""
    def current(v):
        up, _, down, _ = iv.currents(v)
        return ku * up + kd * down

    low, high = -0.5 * vdd, 1.5 * vdd
    f_low = current(low)
    if f_low * current(high) > 0:
        raise CalculatorError("the driver has no static operating point between the rails")
    sign = np.sign(f_low)
    return float(bisect(lambda v: sign * current(v) <= 0, low, high, STATIC_HALVINGS))


def operating_point(axis: np.ndarray, total: np.ndarray, vdd: float) -> float:
    """Zero of a tabulated driver current between the rails, exact on its segments."""
    found = first_zero(axis, total, -0.5 * vdd, 1.5 * vdd)
    if found is None:
        raise CalculatorError("the driver has no static operating point between the rails")
    return found


def input_ramp(t: float, ramp: float, before: float, after: float) -> tuple[float, float]:
    """Input voltage of the edge and its slope."""
    fraction = (t + ramp / 2) / ramp
    if fraction <= 0:
        return before, 0.0
    if fraction >= 1:
        return after, 0.0
    swing = after - before
    return before + fraction * swing, swing / ramp


@dataclass
class Waveform:
    time: np.ndarray
    volts: np.ndarray
    slope: np.ndarray

    def crossing(self, level: float, rising: bool) -> float:
        """First crossing of a level in the edge direction, by cubic Hermite interpolation."""
        v = self.volts
        above = v >= level if rising else v <= level
        index = int(np.argmax(above))
        if not above[index] or index == 0:
            raise CalculatorError(f"the waveform never crosses {level:.4f} V")
        t0, t1 = self.time[index - 1], self.time[index]
        v0, v1 = v[index - 1], v[index]
        h = t1 - t0
        m0, m1 = self.slope[index - 1] * h, self.slope[index] * h

        def past(s):
            value = ((2 * s**3 - 3 * s**2 + 1) * v0 + (s**3 - 2 * s**2 + s) * m0
                     + (-2 * s**3 + 3 * s**2) * v1 + (s**3 - s**2) * m1)
            return (value >= level) == rising

        return float(t0 + bisect(past, 0.0, 1.0, CROSSING_HALVINGS) * h)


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

    def stepper(self, batch: int) -> "PinStep":
        return PinStep(self)

    def plan(self) -> Plan:
        """Ku(t) Ipu(V) + Kd(t) Ipd(V) into the pin, on the I-V curves' own axis."""
        tables = [Table.curve(self.iv.pullup, self.iv.v0, self.iv.dv, "I-V range"),
                  Table.curve(self.iv.pulldown, self.iv.v0, self.iv.dv, "I-V range")]
        terms = [Term(0, 0, None, ("node", 0), ("curve", 0)),
                 Term(0, 1, None, ("node", 0), ("curve", 1))]
        return Plan(tables, terms, [self.ku, self.kd], [], self.t_start, self.t_moving,
                    self.dt, self.v_start, self.v_end)

    def current(self, t: float, volts: np.ndarray):
        up, d_up, down, d_down = self.iv.currents(volts)
        k_up, k_down = self.ku.at(t), self.kd.at(t)
        return k_up * up + k_down * down, k_up * d_up + k_down * d_down

    def extra_capacitance(self, t: float, volts: np.ndarray):
        return None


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
        self._cached_time, self._cached = None, None
        self.capacitance = model["ccomp"]["value"] if self.once else 0.0
        self.t_start = min(self.gpu.t0, self.gpd.t0)
        self.t_moving = max(self.gpu.end, self.gpd.end)
        self.dt = min(self.gpu.dt, self.gpd.dt)
        self.v_start = self._static(self.gpu.values[0], self.gpd.values[0], vdd)
        self.v_end = self._static(self.gpu.values[-1], self.gpd.values[-1], vdd)

    def stepper(self, batch: int) -> "PinStep":
        return PinStep(self)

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

    def _rows_at(self, t: float):
        if self._cached_time != t:
            g, slope = input_ramp(t, self.ramp, self.g_before, self.g_after)
            self._cached = (self.pullup.row(self.gpu.at(t)), self.pulldown.row(self.gpd.at(t)),
                            self.c_m.row(g), self.c_out.row(g), slope)
            self._cached_time = t
        return self._cached

    def current(self, t: float, volts: np.ndarray):
        try:
            up_row, down_row, coupling_row, _, slope = self._rows_at(t)
            up, d_up = self.pullup.along(up_row, volts)
            down, d_down = self.pulldown.along(down_row, volts)
            if slope == 0.0:
                return up + down, d_up + d_down
            coupling, d_coupling = self.c_m.along(coupling_row, volts)
        except TableError as exc:
            raise CalculatorError(str(exc)) from exc
        return up + down + coupling * slope, d_up + d_down + d_coupling * slope

    def extra_capacitance(self, t: float, volts: np.ndarray):
        if not self.once:
            return None
        try:
            return self.c_out.along(self._rows_at(t)[3], volts)[0] - self.capacitance
        except TableError as exc:
            raise CalculatorError(str(exc)) from exc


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

    def stepper(self, batch: int) -> "GateStep":
        return GateStep(self, batch)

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

    def pin_terms(self, g: np.ndarray, v: np.ndarray):
        """Output-stage current and its slopes in g and V, and the pin capacitances."""
        try:
            up, up_g, up_v = self.pullup.lookup(g, v)
            down, down_g, down_v = self.pulldown.lookup(g, v)
        except TableError as exc:
            raise CalculatorError(str(exc)) from exc
        extra = self.c_out.lookup(g, v)[0] - self.capacitance if self.once else 0.0 * g
        return up + down, up_g + down_g, up_v + down_v, extra, self.c_m.lookup(g, v)[0]

    def gate_terms(self, t: float, g: np.ndarray, v: np.ndarray):
        """First-stage current into the gate net and its slope in g, and the gate capacitances."""
        a, slope = input_ramp(t, self.ramp, self.a_before, self.a_after)
        inputs = np.full(g.shape, a)
        try:
            current, _, current_g = self.stage1.lookup(inputs, g)
        except TableError as exc:
            raise CalculatorError(str(exc)) from exc
        if slope:
            current = current + self.c_ag.lookup(inputs, g)[0] * slope
        return current, current_g, self.c_gg.lookup(g, v)[0], self.c_gd.lookup(g, v)[0]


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
# Newton steps of the views
# ==========================================================================

class PinStep:
    """Newton on the pin voltages alone, for a view given as a current at a time.

    A pin capacitance that varies with time and voltage enters as the
    trapezoidal companion current of its part above the constant one.
    """

    def __init__(self, driver):
        self.driver = driver

    def start(self, t: float, volts: np.ndarray) -> np.ndarray:
        return self.driver.current(t, volts)[0]

    def _force(self, t, volts, h, v_before, slope_before):
        current, d_current = self.driver.current(t, volts)
        extra = self.driver.extra_capacitance(t, volts)
        if extra is not None:
            current = current - extra * (2 * (volts - v_before) / h - slope_before)
            d_current = d_current - 2 * extra / h
        return current, d_current

    def solve(self, t, h, v_pin, slope_pin, base, column):
        """Pin current at the end of the step, or None where Newton does not converge."""
        guess = v_pin + h * slope_pin
        for _ in range(NEWTON_LIMIT):
            f_next, df_next = self._force(t, guess, h, v_pin, slope_pin)
            residual = guess - base - 0.5 * column * f_next
            correction = residual / (1 - 0.5 * column * df_next)
            guess = guess - correction
            if np.max(np.abs(correction)) < NEWTON_TOL:
                break
        else:
            return None
        return self._force(t, guess, h, v_pin, slope_pin)[0]

    def slopes(self, slope, slope_next):
        return slope, slope_next

    def accept(self):
        pass


class GateStep:
    """Newton on the gate net and the pin of every load together.

    The capacitances enter as trapezoidal companions, and their slopes are
    left out of the Jacobian.
    """

    def __init__(self, driver, batch: int):
        self.driver = driver
        self.g = np.full(batch, driver.g_start)
        self.gate_slope = np.zeros(batch)
        self.pending = None

    def start(self, t: float, volts: np.ndarray) -> np.ndarray:
        return self.driver.pin_terms(self.g, volts)[0]

    def solve(self, t, h, v_pin, slope_pin, base, column):
        """Pin current at the end of the step, or None where Newton does not converge."""
        driver = self.driver
        g_next, guess = self.g + h * self.gate_slope, v_pin + h * slope_pin
        for _ in range(NEWTON_LIMIT):
            s_gate = 2 * (g_next - self.g) / h - self.gate_slope
            s_pin = 2 * (guess - v_pin) / h - slope_pin
            current, current_g, current_v, extra, coupling = driver.pin_terms(g_next, guess)
            f_next = current + coupling * s_gate - extra * s_pin
            into, into_g, c_gg, c_gd = driver.gate_terms(t, g_next, guess)
            r_pin = guess - base - 0.5 * column * f_next
            r_gate = c_gg * s_gate - c_gd * s_pin - into
            a = 1 - 0.5 * column * (current_v - 2 * extra / h)
            b = -0.5 * column * (current_g + 2 * coupling / h)
            c = -2 * c_gd / h
            d = 2 * c_gg / h - into_g
            det = a * d - b * c
            step_pin = (d * r_pin - b * r_gate) / det
            step_gate = (a * r_gate - c * r_pin) / det
            guess, g_next = guess - step_pin, g_next - step_gate
            if max(np.max(np.abs(step_pin)), np.max(np.abs(step_gate))) < NEWTON_TOL:
                break
        else:
            return None
        s_gate = 2 * (g_next - self.g) / h - self.gate_slope
        s_pin = 2 * (guess - v_pin) / h - slope_pin
        current, _, _, extra, coupling = driver.pin_terms(g_next, guess)
        self.pending = (g_next, s_gate)
        return current + coupling * s_gate - extra * s_pin

    def slopes(self, slope, slope_next):
        """Node slopes with the gate net's appended, before and after the step."""
        return (np.concatenate([slope, self.gate_slope[:, None]], axis=1),
                np.concatenate([slope_next, self.pending[1][:, None]], axis=1))

    def accept(self):
        self.g, self.gate_slope = self.pending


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


def local_error(h: float, previous, slope, slope_next) -> float:
    """Trapezoidal local error, h^3 / 12 times the third derivative taken from three slopes."""
    if previous is None:
        return 0.0
    h_previous, slope_previous = previous
    third = 2 * ((slope_next - slope) / h - (slope - slope_previous) / h_previous) / (h + h_previous)
    return float(np.max(h**3 / 12 * np.abs(third)))


def integrate_networks(driver, networks: list[Network], vdd: float,
                       rising: bool) -> list[tuple[Waveform, Waveform]]:
    """Trapezoidal rule on every node of every load on one common time grid.

    Each step is linear in the wire nodes, so they are eliminated through the
    inverse of C / h + G / 2 (kept per step size) and the view's Newton step
    runs on the pin voltages and its own nodes alone. The step is the
    smallest that every load asks for. Returns the pin and far-end waveform
    of each load.
    """
    if not networks:
        raise CalculatorError("no loads to integrate")
    caps, conductance, real, far = _stack(networks)
    batch, size = caps.shape
    rows = np.arange(batch)
    stepper = driver.stepper(batch)

    t, t_moving = driver.t_start, driver.t_moving
    v_start, v_end = driver.v_start, driver.v_end
    target = v_end - 0.05 * (v_end - v_start)
    h_span = (t_moving - t) / STEPS_PER_SPAN
    h = driver.dt
    inverses = {}

    def slopes_of(volts, pin_current):
        return _node_slopes(conductance, caps, volts, pin_current)

    v = np.full((batch, size), v_start)
    f = stepper.start(t, v[:, 0])
    slope = slopes_of(v, f)
    times, pins, fars, pin_slopes, far_slopes = [t], [v[:, 0].copy()], [v[rows, far]], \
        [slope[:, 0].copy()], [slope[rows, far]]
    previous = None
    steps = halvings = 0
    while True:
        settled = (v >= target) if rising else (v <= target)
        if t >= t_moving and np.all(settled | ~real):
            break
        steps += 1
        if steps > MAX_STEPS:
            raise CalculatorError(f"no settled output after {MAX_STEPS} steps")
        if t < t_moving:
            h = min(h, h_span)
        t_next = t + h
        if h not in inverses:
            system = conductance / 2
            system[:, np.arange(size), np.arange(size)] += caps / h
            inverses[h] = np.linalg.inv(system)
        inverse = inverses[h]
        known = caps / h * v - 0.5 * np.einsum("bij,bj->bi", conductance, v)
        known[:, 0] += 0.5 * f
        base = np.einsum("bij,bj->bi", inverse, known)
        column = inverse[:, :, 0]
        f_next = stepper.solve(t_next, h, v[:, 0], slope[:, 0], base[:, 0], column[:, 0])
        if f_next is None:
            halvings += 1
            if halvings > MAX_HALVINGS:
                raise CalculatorError(f"Newton did not converge at t = {t_next:.4g} s")
            h /= 2
            continue
        v_next = base + 0.5 * f_next[:, None] * column
        slope_next = slopes_of(v_next, f_next)
        both, both_next = stepper.slopes(slope, slope_next)
        error = local_error(h, previous, both, both_next)
        if error > LTE_LIMIT:
            halvings += 1
            if halvings > MAX_HALVINGS:
                raise CalculatorError(f"step control failed at t = {t_next:.4g} s")
            h /= 2
            continue
        halvings = 0
        previous = (h, both)
        stepper.accept()
        t, v, f, slope = t_next, v_next, f_next, slope_next
        times.append(t)
        pins.append(v[:, 0].copy())
        fars.append(v[rows, far])
        pin_slopes.append(slope[:, 0].copy())
        far_slopes.append(slope[rows, far])
        if error < LTE_GROW:
            h *= 2

    return _waveforms(times, pins, fars, pin_slopes, far_slopes)


def _waveforms(times, pins, fars, pin_slopes, far_slopes) -> list[tuple[Waveform, Waveform]]:
    """Pin and far-end waveform of every load from the recorded steps."""
    time_axis = np.array(times)
    pins, fars = np.array(pins), np.array(fars)
    pin_slopes, far_slopes = np.array(pin_slopes), np.array(far_slopes)
    return [(Waveform(time_axis, pins[:, row], pin_slopes[:, row]),
             Waveform(time_axis, fars[:, row], far_slopes[:, row]))
            for row in range(pins.shape[1])]


def _node_slopes(conductance, caps, volts, pin_current):
    """dV/dt of every node from the wire currents and the driver current at the pin."""
    flow = -np.einsum("bij,bj->bi", conductance, volts)
    flow[:, 0] += pin_current
    return flow / caps


def _stack(networks: list[Network]):
    batch, size = len(networks), max(len(n.caps) for n in networks)
    caps = np.ones((batch, size))
    conductance = np.zeros((batch, size, size))
    real = np.zeros((batch, size), dtype=bool)
    for row, network in enumerate(networks):
        count = len(network.caps)
        caps[row, :count] = network.caps
        conductance[row, :count, :count] = network.conductance
        real[row, :count] = True
    return caps, conductance, real, np.array([n.far for n in networks])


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
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise CalculatorError(f"{what} holds a value that is not finite")
    return values


def _pack_tables(tables: list) -> tuple:
    values = [_finite(f"the {t.name}", t.values) for t in tables]
    sizes = [v.size for v in values]
    offset = np.concatenate([[0], np.cumsum(sizes)[:-1]]).astype(np.int64)
    axes = _finite("a table axis", [[t.x0, t.dx, t.y0, t.dy] for t in tables]).ravel()
    if not np.all(axes.reshape(-1, 4)[:, [1, 3]] > 0):
        raise CalculatorError("a table axis is not rising")
    return (np.concatenate([v.ravel() for v in values]), offset,
            np.array([v.shape[0] for v in values], dtype=np.int64),
            np.array([v.shape[1] for v in values], dtype=np.int64), axes,
            np.array([MODES[t.mode] for t in tables], dtype=np.int64))


def _pack_terms(terms: list, internal: int) -> tuple:
    return (np.array([t.node for t in terms], dtype=np.int64),
            np.array([t.table for t in terms], dtype=np.int64),
            np.array([_source(t.x, internal) for t in terms], dtype=np.int64),
            np.array([_source(t.y, internal) for t in terms], dtype=np.int64),
            np.array([_multiplier(t.multiplier, internal) for t in terms], dtype=np.int64),
            _finite("a term sign", [t.sign for t in terms]),
            _finite("a term shift", [t.shift for t in terms]),
            np.array([int(t.jacobian) for t in terms], dtype=np.int64))


def integrate_plans(systems: list, vdd: float) -> list:
    """Every system (plan, networks, rising, far ends measured) in one kernel call.

    The systems share the tables and terms of the first plan, so they must
    come from one view of one model arc. Each system's loads share one time
    grid. Returns per system a list of (pin, far) pairs of (Result, Waveform).
    """
    k = kernel()
    first = systems[0][0]
    internal = len(first.internal)
    for plan, networks, _, _ in systems:
        if plan.tables is not first.tables and [id(t.values) for t in plan.tables] != \
                [id(t.values) for t in first.tables]:
            raise CalculatorError("the systems of one kernel call must share their tables")
        if len(plan.curves) != len(first.curves) or len(plan.internal) != internal:
            raise CalculatorError("the systems of one kernel call must share their terms")
        if not networks:
            raise CalculatorError("no loads to integrate")
    tables = _pack_tables(first.tables)
    terms = _pack_terms(first.terms, internal)
    if any(t.table >= len(first.tables) or not 0 <= t.node <= internal for t in first.terms):
        raise CalculatorError("a term names a table or node that the plan does not hold")

    curve_values, curve_count, curve_axes = [], [], []
    scalars, starts, system_loads = [], [], []
    sizes, fars, measure, caps, conductance = [], [], [], [], []
    for plan, networks, rising, far_ends in systems:
        for curve in plan.curves:
            curve_values.append(_finite("a driver curve", curve.values))
            curve_count.append(len(curve.values))
            curve_axes += [curve.t0, curve.dt]
        scalars.append([plan.t_start, plan.t_moving, plan.dt, plan.v_start, plan.v_end,
                        plan.ramp, plan.before, plan.after, 1.0 if rising else 0.0])
        starts.append(plan.internal)
        system_loads.append(len(networks))
        for network, far_end in zip(networks, far_ends):
            sizes.append(len(network.caps))
            fars.append(network.far)
            measure.append(int(far_end))
            caps.append(network.caps)
            conductance.append(network.conductance.ravel())
    scalars = _finite("a driver time or level", np.array(scalars))
    if not (np.all(scalars[:, 2] > 0) and np.all(scalars[:, 5] > 0)):
        raise CalculatorError("a driver time step or input ramp is not positive")
    caps = _finite("a load capacitance", np.concatenate(caps))
    conductance = _finite("a load conductance", np.concatenate(conductance))
    if not np.all(caps > 0):
        raise CalculatorError("a load node has no positive capacitance")
    counts = np.array(curve_count or [1], dtype=np.int64)
    offsets = np.concatenate([[0], np.cumsum(counts)[:-1]]).astype(np.int64)
    try:
        records, figures = k.integrate(
            *tables, EDGE_SLACK, *terms, internal,
            np.concatenate(curve_values) if curve_values else np.zeros(1), offsets, counts,
            _finite("a curve axis", curve_axes or [0.0, 1.0]), len(first.curves),
            np.ascontiguousarray(scalars),
            _finite("an internal node start", np.array(starts, dtype=float).reshape(
                len(systems), internal)),
            np.array(system_loads, dtype=np.int64), np.array(sizes, dtype=np.int64),
            np.array(fars, dtype=np.int64), np.array(measure, dtype=np.int64), caps, conductance,
            np.array([LTE_LIMIT, LTE_GROW, NEWTON_TOL]),
            np.array([STEPS_PER_SPAN, NEWTON_LIMIT, MAX_STEPS, MAX_HALVINGS], dtype=np.int64),
            np.array([DELAY_LEVEL * vdd, SLEW_LEVELS[0] * vdd, SLEW_LEVELS[1] * vdd]),
            CROSSING_HALVINGS)
    except k.KernelFailure as failure:
        raise CalculatorError(_failure_text(k, failure, first)) from None

    results, row = [], 0
    for (plan, networks, rising, far_ends), (time_axis, pins, fars_, pin_slopes, far_slopes) \
            in zip(systems, records):
        found = []
        for column, far_end in enumerate(far_ends):
            pin = Waveform(time_axis, pins[:, column], pin_slopes[:, column])
            far = Waveform(time_axis, fars_[:, column], far_slopes[:, column])
            delay, slew, far_delay, far_slew = figures[row]
            found.append((Result(float(delay), float(slew), pin),
                          Result(float(far_delay), float(far_slew), far) if far_end else None))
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


def measure(wave: Waveform, vdd: float, rising: bool) -> Result:
    t50 = wave.crossing(DELAY_LEVEL * vdd, rising)
    low, high = (wave.crossing(level * vdd, rising) for level in SLEW_LEVELS)
    slew = high - low if rising else low - high
    return Result(delay=t50, slew=slew, waveform=wave)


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


def load_delays_python(model: dict, arc: str, edge: str, slew: float, loads: list[Load],
                       view: str = DEFAULT_VIEW) -> list[LoadResult]:
    """The pure-Python stepping loop, kept until the kernel's agreement is measured."""
    driver = make_driver(model, arc, edge, slew, view)
    networks = [Network.from_load(load, driver.capacitance) for load in loads]
    rising, vdd = edge == "rise", model["vdd"]
    results = []
    for load, (pin, far) in zip(loads, integrate_networks(driver, networks, vdd, rising)):
        results.append(LoadResult(load, measure(pin, vdd, rising),
                                  measure(far, vdd, rising) if load.has_far_end else None))
    return results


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
