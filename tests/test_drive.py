# ==========================================================================
# test_drive.py  drive-view solve and table lookups
# ==========================================================================

import logging
import math
from functools import lru_cache

import numpy as np
import pytest
from scipy.optimize import brentq

from aldric import model, solve
from aldric.capture import INPUT_DELAY, Job, capture_arc, output_high_input, ramp_time, rfix_from_iv
from aldric.cells import cell
from aldric.corners import corner
from aldric.tables import Grid2D, TableError

VDD      = 1.8
RAILS    = {"gnd": 0.0, "pwr": VDD}
CARRYING = 0.01         # of VDD / (2 R_fix), where the levels are held to the gate


def own_row(edge):
    return "gnd" if edge == "rise" else "pwr"


def off_current(rfix):
    return solve.OFF_FRACTION * VDD / (2 * rfix)


def carrying(table, level, volts, rfix):
    """Points where a device carries CARRYING of VDD / (2 R_fix) in either row."""
    current = table.lookup(level, volts)[0]
    return np.max(np.abs(current), axis=0) >= CARRYING * VDD / (2 * rfix)


def drive_warnings(caplog):
    return [r for r in caplog.records if r.levelno == logging.WARNING
            and "drive view fallback to single waveform" in r.getMessage()]


# ==========================================================================
# Table lookups
# ==========================================================================

# Rows at g = -0.5, 0 and 0.5 V, columns at V = 0, 0.25, 0.5 and 0.75 V
HAND = [[1.0, 3.0, 4.0, 8.0],
        [2.0, 7.0, 5.0, 11.0],
        [6.0, 9.0, 13.0, 10.0]]

TABLES = [("pullup", "drive family", False), ("c_out", "C_out table", True)]

# g, V, value, slope in g, slope in V
HAND_POINTS = [
    (-0.5, 0.0, 1.0, 2.0, 8.0),
    (-0.4, 0.1, 2.24, 4.4, 10.4),
    (-0.2, 0.3, 5.24, 6.8, -3.2),
    (0.0, 0.7, 9.8, 1.6, 24.0),
    (0.3, 0.65, 10.16, 5.2, 2.4),
    (0.5, 0.75, 10.0, -2.0, -12.0),
]

HAND_ROWS = [
    (-0.4, [1.2, 3.8, 4.2, 8.6]),
    (0.3, [4.4, 8.2, 9.8, 10.4]),
    (0.5, [6.0, 9.0, 13.0, 10.0]),
]


def hand_table(key, name, clamp):
    stored = {"g0": -0.5, "dg": 0.5, "v0": 0.0, "dv": 0.25, key: [list(row) for row in HAND]}
    return Grid2D.from_model(stored, key, name, clamp)


@pytest.mark.parametrize("key, name, clamp", TABLES, ids=["family", "capacitance"])
def test_lookup_off_grid_and_last_interval(key, name, clamp):
    table = hand_table(key, name, clamp)
    g, v, value, slope_g, slope_v = (np.array(column) for column in zip(*HAND_POINTS))

    got = table.lookup(g, v)

    assert got[0] == pytest.approx(value)
    assert got[1] == pytest.approx(slope_g)
    assert got[2] == pytest.approx(slope_v)


@pytest.mark.parametrize("key, name, clamp", TABLES, ids=["family", "capacitance"])
def test_rows_off_grid_and_last_interval(key, name, clamp):
    table = hand_table(key, name, clamp)

    for g, row in HAND_ROWS:
        assert table.row(g) == pytest.approx(row)

    for g, v, value, _, slope_v in HAND_POINTS:
        got, slope = table.along(table.row(g), np.array([v]))
        assert got[0] == pytest.approx(value)
        assert slope[0] == pytest.approx(slope_v)


@pytest.mark.parametrize("g, v, axis", [
    (0.5 + 1e-6, 0.3, "gate voltage"),
    (-0.5 - 1e-6, 0.3, "gate voltage"),
    (math.nan, 0.3, "gate voltage"),
    (0.0, 0.75 + 1e-6, "pin voltage"),
    (0.0, -1e-6, "pin voltage"),
    (0.0, math.nan, "pin voltage"),
])
def test_lookup_outside_refused(g, v, axis):
    table = hand_table("pullup", "drive family", False)
    other = "pin voltage" if axis == "gate voltage" else "gate voltage"

    with pytest.raises(TableError, match=f"{axis} .* outside the drive family") as caught:
        table.lookup(np.array([0.0, g]), np.array([0.25, v]))
    assert other not in str(caught.value)


@pytest.mark.parametrize("g", [0.5 + 1e-6, -0.5 - 1e-6, math.nan])
def test_row_outside_refused(g):
    table = hand_table("pullup", "drive family", False)
    with pytest.raises(TableError, match="gate voltage .* outside the drive family"):
        table.row(g)


@pytest.mark.parametrize("v", [0.75 + 1e-6, -1e-6, math.nan])
def test_row_pin_outside_refused(v):
    table = hand_table("pullup", "drive family", False)
    with pytest.raises(TableError, match="pin voltage .* outside the drive family"):
        table.along(table.row(0.0), np.array([0.25, v]))


def test_clamped_table_holds_edge_values():
    table = hand_table("c_out", "C_out table", True)

    value, _, _ = table.lookup(np.array([-1.0, 5.0, 0.3, 0.3]), np.array([2.0, -3.0, 0.9, -0.4]))

    assert value == pytest.approx([8.0, 6.0, 10.4, 4.4])
    assert table.row(-1.0) == pytest.approx(HAND[0])
    assert table.row(5.0) == pytest.approx(HAND[2])
    held, _ = table.along(table.row(0.3), np.array([-3.0, 9.0]))
    assert held == pytest.approx([4.4, 10.4])


@pytest.mark.parametrize("values", [[[1.0, 2.0, 3.0]], [1.0, 2.0, 3.0], [[1.0], [2.0]]],
                         ids=["one row", "flat list", "one column"])
def test_garbled_table_refused(values):
    stored = {"g0": 0.0, "dg": 0.5, "v0": 0.0, "dv": 0.25, "pullup": values}
    with pytest.raises(TableError, match="drive family is not a table of at least 2 by 2"):
        Grid2D.from_model(stored, "pullup", "drive family")


# ==========================================================================
# Synthetic inverter
# ==========================================================================

THRESHOLD    = 0.4            # V
PULLUP_K     = 0.5e-3         # A / V^2.5
PULLDOWN_K   = 1.1e-3         # A / V^2.5
GATES        = np.round(-0.5 + 0.05 * np.arange(57), 9)
PINS         = np.round(-1.8 + 0.01 * np.arange(541), 9)
C_OUT        = 2e-15
C_M          = 1e-15
CAP_GRID     = (-0.2, 0.1, 23)
SETTLE       = 300e-12
FINE_STEP    = 0.01e-12
SLEWS        = (10e-12, 1500e-12)
LAG          = 0.25           # of the ramp time


def pullup_gain(g):
    return np.interp(g, GATES, PULLUP_K * np.maximum(VDD - GATES - THRESHOLD, 0.0) ** 1.5)


def pulldown_gain(g):
    return np.interp(g, GATES, PULLDOWN_K * np.maximum(GATES - THRESHOLD, 0.0) ** 1.5)


# Full-drive curves give R_fix as the capture does
RFIX = rfix_from_iv(pullup_gain(0.0) * (VDD - PINS), -pulldown_gain(VDD) * PINS, PINS, VDD)


def synthetic_arc(coupling):
    start, step, count = CAP_GRID
    return {
        "rfix": RFIX,
        "drive": {"g0": float(GATES[0]), "dg": 0.05, "v0": float(PINS[0]), "dv": 0.01,
                  "pullup": pullup_gain(GATES)[:, None] * (VDD - PINS)[None, :],
                  "pulldown": -pulldown_gain(GATES)[:, None] * PINS[None, :]},
        "capacitance": {"g0": start, "dg": step, "v0": start, "dv": step,
                        "c_out": np.full((count, count), C_OUT),
                        "c_m": np.full((count, count), coupling)},
    }


def synthetic_family():
    arc = synthetic_arc(0.0)["drive"]
    return (Grid2D.from_model(arc, "pullup", "drive family"),
            Grid2D.from_model(arc, "pulldown", "drive family"))


def gate_ramp(edge, slew, time, lag=0.0):
    before, after = (VDD, 0.0) if edge == "rise" else (0.0, VDD)
    share = np.clip((time - INPUT_DELAY - lag) / ramp_time(slew), 0.0, 1.0)
    return before + (after - before) * share


@lru_cache(maxsize=None)
def fixture_waveforms(edge, slew, coupling):
    """Both fixture waveforms of the synthetic inverter driven by a straight gate ramp."""
    ramp = ramp_time(slew)
    corners = (0.0, INPUT_DELAY, INPUT_DELAY + ramp, INPUT_DELAY + ramp + SETTLE)
    time = np.unique(np.concatenate([
        np.linspace(a, b, int(math.ceil((b - a) / FINE_STEP)) + 1)
        for a, b in zip(corners[:-1], corners[1:])]))
    gate = gate_ramp(edge, slew, time)
    up, down = pullup_gain(gate), pulldown_gain(gate)
    step = np.diff(time).tolist()
    kick = (coupling * np.diff(gate) / np.diff(time) / C_OUT).tolist()
    decay = ((up + down + 1 / RFIX) / C_OUT).tolist()

    # Trapezoidal steps from the DC point
    # Both devices are linear in V, so each implicit step is solved exactly.
    recorded = {}
    for fixture, vfix in RAILS.items():
        source = ((up * VDD + vfix / RFIX) / C_OUT).tolist()
        v = source[0] / decay[0]
        volts = [v]
        for n, h in enumerate(step):
            v = ((v * (1 / h - decay[n] / 2) + (source[n] + source[n + 1]) / 2 + kick[n])
                 / (1 / h + decay[n + 1] / 2))
            volts.append(v)
        recorded[fixture] = {"time": time, "v": np.array(volts), "vin": gate}
    return recorded


def synthetic_edge(edge, slew, coupling):
    """Arc model, waveforms on the common grid and the gate, as the model build takes them."""
    recorded = fixture_waveforms(edge, slew, coupling)
    gnd, pwr = recorded["gnd"], recorded["pwr"]
    grid = model.common_grid(gnd, pwr, slew)
    waves = {"gnd": (grid, model.resample(gnd, grid)), "pwr": (grid, model.resample(pwr, grid))}
    gate = np.interp(grid, gnd["time"], gnd["vin"])
    return synthetic_arc(coupling), waves, gate


def dc_level(gate, vfix):
    up, down = synthetic_family()

    def current(v):
        return float(up.lookup(gate, v)[0] + down.lookup(gate, v)[0]) - (v - vfix) / RFIX
    return brentq(current, -0.5 * VDD, 1.5 * VDD, xtol=1e-14)


def static_state(gate):
    time = np.linspace(0.0, 500e-12, 501)
    waves = {fixture: (time, np.full_like(time, dc_level(gate, vfix)))
             for fixture, vfix in RAILS.items()}
    return waves, np.full_like(time, gate)


def level_error(solved, true_gate, waves):
    """Worst level error of each device where it carries current at its true level."""
    up, down = synthetic_family()
    volts = np.stack([waves["gnd"][1], waves["pwr"][1]])
    found = {}
    for device, table, key in (("pullup", up, "gpu"), ("pulldown", down, "gpd")):
        mask = carrying(table, true_gate, volts, RFIX)
        found[device] = float(np.max(np.abs(solved[key] - true_gate)[mask], initial=0.0))
    return found


# ==========================================================================
# Static states
# ==========================================================================

@pytest.mark.parametrize("gate, edge, driving",
                         [(0.0, "rise", "pullup"), (VDD, "fall", "pulldown")], ids=["high", "low"])
def test_static_state_full_drive_levels(caplog, gate, edge, driving):
    waves, held = static_state(gate)
    up, down = synthetic_family()
    volts = np.stack([waves["gnd"][1], waves["pwr"][1]])
    threshold = off_current(RFIX)

    with caplog.at_level(logging.WARNING, logger="aldric.solve"):
        solved = solve.solve_levels(synthetic_arc(0.0), waves, held, edge, VDD, "static")

    conducts = {}
    for device, table, key in (("pullup", up, "gpu"), ("pulldown", down, "gpd")):
        conducts[device] = np.max(np.abs(table.lookup(held, volts)[0]), axis=0) >= threshold
        assert np.all(np.abs(solved[key] - held)[conducts[device]] < 1e-3)
    assert np.all(conducts[driving])
    assert solved["fallback"] is False
    assert not drive_warnings(caplog)


# ==========================================================================
# Synthetic edges
# ==========================================================================

FAST_CORNER = pytest.mark.xfail(strict=True, reason=(
    "central differences on the 0.2 ps grid of a 10 ps slew miss the output's relaxation "
    "after the ramp corner, so the driving level misses by up to 10 mV there"))


@pytest.mark.parametrize("slew", [pytest.param(10e-12, marks=FAST_CORNER), 1500e-12],
                         ids=["10ps", "1500ps"])
@pytest.mark.parametrize("coupling", [0.0, C_M], ids=["no_cm", "cm_1f"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_synthetic_edge_solves_to_gate_ramp(edge, coupling, slew):
    arc, waves, gate = synthetic_edge(edge, slew, coupling)

    solved = solve.solve_levels(arc, waves, gate, edge, VDD, f"synthetic {edge}")

    error = level_error(solved, gate, waves)
    assert solved["fallback"] is False
    assert error["pullup"] <= 2e-3
    assert error["pulldown"] <= 2e-3


@pytest.mark.parametrize("slew", SLEWS, ids=["10ps", "1500ps"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_equal_fixture_voltages_fall_back(caplog, edge, slew):
    arc, waves, gate = synthetic_edge(edge, slew, C_M)
    time, volts = waves[own_row(edge)]
    where = f"synthetic inverter edge {edge} slew {slew * 1e12:g} ps"

    with caplog.at_level(logging.WARNING, logger="aldric.solve"):
        solved = solve.solve_levels(arc, {"gnd": (time, volts), "pwr": (time, volts.copy())},
                                    gate, edge, VDD, where)

    assert solved["fallback"] is True
    assert solved["worst_condition"] > solve.CONDITION_LIMIT
    assert np.all(np.isfinite(solved["gpu"])) and np.all(np.isfinite(solved["gpd"]))
    assert np.array_equal(solved["gpd" if edge == "rise" else "gpu"], gate)
    assert any(where in r.getMessage() for r in drive_warnings(caplog))


# ==========================================================================
# Off devices
# ==========================================================================

@pytest.mark.parametrize("gate, edge, far", [(0.0, "rise", "pulldown"), (VDD, "fall", "pullup")],
                         ids=["high", "low"])
def test_off_device_counted_without_fallback(caplog, gate, edge, far):
    waves, held = static_state(gate)

    with caplog.at_level(logging.WARNING, logger="aldric.solve"):
        solved = solve.solve_levels(synthetic_arc(0.0), waves, held, edge, VDD, "static")

    near = "pullup" if far == "pulldown" else "pulldown"
    assert solved["off"][far] == len(held)
    assert solved["off"][near] == 0
    assert np.array_equal(solved["gpd" if far == "pulldown" else "gpu"], held)
    assert solved["fallback"] is False
    assert not drive_warnings(caplog)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_with_off_stretches_does_not_fall_back(caplog, edge):
    arc, waves, gate = synthetic_edge(edge, 1500e-12, 0.0)

    with caplog.at_level(logging.WARNING, logger="aldric.solve"):
        solved = solve.solve_levels(arc, waves, gate, edge, VDD, f"synthetic {edge}")

    assert solved["off"]["pullup"] > 0 and solved["off"]["pulldown"] > 0
    assert solved["fallback"] is False
    assert not drive_warnings(caplog)


# ==========================================================================
# Turn-on from a zero slope
# ==========================================================================

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_turn_on_from_zero_slope(edge):
    slew = 1500e-12
    arc, waves, gate = synthetic_edge(edge, slew, 0.0)
    lagging = gate_ramp(edge, slew, waves["gnd"][0], lag=LAG * ramp_time(slew))

    solved = solve.solve_levels(arc, waves, lagging, edge, VDD, f"lagging {edge}")

    switching = "pullup" if edge == "rise" else "pulldown"
    assert level_error(solved, gate, waves)[switching] <= 5e-3


# ==========================================================================
# Family limits in the drive view
# ==========================================================================

@pytest.mark.parametrize("g", [GATES[-1] + 0.001, GATES[0] - 0.001])
def test_row_refuses_gate_beyond_family(g):
    up, _ = synthetic_family()
    with pytest.raises(TableError, match="gate voltage .* outside the drive family"):
        up.row(g)


@pytest.mark.parametrize("v", [PINS[-1] + 0.001, PINS[0] - 0.001])
def test_row_refuses_pin_beyond_family(v):
    _, down = synthetic_family()
    with pytest.raises(TableError, match="pin voltage .* outside the drive family"):
        down.along(down.row(0.9), np.array([0.9, v]))


# ==========================================================================
# Conditioning and off limits
# ==========================================================================

LINEAR_RFIX  = 1000.0
LINEAR_PINS  = 0.25 * np.arange(9)
ON_CURRENT   = 2e-3


def unit_column_matrix(condition):
    """Unit columns at the angle whose column-scaled condition number is given."""
    angle = 2 * math.atan(1 / condition)
    return np.array([[1.0, math.cos(angle)], [0.0, math.sin(angle)]])


def linear_case(segments, solution=(0.5, 0.5), gate=0.25, pulldown_current=-ON_CURRENT):
    """Family linear in g on rows at 0 and 1 V, which the given levels solve exactly.

    Each segment holds the two pin voltages flat for a number of points, and its
    matrix gives the slopes in g of pullup (column 0) and pulldown (column 1) at
    the gnd (row 0) and pwr (row 1) pin voltage, in mA/V.
    """
    slopes, balance = {}, {}
    for v_gnd, v_pwr, matrix, _ in segments:
        for row, (v, fixture) in enumerate(((v_gnd, "gnd"), (v_pwr, "pwr"))):
            slopes[v] = (1e-3 * matrix[row][0], -1e-3 * matrix[row][1])
            balance[v] = (v - RAILS[fixture]) / LINEAR_RFIX
    known = sorted(slopes)
    up_slope = np.interp(LINEAR_PINS, known, [slopes[v][0] for v in known])
    down_slope = np.interp(LINEAR_PINS, known, [slopes[v][1] for v in known])
    rhs = np.interp(LINEAR_PINS, known, [balance[v] for v in known])
    g_up, g_down = solution
    down = pulldown_current - g_down * down_slope
    up = rhs - pulldown_current - g_up * up_slope
    arc = {"rfix": LINEAR_RFIX,
           "drive": {"g0": 0.0, "dg": 1.0, "v0": 0.0, "dv": 0.25,
                     "pullup": np.stack([up, up + up_slope]),
                     "pulldown": np.stack([down, down + down_slope])},
           "capacitance": {"g0": 0.0, "dg": 1.0, "v0": 0.0, "dv": 1.0,
                           "c_out": np.zeros((2, 2)), "c_m": np.zeros((2, 2))}}
    gnd = np.concatenate([np.full(count, v) for v, _, _, count in segments])
    pwr = np.concatenate([np.full(count, v) for _, v, _, count in segments])
    time = 1e-12 * np.arange(len(gnd))
    return arc, {"gnd": (time, gnd), "pwr": (time, pwr)}, np.full(len(gnd), gate)


def row_residuals(arc, waves, solved):
    up = Grid2D.from_model(arc["drive"], "pullup", "drive family")
    down = Grid2D.from_model(arc["drive"], "pulldown", "drive family")
    found = {}
    for fixture in RAILS:
        volts = waves[fixture][1]
        drive = up.lookup(solved["gpu"], volts)[0] + down.lookup(solved["gpd"], volts)[0]
        found[fixture] = np.abs(drive - (volts - RAILS[fixture]) / LINEAR_RFIX)
    return found


@pytest.mark.parametrize("target", [0.99e3, 1.01e3])
def test_condition_limit(caplog, target):
    arc, waves, gate = linear_case([(0.5, 1.0, unit_column_matrix(target), 20)])

    with caplog.at_level(logging.WARNING, logger="aldric.solve"):
        solved = solve.solve_levels(arc, waves, gate, "rise", VDD, "limit")

    assert solved["worst_condition"] == pytest.approx(target, rel=1e-3)
    assert solved["fallback"] is (target > solve.CONDITION_LIMIT)
    assert bool(drive_warnings(caplog)) is (target > solve.CONDITION_LIMIT)
    if not solved["fallback"]:
        assert solved["gpu"] == pytest.approx(0.5, abs=1e-6)
        assert solved["gpd"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("order", [(0.99e3, 1.01e3), (1.01e3, 0.99e3)])
def test_worst_condition_in_either_order(order):
    first, second = order
    arc, waves, gate = linear_case([(0.5, 1.0, unit_column_matrix(first), 20),
                                    (0.25, 1.25, unit_column_matrix(second), 20)])

    solved = solve.solve_levels(arc, waves, gate, "rise", VDD, "order")

    assert solved["worst_condition"] == pytest.approx(1.01e3, rel=1e-3)
    assert solved["fallback"] is True


@pytest.mark.parametrize("moving", ["gnd", "pwr"])
def test_fallback_takes_row_of_wider_span(moving):
    # Pulldown slopes differ by 0.2 % between the rows, a condition number near 2000
    parallel = [[1.0, 1.0], [1.0, 1.002]]
    if moving == "gnd":
        segments = [(0.25, 1.0, parallel, 20), (0.5, 1.0, parallel, 20)]
    else:
        segments = [(0.25, 1.0, parallel, 20), (0.25, 1.25, parallel, 20)]
    arc, waves, gate = linear_case(segments, solution=(0.95, 0.9), gate=0.0)

    solved = solve.solve_levels(arc, waves, gate, "rise", VDD, "span")

    residual = row_residuals(arc, waves, solved)
    still = "pwr" if moving == "gnd" else "gnd"
    threshold = off_current(LINEAR_RFIX)
    assert solved["fallback"] is True
    assert solved["worst_condition"] > solve.CONDITION_LIMIT
    assert np.array_equal(solved["gpd"], gate)
    assert np.max(residual[moving]) < 1e-3 * threshold
    assert np.min(residual[still]) > threshold


@pytest.mark.parametrize("fraction", [0.99, 1.01])
def test_off_limit(fraction):
    flat = [[1.0, 0.0], [1.0, 0.0]]
    current = -fraction * off_current(LINEAR_RFIX)
    arc, waves, gate = linear_case([(0.5, 1.0, flat, 20)], pulldown_current=current)

    solved = solve.solve_levels(arc, waves, gate, "rise", VDD, "off limit")

    off = fraction < 1.0
    assert solved["off"]["pulldown"] == (len(gate) if off else 0)
    assert solved["off"]["pullup"] == 0
    # A pulldown that conducts with no slope makes the pair singular
    assert solved["fallback"] is not off
    if off:
        assert solved["gpu"] == pytest.approx(0.5, abs=1e-6)
        assert np.array_equal(solved["gpd"], gate)


# ==========================================================================
# aldric__inv_2 at tt_025C_1v80
# ==========================================================================

REAL_SLEW = 1500e-12


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    found, at = cell("aldric__inv_2"), corner("tt_025C_1v80")
    arc = found.arc("A-Y")
    job = Job(found, at, tmp_path_factory.mktemp("drive"), slews=(REAL_SLEW,))
    return arc, capture_arc(job, arc)


@pytest.mark.parametrize("curve", ["pullup", "pulldown"])
@pytest.mark.ngspice
def test_family_at_full_drive_matches_iv(inverter, curve):
    arc, captured = inverter
    drive = captured["drive"]
    high = output_high_input(arc, VDD)
    gate = high if curve == "pullup" else VDD - high
    (row,) = np.flatnonzero(np.isclose(drive["gates"], gate))
    family = drive["pullup"][row] + drive["pulldown"][row]
    reference = captured[curve]

    deviation = np.abs(np.interp(captured["volts"], drive["volts"], family) - reference)

    assert np.max(deviation) <= 0.01 * np.max(np.abs(reference))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.ngspice
def test_inverter_levels_follow_input(inverter, edge):
    _, captured = inverter
    rfix = captured["rfix"]
    family, capacitance = model.drive_tables(captured)
    arc_model = {"rfix": rfix, "drive": dict(family), "capacitance": dict(capacitance)}
    gnd = captured["waveforms"][(edge, REAL_SLEW, "gnd")]
    pwr = captured["waveforms"][(edge, REAL_SLEW, "pwr")]
    grid = model.common_grid(gnd, pwr, REAL_SLEW)
    waves = {"gnd": (grid, model.resample(gnd, grid)), "pwr": (grid, model.resample(pwr, grid))}
    gate = np.interp(grid, gnd["time"], gnd["vin"])

    solved = solve.solve_levels(arc_model, waves, gate, edge, VDD, f"aldric__inv_2 {edge}")

    up = Grid2D.from_model(family, "pullup", "drive family")
    down = Grid2D.from_model(family, "pulldown", "drive family")
    c_out = Grid2D.from_model(capacitance, "c_out", "C_out table", clamp=True)
    c_m = Grid2D.from_model(capacitance, "c_m", "C_m table", clamp=True)
    volts = np.stack([waves["gnd"][1], waves["pwr"][1]])
    vfix = np.array([[RAILS["gnd"]], [RAILS["pwr"]]])

    # Levels where the device carries current
    carried = []
    for table, key in ((up, "gpu"), (down, "gpd")):
        mask = carrying(table, solved[key], volts, rfix)
        assert np.any(mask)
        assert np.all(np.abs(solved[key] - gate)[mask] <= 20e-3)
        carried.append(mask)

    # Balance of both rows elsewhere
    drive = up.lookup(solved["gpu"], volts)[0] + down.lookup(solved["gpd"], volts)[0]
    load = (c_out.lookup(gate, volts)[0] * np.gradient(volts, grid, axis=1)
            - c_m.lookup(gate, volts)[0] * np.gradient(gate, grid) + (volts - vfix) / rfix)
    rest = ~(carried[0] & carried[1])
    assert np.all(np.abs(drive - load)[:, rest] <= off_current(rfix))
