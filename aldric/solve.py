# ==========================================================================
# solve.py  switching coefficients, drive levels and root finding
# ==========================================================================

import logging

import numpy as np

from .capture import FIXTURES
from .model import ModelError
from .tables import IV, Grid2D, TableError

CONDITION_LIMIT = 1e3
OFF_FRACTION    = 1e-3       # of VDD / (2 R_fix), below which a device is off
NEWTON_LIMIT    = 40
NEWTON_TOL      = 1e-7       # V
LEVEL_HALVINGS  = 60

log = logging.getLogger("aldric.solve")


# ==========================================================================
# Root finding
# ==========================================================================

def bracket(past, low, high, halvings: int, split=None):
    """What is left of [low, high] after the given number of halvings.

    past(x) is true where the sought point lies at or below x. The bounds may
    be arrays, in which case past takes and returns arrays and every interval
    is halved at once. split(low, high) gives the point that halves an
    interval, its arithmetic middle unless given.
    """
    for _ in range(halvings):
        middle = 0.5 * (low + high) if split is None else split(low, high)
        left = past(middle)
        high = np.where(left, middle, high)
        low = np.where(left, low, middle)
    return low, high


def bisect(past, low, high, halvings: int):
    """Middle of what is left of [low, high] after the given number of halvings."""
    low, high = bracket(past, low, high, halvings)
    return 0.5 * (low + high)


def first_zero(axis: np.ndarray, values: np.ndarray, low: float, high: float) -> float | None:
    """First zero of piecewise-linear values between low and high, or None without one."""
    inside = (axis >= low) & (axis <= high)
    axis, values = axis[inside], values[inside]
    change = np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) <= 0)[0]
    if not len(change):
        return None
    index = change[0]
    a, b = values[index], values[index + 1]
    fraction = 0.0 if a == b else a / (a - b)
    return float(axis[index] + fraction * (axis[index + 1] - axis[index]))


# ==========================================================================
# Switching coefficients
# ==========================================================================

def column_scaled_condition(matrices: np.ndarray) -> np.ndarray:
    """Condition number of each 2 x 2 matrix after scaling its columns to unit norm."""
    norms = np.linalg.norm(matrices, axis=1, keepdims=True)
    with np.errstate(divide="ignore", invalid="ignore"):
        scaled = matrices / norms
        singular = np.linalg.svd(np.nan_to_num(scaled), compute_uv=False)
        condition = singular[:, 0] / singular[:, 1]
    condition[~np.all(norms[:, 0, :] > 0, axis=1)] = np.inf
    # Rounding leaves a singular pair a tiny second singular value
    condition[singular[:, 1] <= 1e-12 * singular[:, 0]] = np.inf
    return np.where(np.isfinite(condition), condition, np.inf)


def solve_coefficients(volts, pullup, pulldown, waves: dict, edge: str, vdd: float,
                       rfix: float, ccomp: float, label: str = "") -> dict:
    """Solve Ku Ipu + Kd Ipd = C_comp dV/dt + (V - V_fix) / R_fix on one time grid.

    waves maps fixture name ('gnd', 'pwr') to (time, volts) arrays on a common grid.
    """
    time = waves["gnd"][0]
    if not np.array_equal(time, waves["pwr"][0]):
        raise ModelError(f"{label}: fixture waveforms are not on one time grid")
    try:
        iv = IV.from_sweep(volts, pullup, pulldown)
    except TableError as exc:
        raise ModelError(f"{label}: {exc}") from exc
    rows, rhs = [], []
    for fixture in ("gnd", "pwr"):
        v = waves[fixture][1]
        vfix = vdd if FIXTURES[fixture] == "VPWR" else 0.0
        try:
            up, _, down, _ = iv.currents(v)
        except TableError as exc:
            raise ModelError(f"capture error {label}, {fixture} fixture: {exc}") from exc
        rows.append(np.stack([up, down], axis=1))
        rhs.append(ccomp * np.gradient(v, time) + (v - vfix) / rfix)
    matrices = np.stack(rows, axis=1)                       # [point, fixture, column]
    condition = column_scaled_condition(matrices)
    worst = float(np.max(condition))

    if worst > CONDITION_LIMIT:
        # Single-waveform fallback: the waveform whose switching device drives
        # against its fixture, with Kd = 1 - Ku.
        fixture = "gnd" if edge == "rise" else "pwr"
        index = 0 if fixture == "gnd" else 1
        up, down = matrices[:, index, 0], matrices[:, index, 1]
        spread = up - down
        if np.any(spread == 0):
            raise ModelError(f"{label}: pullup and pulldown currents are equal, "
                             "so even the single-waveform fallback is singular")
        ku = (rhs[index] - down) / spread
        kd = 1.0 - ku
        log.warning("fallback to single waveform: %s, worst condition number %.3g", label, worst)
        return {"ku": ku, "kd": kd, "fallback": True, "worst_condition": worst}

    a, b = matrices[:, 0, 0], matrices[:, 0, 1]
    c, d = matrices[:, 1, 0], matrices[:, 1, 1]
    det = a * d - b * c
    ku = (rhs[0] * d - b * rhs[1]) / det
    kd = (a * rhs[1] - c * rhs[0]) / det
    return {"ku": ku, "kd": kd, "fallback": False, "worst_condition": worst}


# ==========================================================================
# Drive levels
# ==========================================================================

def _family(arc_model: dict):
    drive, caps = arc_model["drive"], arc_model["capacitance"]
    return (Grid2D.from_model(drive, "pullup", "drive family"),
            Grid2D.from_model(drive, "pulldown", "drive family"),
            Grid2D.from_model(caps, "c_out", "C_out table", clamp=True),
            Grid2D.from_model(caps, "c_m", "C_m table", clamp=True))


def _level_for(family: Grid2D, volts: np.ndarray, target: np.ndarray, low: float,
               high: float) -> np.ndarray:
    """Gate level at which the family carries the target current, at every point."""
    lower, upper = np.full(len(volts), low), np.full(len(volts), high)
    sign = np.sign(family.lookup(upper, volts)[0] - family.lookup(lower, volts)[0])
    return bisect(lambda middle: sign * (family.lookup(middle, volts)[0] - target) > 0,
                  lower, upper, LEVEL_HALVINGS)


def solve_levels(arc_model: dict, waves: dict, gate: np.ndarray, edge: str, vdd: float,
                 label: str = "") -> dict:
    """Solve Ipu(g_pu, V) + Ipd(g_pd, V) + C_m dg/dt = C_out dV/dt + (V - V_fix) / R_fix.

    g in the coupling and capacitance terms is the recorded gate waveform,
    never the solved levels: the input of a single-stage cell, or one record
    of the output-stage gate net per fixture row. A device whose current stays below OFF_FRACTION
    of VDD / (2 R_fix) in both rows at a point is off there: it keeps its
    level and the other device is fitted to both rows.
    """
    up, down, c_out, c_m = _family(arc_model)
    rfix = arc_model["rfix"]
    time = waves["gnd"][0]
    threshold = OFF_FRACTION * vdd / (2 * rfix)
    volts = np.stack([waves["gnd"][1], waves["pwr"][1]])          # [row, point]
    vfix = np.array([[0.0], [vdd]])
    # One gate record per row, or the input waveform for both rows
    gates = np.broadcast_to(np.atleast_2d(np.asarray(gate, dtype=float)), volts.shape)
    gate = gates.mean(axis=0)
    gate_slope = np.gradient(gates, time, axis=1)
    rhs = ((c_out.lookup(gates, volts)[0] * np.gradient(volts, time, axis=1)
            - c_m.lookup(gates, volts)[0] * gate_slope + (volts - vfix) / rfix))
    low, high = up.g0, up.g_max
    levels = np.stack([gate, gate]).astype(float)                   # [device, point]

    def residual(levels):
        i_up, d_up, _ = up.lookup(levels[0], volts)
        i_down, d_down, _ = down.lookup(levels[1], volts)
        return i_up + i_down - rhs, d_up, d_down, i_up, i_down

    def newton(levels):
        for _ in range(NEWTON_LIMIT):
            error, d_up, d_down, i_up, i_down = residual(levels)
            on_up = np.max(np.abs(i_up), axis=0) >= threshold
            on_down = np.max(np.abs(i_down), axis=0) >= threshold
            step = np.zeros_like(levels)
            both = on_up & on_down
            a, b, c, d = d_up[0], d_down[0], d_up[1], d_down[1]
            det = a * d - b * c
            solvable = both & (np.abs(det) > 0)
            safe = np.where(solvable, det, 1.0)
            step[0, solvable] = ((d * error[0] - b * error[1]) / safe)[solvable]
            step[1, solvable] = ((a * error[1] - c * error[0]) / safe)[solvable]
            for device, slopes, alone in ((0, d_up, on_up & ~on_down),
                                          (1, d_down, on_down & ~on_up)):
                norm = np.sum(slopes**2, axis=0)
                fit = alone & (norm > 0)
                step[device, fit] = (np.sum(slopes * error, axis=0)
                                     / np.where(norm > 0, norm, 1))[fit]
            levels = np.clip(levels - step, low, high)
            if np.max(np.abs(step)) < NEWTON_TOL:
                break
        return levels

    levels = newton(levels)

    # Turn-on from a zero slope: bisection on the device's own row
    error, d_up, d_down, i_up, i_down = residual(levels)
    own = 0 if edge == "rise" else 1
    row = 0 if edge == "rise" else 1
    stuck = np.abs(error[row]) > threshold
    if np.any(stuck):
        family = up if own == 0 else down
        other = (down.lookup(levels[1], volts[row])[0] if own == 0
                 else up.lookup(levels[0], volts[row])[0])
        target = rhs[row] - other
        levels[own, stuck] = _level_for(family, volts[row][stuck], target[stuck], low, high)

        # Newton again from the bisected level, so that the partner follows it
        levels = newton(levels)
        error, d_up, d_down, i_up, i_down = residual(levels)

    # Conditioning over the devices that conduct
    on_up = np.max(np.abs(i_up), axis=0) >= threshold
    on_down = np.max(np.abs(i_down), axis=0) >= threshold
    both = on_up & on_down
    matrices = np.stack([np.stack([d_up[0], d_down[0]], axis=1),
                         np.stack([d_up[1], d_down[1]], axis=1)], axis=1)
    condition = np.ones(len(time))
    if np.any(both):
        condition[both] = column_scaled_condition(matrices[both])
    worst = float(np.max(condition))
    fallback = worst > CONDITION_LIMIT
    if fallback:
        # The single waveform in which the switching device's current spans the wider range
        currents = i_up if own == 0 else i_down
        row = int(np.argmax(np.ptp(currents, axis=1)))
        family = up if own == 0 else down
        levels = np.stack([gate, gate]).astype(float)
        other = (down.lookup(levels[1], volts[row])[0] if own == 0
                 else up.lookup(levels[0], volts[row])[0])
        levels[own] = _level_for(family, volts[row], rhs[row] - other, low, high)
        log.warning("drive view fallback to single waveform: %s, worst condition number %.3g",
                    label, worst)
    residue = float(np.max(np.abs(residual(levels)[0])))
    return {"gpu": levels[0], "gpd": levels[1], "fallback": fallback, "worst_condition": worst,
            "off": {"pullup": int(np.sum(~on_up)), "pulldown": int(np.sum(~on_down))},
            "residue": residue}
