# ==========================================================================
# tables.py  table lookup on uniform and Liberty axes
# ==========================================================================

import math
from dataclasses import dataclass

import numpy as np

from .errors import AldricError

EDGE_SLACK = 1e-9        # in grid steps, for values that sit on an end point


class TableError(AldricError):
    pass


# ==========================================================================
# Uniform axes
# ==========================================================================

def locate(x, start, step, count, what, name, clamp=False, slack=EDGE_SLACK, snap=False):
    """Position of x on a uniform axis, in steps from its start.

    A clamped table holds its end values beyond the axis. Otherwise a point
    further out than the slack is refused, and snap moves a point within the
    slack onto the end point instead of extrapolating the last interval.
    NaN is refused either way.
    """
    position = (x - start) / step
    last = count - 1
    vector = isinstance(position, np.ndarray)
    low, high = (position.min(), position.max()) if vector else (position, position)
    if low != low or not (clamp or -slack <= low and high <= last + slack):
        inside = (position >= -slack) & (position <= last + slack)
        refused = np.isnan(position) if clamp else np.logical_not(inside)
        bad = float(np.asarray(x, dtype=float).flat[int(np.argmax(refused))])
        raise TableError(f"{what} {bad:.7g} V is outside the {name} "
                         f"({start:g} V to {start + step * last:g} V)")
    if not (clamp or snap):
        return position
    if vector:
        return np.minimum(np.maximum(position, 0.0), last)
    return min(max(position, 0.0), last)


def segment(position, count):
    """Interval that holds each position, and the fraction of the way into it."""
    if isinstance(position, np.ndarray):
        index = np.minimum(np.maximum(position.astype(int), 0), count - 2)
    else:
        index = min(max(int(position), 0), count - 2)
    return index, position - index


def linear(values, index, fraction, step):
    """Value and slope of piecewise-linear values inside their interval."""
    low, high = values[index], values[index + 1]
    return low + fraction * (high - low), (high - low) / step


# ==========================================================================
# I-V curves
# ==========================================================================

@dataclass
class IV:
    """Pullup and pulldown currents on one uniform pin-voltage axis.

    Every I-V lookup of the model builder and the calculator goes through
    currents, which refuses a pin voltage outside the swept range because
    the curves say nothing about the driver there. A voltage within the
    edge slack of an end is taken at that end.
    """
    v0: float
    dv: float
    pullup: np.ndarray
    pulldown: np.ndarray

    def __post_init__(self):
        if not (math.isfinite(self.v0) and math.isfinite(self.dv) and self.dv > 0):
            raise TableError(f"the I-V axis from {self.v0!r} V in steps of {self.dv!r} V "
                             "is not a rising axis")
        self.pullup = _curve(self.pullup, "pullup")
        self.pulldown = _curve(self.pulldown, "pulldown")
        if len(self.pullup) != len(self.pulldown):
            raise TableError(f"the I-V curves hold {len(self.pullup)} pullup and "
                             f"{len(self.pulldown)} pulldown values")

    @classmethod
    def from_model(cls, stored: dict) -> "IV":
        """The curves of a model arc, whose lists become arrays in place."""
        for key in ("v0", "dv", "pullup", "pulldown"):
            if key not in stored:
                raise TableError(f"the I-V curves have no '{key}'")
        iv = cls(stored["v0"], stored["dv"], stored["pullup"], stored["pulldown"])
        stored["pullup"], stored["pulldown"] = iv.pullup, iv.pulldown
        return iv

    @classmethod
    def from_sweep(cls, volts, pullup, pulldown) -> "IV":
        """The curves of a DC sweep, whose points must lie on one uniform axis."""
        volts = _curve(volts, "I-V sweep")
        pullup, pulldown = _curve(pullup, "pullup"), _curve(pulldown, "pulldown")
        if not len(volts) == len(pullup) == len(pulldown):
            raise TableError(f"the I-V sweep holds {len(volts)} voltages, {len(pullup)} "
                             f"pullup and {len(pulldown)} pulldown currents")
        v0, dv = float(volts[0]), float(volts[1] - volts[0])
        uniform = v0 + dv * np.arange(len(volts))
        if not np.max(np.abs(volts - uniform)) <= EDGE_SLACK * abs(dv):
            raise TableError("the I-V sweep is not evenly spaced")
        return cls(v0, dv, pullup, pulldown)

    @property
    def v_max(self) -> float:
        return self.v0 + self.dv * (len(self.pullup) - 1)

    def currents(self, volts):
        """Pullup and pulldown currents and their slopes at one or many pin voltages."""
        count = len(self.pullup)
        position = locate(volts, self.v0, self.dv, count, "pin voltage", "I-V range", snap=True)
        index, fraction = segment(position, count)
        return (*linear(self.pullup, index, fraction, self.dv),
                *linear(self.pulldown, index, fraction, self.dv))


def _curve(values, name: str) -> np.ndarray:
    """A curve as a one-dimensional array of at least two finite values."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"the {name} curve is not numeric") from error
    if values.ndim != 1 or len(values) < 2:
        raise TableError(f"the {name} curve is not a list of at least 2 values")
    if not np.all(np.isfinite(values)):
        raise TableError(f"the {name} curve holds a value that is not finite")
    return values


# ==========================================================================
# Two-dimensional tables
# ==========================================================================

@dataclass
class Grid2D:
    """Values on a uniform grid of gate voltage (rows) by pin voltage (columns).

    A lookup outside the grid is refused, unless the table holds its edge
    values there (clamp), which the capacitance tables do because a fast input
    into a light load throws the pin further past the rail than their bias grid.
    """
    g0: float
    dg: float
    v0: float
    dv: float
    values: np.ndarray
    name: str = "table"
    clamp: bool = False

    @classmethod
    def from_model(cls, stored: dict, key: str, name: str, clamp: bool = False) -> "Grid2D":
        values = stored[key]
        if not isinstance(values, np.ndarray):
            values = stored[key] = np.asarray(values, dtype=float)
        if values.ndim != 2 or min(values.shape) < 2:
            raise TableError(f"{name} is not a table of at least 2 by 2 values")
        return cls(stored["g0"], stored["dg"], stored["v0"], stored["dv"], values, name, clamp)

    @property
    def g_max(self) -> float:
        return self.g0 + self.dg * (self.values.shape[0] - 1)

    @property
    def v_max(self) -> float:
        return self.v0 + self.dv * (self.values.shape[1] - 1)

    @property
    def pins(self) -> np.ndarray:
        return self.v0 + self.dv * np.arange(self.values.shape[1])

    def _gate_position(self, g, snap):
        return locate(g, self.g0, self.dg, self.values.shape[0], "gate voltage", self.name,
                      self.clamp, snap=snap)

    def _pin_position(self, v, snap):
        return locate(v, self.v0, self.dv, self.values.shape[1], "pin voltage", self.name,
                      self.clamp, snap=snap)

    def row(self, g: float) -> np.ndarray:
        """The table at one gate voltage, interpolated between its two rows."""
        index, fraction = segment(self._gate_position(g, False), self.values.shape[0])
        return (1 - fraction) * self.values[index] + fraction * self.values[index + 1]

    def along(self, row: np.ndarray, v: np.ndarray):
        """Value and slope in v of one row of the table at many pin voltages."""
        index, fraction = segment(self._pin_position(v, False), len(row))
        return linear(row, index, fraction, self.dv)

    def lookup(self, g, v):
        """Value and its slopes in g and in v, by bilinear interpolation."""
        rows, columns = self.values.shape
        i, fg = segment(self._gate_position(np.asarray(g, dtype=float), True), rows)
        j, fv = segment(self._pin_position(np.asarray(v, dtype=float), True), columns)
        v00, v10 = self.values[i, j], self.values[i + 1, j]
        v01, v11 = self.values[i, j + 1], self.values[i + 1, j + 1]
        value = (1 - fg) * (1 - fv) * v00 + fg * (1 - fv) * v10 + (1 - fg) * fv * v01 \
            + fg * fv * v11
        slope_g = ((1 - fv) * (v10 - v00) + fv * (v11 - v01)) / self.dg
        slope_v = ((1 - fg) * (v01 - v00) + fg * (v11 - v10)) / self.dv
        return value, slope_g, slope_v


# ==========================================================================
# Liberty axes
# ==========================================================================

def axis(index, name, minimum=1) -> np.ndarray:
    """A table index as a strictly increasing array of finite values."""
    try:
        index = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{name} is not numeric") from error
    if index.ndim != 1 or len(index) < minimum:
        raise TableError(f"{name} must be a list of at least {minimum} values")
    if not np.all(np.isfinite(index)):
        raise TableError(f"{name} holds a value that is not finite")
    if np.any(np.diff(index) <= 0.0):
        raise TableError(f"{name} is not strictly increasing")
    return index


def bilinear_grid(index_1, index_2, values, xs, ys) -> np.ndarray:
    # Follows the OpenSTA two-axis lookup, corners summed in its order. A
    # point outside the table is extrapolated linearly from the edge
    # interval, and an axis with one point is held constant.
    index_1 = axis(index_1, "index_1")
    index_2 = axis(index_2, "index_2")
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"table shape {values.shape} does not match indices "
                         f"({len(index_1)}, {len(index_2)})")
    xs = np.atleast_1d(np.asarray(xs, dtype=float))
    ys = np.atleast_1d(np.asarray(ys, dtype=float))
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise TableError("lookup point is not finite")

    lower_1, upper_1, fraction_1 = _axis_weights(index_1, xs)
    lower_2, upper_2, fraction_2 = _axis_weights(index_2, ys)
    f1 = fraction_1[:, None]
    f2 = fraction_2[None, :]
    return ((1 - f1) * (1 - f2) * values[np.ix_(lower_1, lower_2)]
            + f1 * (1 - f2) * values[np.ix_(upper_1, lower_2)]
            + f1 * f2 * values[np.ix_(upper_1, upper_2)]
            + (1 - f1) * f2 * values[np.ix_(lower_1, upper_2)])


def _axis_weights(index, points):
    if len(index) == 1:
        zero = np.zeros(len(points), dtype=int)
        return zero, zero, np.zeros(len(points))
    lower = np.clip(np.searchsorted(index, points, side="right") - 1, 0, len(index) - 2)
    upper = lower + 1
    return lower, upper, (points - index[lower]) / (index[upper] - index[lower])
