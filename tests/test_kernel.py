# ==========================================================================
# test_kernel.py  compiled kernel, its inputs, lookups and build
# ==========================================================================

import math
import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from aldric import calculator
from aldric.calculator import CalculatorError, Curve, Network, Plan, Table, Term
from aldric.cells import ROOT
from aldric.loads import Load, parse_load
from aldric.tables import EDGE_SLACK

from test_calculator import (LOAD, PIN_CCOMP, RESISTANCE, SLEW, VDD, exact_crossings,
                             linear_driver_model)

SNAP, CLAMP, REFUSE = 1, 2, 0


# ==========================================================================
# Linear networks against their exact solutions
# ==========================================================================

@pytest.mark.parametrize("view", calculator.VIEWS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_ladder_exact(edge, view):
    load = parse_load("rc:6,3k,60f,4f")
    model = linear_driver_model(edge, PIN_CCOMP)

    (result,) = calculator.load_delays(model, "A-Y", edge, SLEW, [load], view)

    caps = load.capacitances()
    caps[0] += PIN_CCOMP
    exact = exact_crossings(caps, load.conductances(), edge == "rise", (0.2, 0.5, 0.8))
    for node, got in ((0, result.pin), (len(caps) - 1, result.far)):
        assert got.delay == pytest.approx(exact[(node, 0.5)], rel=0.002)
        assert got.slew == pytest.approx(abs(exact[(node, 0.8)] - exact[(node, 0.2)]),
                                         rel=0.002)


def chain_plan(internal: int, resistance: float, node_cap: float, ramp: float) -> Plan:
    """The input ramp through a chain of resistors, with internal nodes of node_cap, to the pin.

    Every current is a table linear in its two voltages, which bilinear
    interpolation holds exactly.
    """
    axis = -1.0 + 0.5 * np.arange(9)
    difference = (axis[:, None] - axis[None, :]) / resistance
    constant = np.full((9, 9), node_cap)
    tables = [Table(difference, -1.0, 0.5, -1.0, 0.5, "snap", "chain table"),
              Table(constant, -1.0, 0.5, -1.0, 0.5, "clamp", "node capacitance")]
    last = ("node", internal)
    terms = [Term(0, 0, ("node", 1), ("node", 0))]
    for node in range(1, internal + 1):
        upstream = ("input",) if node == internal else ("node", node + 1)
        terms += [Term(node, 0, upstream, ("node", node)),
                  Term(node, 0, ("node", node), ("node", node - 1), sign=-1.0),
                  Term(node, 1, last, ("node", 0), ("companion", node), sign=-1.0,
                       jacobian=False)]
    return Plan(tables, terms, [], [0.0] * internal, t_start=-ramp / 2 - 5e-12,
                t_moving=ramp / 2, dt=0.1e-12, v_start=0.0, v_end=VDD, ramp=ramp,
                before=0.0, after=VDD)


def chain_exact(internal: int, resistance: float, node_cap: float, ramp: float, load: float):
    """Pin crossings of the same chain by an implicit solver at tight tolerance."""
    caps = np.array([load] + [node_cap] * internal)

    def source(t):
        return VDD * min(max((t + ramp / 2) / ramp, 0.0), 1.0)

    def derivative(t, v):
        nodes = len(v)
        current = np.zeros(nodes)
        for index in range(nodes):
            upstream = v[index + 1] if index + 1 < nodes else source(t)
            current[index] += (upstream - v[index]) / resistance
            if index + 1 < nodes:
                current[index + 1] -= (upstream - v[index]) / resistance
        return current / caps

    solution = solve_ivp(derivative, (-ramp / 2, 20e-9), np.zeros(internal + 1),
                         method="Radau", rtol=1e-10, atol=1e-13, dense_output=True,
                         max_step=ramp / 20)
    times = np.linspace(-ramp / 2, 20e-9, 400001)
    pin = solution.sol(times)[0]

    def crossing(level):
        index = int(np.argmax(pin >= level * VDD))
        t0, t1 = times[index - 1], times[index]
        return t0 + (level * VDD - pin[index - 1]) / (pin[index] - pin[index - 1]) * (t1 - t0)

    return crossing(0.5), crossing(0.8) - crossing(0.2)


@pytest.mark.parametrize("internal", [1, 2, 3])
def test_internal_nodes_of_a_linear_chain(internal):
    resistance, node_cap, ramp, load = 2e3, 6e-15, 40e-12, 15e-15
    plan = chain_plan(internal, resistance, node_cap, ramp)
    network = Network.from_load(parse_load(f"c:{load * 1e15:g}f"), 0.0)

    ((pin, _),) = calculator.integrate_plans([(plan, [network], True, [False])], VDD)[0]

    delay, slew = chain_exact(internal, resistance, node_cap, ramp, load)
    assert pin.delay == pytest.approx(delay, rel=0.005)
    assert pin.slew == pytest.approx(slew, rel=0.005)


# ==========================================================================
# Batches
# ==========================================================================

@pytest.mark.parametrize("view", calculator.VIEWS)
def test_batch_in_both_orders(view):
    model = linear_driver_model("fall", PIN_CCOMP)
    loads = [parse_load(spec) for spec in ("c:3f", "pi:2f,500,9f", "rc:4,1k,30f,2f", "c:40f")]

    forward = calculator.load_delays(model, "A-Y", "fall", SLEW, loads, view)
    backward = calculator.load_delays(model, "A-Y", "fall", SLEW, loads[::-1], view)[::-1]

    for one, other in zip(forward, backward):
        assert (one.pin.delay, one.pin.slew) == (other.pin.delay, other.pin.slew)
        assert (one.far is None) is (other.far is None)
        if one.far:
            assert (one.far.delay, one.far.slew) == (other.far.delay, other.far.slew)
    delays = [result.pin.delay for result in forward]
    assert len(set(delays)) == len(delays)


def test_systems_of_one_call_match_calls_of_their_own():
    model = linear_driver_model("rise", PIN_CCOMP)
    driver = calculator.make_driver(model, "A-Y", "rise", SLEW, "drive")
    one = [Network.from_load(parse_load("c:5f"), driver.capacitance)]
    other = [Network.from_load(parse_load(spec), driver.capacitance)
             for spec in ("c:9f", "pi:1f,2k,8f")]
    plan = driver.plan()

    together = calculator.integrate_plans([(plan, one, True, [False]),
                                           (plan, other, True, [False, True])], VDD)
    apart = (calculator.integrate_plans([(plan, one, True, [False])], VDD)
             + calculator.integrate_plans([(plan, other, True, [False, True])], VDD))

    for found, alone in zip(together, apart):
        for (pin, far), (pin_alone, far_alone) in zip(found, alone):
            assert (pin.delay, pin.slew) == (pin_alone.delay, pin_alone.slew)
            assert (far is None) is (far_alone is None)


# ==========================================================================
# Inputs refused before the kernel runs
# ==========================================================================

@pytest.fixture
def kernel_never_runs(monkeypatch):
    loaded = calculator.kernel()
    namespace = types.SimpleNamespace(**{name: getattr(loaded, name) for name in dir(loaded)
                                         if not name.startswith("__")})

    def refuse(*arguments):
        raise AssertionError("the kernel ran")

    namespace.integrate = refuse
    monkeypatch.setattr(calculator, "_kernel_module", namespace)


def plan_and_network():
    model = linear_driver_model("rise", PIN_CCOMP)
    driver = calculator.make_driver(model, "A-Y", "rise", SLEW, "ibis")
    return driver.plan(), Network.from_load(parse_load("c:10f"), driver.capacitance)


@pytest.mark.parametrize("change, message", [
    (lambda p, n: p.tables[0].values.__setitem__((0, 3), math.nan), "I-V range holds"),
    (lambda p, n: p.tables[1].values.__setitem__((0, 0), math.inf), "I-V range holds"),
    (lambda p, n: setattr(p, "curves", [Curve(p.curves[0].t0, p.curves[0].dt,
                                              np.full(5, math.nan)), p.curves[1]]),
     "driver curve holds"),
    (lambda p, n: setattr(p, "dt", -1e-13), "time step or input ramp is not positive"),
    (lambda p, n: setattr(p, "v_end", math.inf), "driver time or level holds"),
    (lambda p, n: n.caps.__setitem__(0, -1e-15), "no positive capacitance"),
    (lambda p, n: n.caps.__setitem__(0, math.inf), "load capacitance holds"),
    (lambda p, n: n.conductance.__setitem__((0, 0), math.nan), "load conductance holds"),
])
def test_bad_numbers_refused_before_the_kernel(kernel_never_runs, change, message):
    plan, network = plan_and_network()
    plan.tables = [Table(t.values.copy(), t.x0, t.dx, t.y0, t.dy, t.mode, t.name)
                   for t in plan.tables]
    change(plan, network)
    with pytest.raises(CalculatorError, match=message):
        calculator.integrate_plans([(plan, [network], True, [False])], VDD)


@pytest.mark.parametrize("slew", [-60e-12, math.nan, math.inf])
def test_bad_slew_refused_before_the_kernel(kernel_never_runs, slew):
    with pytest.raises(CalculatorError, match="outside the capture range"):
        calculator.lumped_delay(linear_driver_model("rise"), "A-Y", "rise", slew, LOAD)


@pytest.mark.parametrize("load", [-1e-15, math.nan, math.inf])
def test_bad_load_refused_before_the_kernel(kernel_never_runs, load):
    with pytest.raises(CalculatorError):
        calculator.lumped_delay(linear_driver_model("rise"), "A-Y", "rise", SLEW, load)


# ==========================================================================
# Lookups as the kernel makes them
# ==========================================================================

TABLE = np.array([[1.0, 2.0, 4.0, 8.0],
                  [3.0, 7.0, 5.0, 6.0],
                  [9.0, 0.5, 2.5, 11.0]])


def bilinear(x, y):
    """Hand bilinear interpolation of TABLE on x = 0, 1, 2 and y = 0, 0.5, 1, 1.5."""
    i, j = min(int(x), 1), min(int(y / 0.5), 2)
    fx, fy = x - i, y / 0.5 - j
    return ((1 - fx) * (1 - fy) * TABLE[i, j] + fx * (1 - fy) * TABLE[i + 1, j]
            + (1 - fx) * fy * TABLE[i, j + 1] + fx * fy * TABLE[i + 1, j + 1])


def table_values(mode, xs, ys):
    return calculator.kernel().table_values(TABLE, 0.0, 1.0, 0.0, 0.5, mode, EDGE_SLACK,
                                            np.array(xs, dtype=float),
                                            np.array(ys, dtype=float))


@pytest.mark.parametrize("mode", [REFUSE, SNAP, CLAMP])
def test_table_off_grid_both_axes_and_last_interval(mode):
    points = [(0.3, 0.2), (1.6, 1.35), (2.0, 1.5), (0.0, 0.0), (1.25, 0.75)]
    found = table_values(mode, *zip(*points))
    for (x, y), (value, slope_x, slope_y) in zip(points, found):
        assert value == pytest.approx(bilinear(x, y))
        step = 1e-6
        assert slope_x == pytest.approx((bilinear(min(x + step, 2.0), y)
                                         - bilinear(min(x + step, 2.0) - step, y)) / step,
                                        rel=1e-5)
        assert slope_y == pytest.approx((bilinear(x, min(y + step, 1.5))
                                         - bilinear(x, min(y + step, 1.5) - step)) / step,
                                        rel=1e-5)


@pytest.mark.parametrize("mode", [REFUSE, SNAP])
@pytest.mark.parametrize("x, y, axis", [(2.0 + 3e-9, 1.0, 0), (-3e-9, 1.0, 0),
                                        (1.0, 1.5 + 2e-9, 1), (1.0, math.nan, 1)])
def test_table_past_the_slack_refused(mode, x, y, axis):
    with pytest.raises(ValueError) as caught:
        table_values(mode, [x], [y])
    assert caught.value.args[0] == axis


def test_table_within_the_slack_held_or_extrapolated():
    x, y = 2.0 + 0.5e-9, 1.5 + 0.2e-9
    snapped = table_values(SNAP, [x], [y])[0, 0]
    extrapolated = table_values(REFUSE, [x], [y])[0, 0]
    assert snapped == TABLE[2, 3]
    assert extrapolated != snapped
    assert extrapolated == pytest.approx(TABLE[2, 3], rel=1e-7)


def test_clamped_table_held_beyond_the_grid():
    found = table_values(CLAMP, [-5.0, 7.0, 7.0], [0.2, -3.0, 9.0])[:, 0]
    assert list(found) == pytest.approx([bilinear(0.0, 0.2), TABLE[2, 0], TABLE[2, 3]])
    with pytest.raises(ValueError):
        table_values(CLAMP, [math.nan], [0.2])


def test_one_row_table_off_grid_and_last_interval():
    curve = np.array([[4.0, 3.0, 1.5, 0.5, -2.0]])
    found = calculator.kernel().table_values(curve, 0.0, 1.0, -0.5, 0.25, SNAP, EDGE_SLACK,
                                             np.zeros(2), np.array([-0.4, 0.45]))
    assert list(found[:, 0]) == pytest.approx([3.6, 0.5 + 0.8 * -2.5])
    assert list(found[:, 2]) == pytest.approx([-4.0, -10.0])


# ==========================================================================
# Build of the kernel
# ==========================================================================

def test_kernel_built_from_this_source():
    loaded = calculator.kernel()
    assert len(loaded.DIGEST) == 64


def test_stale_source_refused(monkeypatch, tmp_path):
    other = tmp_path / "_kernel.pyx"
    other.write_text(calculator.KERNEL_SOURCE.read_text() + "\n# another line\n")
    monkeypatch.setattr(calculator, "KERNEL_SOURCE", other)
    monkeypatch.setattr(calculator, "_kernel_module", None)
    with pytest.raises(CalculatorError, match="kernel is stale"):
        calculator.kernel()


def test_missing_source_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(calculator, "KERNEL_SOURCE", tmp_path / "_kernel.pyx")
    monkeypatch.setattr(calculator, "_kernel_module", None)
    with pytest.raises(CalculatorError, match="cannot be read"):
        calculator.kernel()


def copy_of_tree(tmp_path: Path, with_kernel: bool, source_line: str = "") -> Path:
    """The repository with a copy of the package, with or without its compiled kernel."""
    root = tmp_path / "root"
    root.mkdir()
    for entry in ROOT.iterdir():
        if entry.name not in ("aldric", ".git"):
            (root / entry.name).symlink_to(entry)
    package = root / "aldric"
    package.mkdir()
    for path in (ROOT / "aldric").iterdir():
        if path.suffix in (".py", ".pyx") or (with_kernel and path.suffix == ".so"):
            shutil.copy2(path, package / path.name)
    if source_line:
        with open(package / "_kernel.pyx", "a") as source:
            source.write(source_line)
    return root


@pytest.mark.build
@pytest.mark.parametrize("with_kernel, line, message", [
    (False, "", "compiled calculator kernel is missing"),
    (True, "\n# another line\n", "compiled calculator kernel is stale"),
])
def test_delay_stops_without_a_current_kernel(tmp_path, with_kernel, line, message):
    root = copy_of_tree(tmp_path, with_kernel, line)
    environment = {**os.environ, "PYTHONPATH": str(root)}
    # The editable install's finder would lead aldric._kernel back to the
    # repository, so the copy runs without it
    start = ("import runpy, sys; sys.meta_path[:] = [finder for finder in sys.meta_path "
             "if not getattr(finder, '__module__', '').startswith('__editable__')]; "
             "sys.argv = ['aldric', 'delay']; runpy.run_module('aldric', run_name='__main__')")
    done = subprocess.run([sys.executable, "-c", start], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert message in done.stderr
    assert "Traceback" not in done.stderr
    assert done.stdout == ""


def test_table_evaluation_is_one_kernel_call():
    from aldric import characterise
    model = linear_driver_model("rise", PIN_CCOMP)
    loads = np.array([2e-15, 9e-15, 30e-15])
    evaluate = characterise.table_evaluator(model, "A-Y", ("rise",))

    before = calculator.kernel_calls
    tables = evaluate(np.array([SLEW]), loads)
    assert calculator.kernel_calls == before + 1

    alone = calculator.load_delays(model, "A-Y", "rise", SLEW,
                                   [Load("c", c_near=float(load)) for load in loads])
    assert list(tables["cell_rise"][0]) == [result.pin.delay for result in alone]
    assert list(tables["rise_transition"][0]) == [result.pin.slew for result in alone]
