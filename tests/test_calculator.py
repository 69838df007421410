# ==========================================================================
# test_calculator.py  slew range, curve blending and delay into loads
# ==========================================================================

import math

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from aldric import calculator, characterise
from aldric.calculator import CalculatorError, Curve
from aldric.model import LEVELS, NO_SWING
from aldric.capture import INPUT_DELAY, ramp_time
from aldric.loads import parse_load
from aldric.solve import bisect, bracket
from aldric.spice import run_deck

VDD = 1.8


# ==========================================================================
# Slew range
# ==========================================================================

@pytest.mark.parametrize("slew", [1.99e-12, 4.01e-9, math.nan, math.inf])
def test_slew_refused(slew):
    with pytest.raises(CalculatorError, match="outside the capture range 2 ps to 4000 ps"):
        calculator.check_slew(slew)


@pytest.mark.parametrize("slew", [2e-12, 60e-12, 4e-9])
def test_slew_accepted(slew):
    calculator.check_slew(slew)


# ==========================================================================
# Slew interpolation
# ==========================================================================

LAG = 0.2           # start of the coefficient swing, in slews after the input 50 %
SPAN = 1.5          # duration of the swing, in slews
KICK_CENTRE = -0.25
KICK_WIDTH = 0.8


def smoothstep(x):
    x = np.clip(x, 0.0, 1.0)
    return x * x * (3 - 2 * x)


def kick(x):
    return np.where(np.abs(x) < 0.5, 0.5 * (1 + np.cos(2 * np.pi * x)), 0.0)


def coefficient(slew, kick_area=0.0):
    """Coefficient whose level times scale with slew, with an optional negative kick."""
    t0 = -(INPUT_DELAY + ramp_time(slew) / 2)
    dt = slew / 400
    times = t0 + dt * np.arange(int((4 * slew - t0) / dt) + 1)
    values = smoothstep((times - LAG * slew) / (SPAN * slew))
    if kick_area:
        height = kick_area / (0.5 * KICK_WIDTH * slew)
        values = values + height * kick((times - KICK_CENTRE * slew) / (KICK_WIDTH * slew))
    return Curve(t0, dt, values)


def level_times(curve: Curve) -> np.ndarray | None:
    """First time the curve reaches each level of its swing, the blend's reference."""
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
            raise AssertionError(f"coefficient never reaches {level:.0%} of its swing")
        if index == 0:
            result.append(times[0])
            continue
        before, after = reached[index - 1], reached[index]
        fraction = (level - before) / (after - before) if after > before else 0.0
        result.append(times[index - 1] + fraction * curve.dt)
    return np.array(result)


def blend(slews, slew, kick_area=0.0, falling=False):
    low, high = slews
    curves = [coefficient(s, kick_area) for s in slews]
    if falling:
        curves = [Curve(c.t0, c.dt, 1 - c.values) for c in curves]
    weight = (slew - low) / (high - low)
    return calculator.interpolate_curve(*curves, ramp_time(low), ramp_time(high), weight)


def kick_area(curve):
    return float(np.sum(np.minimum(curve.values, 0.0)) * curve.dt)


@pytest.mark.parametrize("slews, slew", [
    ((53e-12, 80e-12), 65e-12),
    ((10e-12, 23e-12), 12e-12),
    ((990e-12, 1500e-12), 1400e-12),
    ((1500e-12, 4e-9), 2600e-12),
])
@pytest.mark.parametrize("falling", [False, True])
def test_level_times_scale_with_slew(slews, slew, falling):
    exact = coefficient(slew)
    if falling:
        exact = Curve(exact.t0, exact.dt, 1 - exact.values)

    got = level_times(blend(slews, slew, falling=falling))
    want = level_times(exact)

    assert np.all(np.abs(got - want) <= 0.01 * np.abs(want))


def test_kick_shape_of_synthetic_curves():
    area = -0.3 * 53e-12
    for slew in (53e-12, 80e-12):
        curve = coefficient(slew, area)
        assert kick_area(curve) == pytest.approx(area, rel=1e-3)
        assert np.min(curve.values) == pytest.approx(area / (0.5 * KICK_WIDTH * slew), rel=1e-3)


@pytest.mark.parametrize("slews, slew", [
    ((53e-12, 80e-12), 65e-12),
    ((185e-12, 282e-12), 200e-12),
    ((990e-12, 1500e-12), 1200e-12),
])
def test_kick_area_kept(slews, slew):
    area = -0.3 * slews[0]

    curve = blend(slews, slew, kick_area=area)

    assert kick_area(curve) == pytest.approx(area, rel=0.02)


def test_driver_curves_between_capture_slews():
    slews = (53e-12, 80e-12)
    stored = []
    for slew in slews:
        ku = coefficient(slew)
        stored.append({"slew": slew, "t0": ku.t0, "dt": ku.dt, "n": len(ku.values),
                       "ku": ku.values.tolist(), "kd": (1 - ku.values).tolist()})

    ku, kd = calculator.driver_curves({"slews": list(slews), "curves": stored}, 65e-12)

    want = level_times(coefficient(65e-12))
    assert np.all(np.abs(level_times(ku) - want) <= 0.01 * want)
    assert np.all(np.abs(level_times(kd) - want) <= 0.01 * want)


# ==========================================================================
# Linear driver into a capacitor
# ==========================================================================

RESISTANCE = 2e3
LOAD = 20e-15
SLEW = 53e-12


def linear_driver_model(edge, ccomp=0.0):
    """Resistive pullup and pulldown, switched in one step at the input 50 %, in both views.

    The drive family holds the pullup resistor below a gate of VDD / 2 and the
    pulldown resistor above it, and both drive levels step across the whole
    gate range, so the drive view reduces to the same switched resistor.
    """
    volts = -VDD + 0.01 * np.arange(round(3 * VDD / 0.01) + 1)
    dt, t0 = 0.01e-12, -10e-12
    times = t0 + dt * np.arange(2001)
    on = (times > -0.5 * dt).astype(float)
    ku, kd = (on, 1 - on) if edge == "rise" else (1 - on, on)
    level = VDD * kd
    curve = {"slew": SLEW, "t0": t0, "dt": dt, "n": len(times), "ku": ku.tolist(),
             "kd": kd.tolist(), "fallback": False, "worst_condition": 1.0,
             "gpu": level.tolist(), "gpd": level.tolist()}
    gates = -0.5 + 0.05 * np.arange(57)
    pullup = np.where(gates[:, None] < VDD / 2 - 1e-9, (VDD - volts) / RESISTANCE, 0.0)
    pulldown = np.where(gates[:, None] > VDD / 2 + 1e-9, -volts / RESISTANCE, 0.0)
    bias = -0.2 + 0.1 * np.arange(23)
    return {
        "cell": "aldric__inv_2", "corner": "tt_025C_1v80", "vdd": VDD,
        "ccomp": {"rule": "once", "method": "ramp", "value": ccomp},
        "arcs": {"A-Y": {
            "related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
            "iv": {"v0": float(volts[0]), "dv": 0.01, "n": len(volts),
                   "pullup": ((VDD - volts) / RESISTANCE).tolist(),
                   "pulldown": (-volts / RESISTANCE).tolist()},
            "drive": {"g0": -0.5, "dg": 0.05, "v0": float(volts[0]), "dv": 0.01,
                      "pullup": pullup.tolist(), "pulldown": pulldown.tolist()},
            "capacitance": {"g0": -0.2, "dg": 0.1, "v0": -0.2, "dv": 0.1,
                            "c_out": np.full((23, 23), ccomp).tolist(),
                            "c_m": np.zeros((23, 23)).tolist()},
            "edges": {edge: {"slews": [SLEW], "curves": [curve]}}}},
    }


@pytest.mark.parametrize("view", calculator.VIEWS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_driver(edge, view):
    result = calculator.lumped_delay(linear_driver_model(edge), "A-Y", edge, SLEW, LOAD, view)

    tau = RESISTANCE * LOAD
    assert result.delay == pytest.approx(tau * math.log(2), rel=0.01)
    assert result.slew == pytest.approx(tau * math.log(4), rel=0.01)


@pytest.mark.parametrize("view", calculator.VIEWS)
def test_linear_driver_ccomp_added_once(view):
    ccomp = 5e-15
    result = calculator.lumped_delay(linear_driver_model("rise", ccomp), "A-Y", "rise", SLEW, LOAD,
                                     view)

    assert result.delay == pytest.approx(RESISTANCE * (LOAD + ccomp) * math.log(2), rel=0.01)


@pytest.mark.parametrize("arc, edge, load, message", [
    ("B-Y", "rise", LOAD, "no arc 'B-Y'"),
    ("A-Y", "up", LOAD, "edge must be rise or fall"),
    ("A-Y", "rise", -1e-15, "not a non-negative capacitance"),
    ("A-Y", "rise", math.nan, "not a non-negative capacitance"),
])
def test_lumped_delay_refused(arc, edge, load, message):
    with pytest.raises(CalculatorError, match=message):
        calculator.lumped_delay(linear_driver_model("rise"), arc, edge, SLEW, load)


@pytest.mark.parametrize("level", [-0.5 - 1e-3, 2.3 + 1e-3])
def test_drive_view_level_beyond_family_refused(level):
    model = linear_driver_model("rise")
    curve = model["arcs"]["A-Y"]["edges"]["rise"]["curves"][0]
    curve["gpu"] = [level] * curve["n"]
    with pytest.raises(CalculatorError, match="gate voltage .* outside the drive family"):
        calculator.lumped_delay(model, "A-Y", "rise", SLEW, LOAD, "drive")


# ==========================================================================
# Linear driver into pi and RC loads
# ==========================================================================

PIN_CCOMP = 1e-15


def exact_crossings(caps, conductance, rising, levels):
    """Crossing times of every node of a linear RC network driven by a step through RESISTANCE."""
    matrix = np.array(conductance, dtype=float)
    matrix[0, 0] += 1 / RESISTANCE
    system = -np.linalg.solve(np.diag(caps), matrix)
    final = np.full(len(caps), VDD if rising else 0.0)
    start = np.full(len(caps), 0.0 if rising else VDD)

    def volts(t):
        return final + expm(system * t) @ (start - final)

    def crossing(node, level):
        return brentq(lambda t: volts(t)[node] - level * VDD, 0.0, 1e-8, xtol=1e-19)

    return {(node, level): crossing(node, level) for node in (0, len(caps) - 1)
            for level in levels}


@pytest.mark.parametrize("view", calculator.VIEWS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_driver_pi_exact(edge, view):
    load = parse_load("pi:5f,1k,20f")
    model = linear_driver_model(edge, PIN_CCOMP)

    (result,) = calculator.load_delays(model, "A-Y", edge, SLEW, [load], view)

    caps = load.capacitances() + np.array([PIN_CCOMP, 0.0])
    exact = exact_crossings(caps, load.conductances(), edge == "rise", (0.2, 0.5, 0.8))
    for node, got in ((0, result.pin), (1, result.far)):
        slew = abs(exact[(node, 0.8)] - exact[(node, 0.2)])
        assert got.delay == pytest.approx(exact[(node, 0.5)], rel=0.002)
        assert got.slew == pytest.approx(slew, rel=0.002)
    assert result.far.delay > 1.8 * result.pin.delay


@pytest.mark.parametrize("view", calculator.VIEWS)
@pytest.mark.ngspice
def test_linear_driver_ladder_against_ngspice(tmp_path, view):
    load = parse_load("rc:20,1k,200f,5f")
    model = linear_driver_model("rise", PIN_CCOMP)
    (result,) = calculator.load_delays(model, "A-Y", "rise", SLEW, [load], view)

    step = 10e-12
    lines = ["* linear driver into a 20-segment ladder",
             f"VSRC src 0 PWL(0 0 {step - 0.01e-12:.6g} 0 {step:.6g} {VDD})",
             f"RD src n0 {RESISTANCE:g}", f"C0 n0 0 {PIN_CCOMP:g}"]
    for index in range(1, 21):
        lines += [f"R{index} n{index - 1} n{index} 50", f"C{index} n{index} 0 10f"]
    lines += ["CRECV n20 0 5f", ".option reltol=1e-5", ".control", "set num_threads=1",
              "tran 0.05p 3n 0 0.05p"]
    for name, node, level in (("pin", "n0", 0.5), ("far", "n20", 0.5), ("low", "n20", 0.2),
                              ("high", "n20", 0.8)):
        lines.append(f"meas tran {name} when v({node})={level * VDD:g} rise=1")
    lines += ['echo "ladder pin=$&pin far=$&far low=$&low high=$&high"', "quit", ".endc", ".end"]
    log = run_deck("\n".join(lines) + "\n", tmp_path, "ladder")
    (line,) = [l for l in log.splitlines() if l.startswith("ladder ")]
    direct = {k: float(v) - (step - 0.005e-12) for k, v in
              (item.split("=") for item in line.split()[1:])}

    assert result.pin.delay == pytest.approx(direct["pin"], rel=0.003)
    assert result.far.delay == pytest.approx(direct["far"], rel=0.003)
    assert result.far.slew == pytest.approx(direct["high"] - direct["low"], rel=0.003)
    assert result.far.delay > 1.3 * result.pin.delay


@pytest.mark.parametrize("view", calculator.VIEWS)
def test_batch_matches_single_loads(view):
    model = linear_driver_model("fall", PIN_CCOMP)
    loads = [parse_load(spec) for spec in ("c:20f", "pi:5f,1k,20f", "rc:20,1k,200f,5f")]

    batch = calculator.load_delays(model, "A-Y", "fall", SLEW, loads, view)

    for load, together in zip(loads, batch):
        alone = calculator.load_delay(model, "A-Y", "fall", SLEW, load, view)
        assert together.pin.delay == pytest.approx(alone.pin.delay, rel=0.002)
        assert together.pin.slew == pytest.approx(alone.pin.slew, rel=0.002)
        assert (together.far is None) is (load.kind == "c") is (alone.far is None)
        if together.far:
            assert together.far.delay == pytest.approx(alone.far.delay, rel=0.002)


def test_views_agree_on_a_linear_driver():
    model = linear_driver_model("rise", PIN_CCOMP)
    load = parse_load("pi:5f,1k,20f")

    drive, ibis = (calculator.load_delay(model, "A-Y", "rise", SLEW, load, view)
                   for view in ("drive", "ibis"))

    assert drive.far.delay == pytest.approx(ibis.far.delay, rel=1e-3)
    assert drive.pin.slew == pytest.approx(ibis.pin.slew, rel=1e-3)


def test_unknown_view_refused():
    with pytest.raises(CalculatorError, match="view must be drive or ibis, not 'nokit'"):
        calculator.load_delay(linear_driver_model("rise", PIN_CCOMP), "A-Y", "rise", SLEW,
                              parse_load("c:20f"), "nokit")


@pytest.mark.parametrize("loads, message", [
    ([], "no loads to integrate"),
    ([20e-15], "parsed load specification"),
])
def test_load_delays_refused(loads, message):
    with pytest.raises(CalculatorError, match=message):
        calculator.load_delays(linear_driver_model("rise", PIN_CCOMP), "A-Y", "rise", SLEW, loads)


def test_ladder_without_pin_capacitance_refused():
    with pytest.raises(CalculatorError, match="leaves a node without capacitance"):
        calculator.load_delays(linear_driver_model("rise"), "A-Y", "rise", SLEW,
                               [parse_load("rc:20,1k,200f")])


# ==========================================================================
# I-V lookup at many pin voltages
# ==========================================================================

def test_iv_currents_off_grid_and_last_interval():
    iv = calculator.IV(-0.5, 0.25, np.array([1.0, 3.0, 4.0, 8.0, 9.5]),
                       np.array([-2.0, -1.5, -7.0, -8.0, -12.0]))
    volts = np.array([-0.5, -0.4, 0.1, 0.3, 0.45, 0.5])

    up, d_up, down, d_down = iv.currents(volts)

    assert up == pytest.approx([1.0, 1.8, 5.6, 8.3, 9.2, 9.5])
    assert down == pytest.approx([-2.0, -1.8, -7.4, -8.8, -11.2, -12.0])
    assert d_up == pytest.approx([8.0, 8.0, 16.0, 6.0, 6.0, 6.0])
    assert d_down == pytest.approx([2.0, 2.0, -4.0, -16.0, -16.0, -16.0])
    for v, a, b, c, e in zip(volts, up, d_up, down, d_down):
        assert iv.currents(v) == pytest.approx((a, b, c, e))


@pytest.mark.parametrize("v", [-0.51, 0.51, math.nan])
def test_iv_currents_refused(v):
    iv = calculator.IV(-0.5, 0.25, np.arange(5.0), -np.arange(5.0))
    with pytest.raises(CalculatorError, match="outside the I-V range"):
        iv.currents(np.array([0.0, v]))


@pytest.mark.parametrize("v, shown", [(-0.5 - 1e-6, "-0.500001"), (0.5 + 1e-6, "0.500001")])
def test_iv_just_past_an_end_refused(v, shown):
    iv = calculator.IV(-0.5, 0.25, np.arange(5.0), -np.arange(5.0))
    message = rf"pin voltage {shown} V is outside the I-V range \(-0.5 V to 0.5 V\)"
    with pytest.raises(CalculatorError, match=message):
        iv.currents(v)
    with pytest.raises(CalculatorError, match=message):
        iv.currents(np.array([0.0, v]))


def test_iv_at_both_ends_accepted():
    iv = calculator.IV(-0.5, 0.25, np.array([1.0, 3.0, 4.0, 8.0, 9.5]), -np.arange(5.0))
    ends = np.array([-0.5, 0.5, -0.5 - 1e-12, 0.5 + 1e-12])
    up, _, down, _ = iv.currents(ends)
    assert list(up) == [1.0, 9.5, 1.0, 9.5]
    assert list(down) == [0.0, -4.0, 0.0, -4.0]
    assert iv.currents(0.5)[0] == 9.5


@pytest.mark.parametrize("iv, message", [
    ({"v0": -0.5, "dv": 0.25, "pullup": [1.0, 2.0]}, "no 'pulldown'"),
    ({"v0": -0.5, "dv": 0.25, "pullup": [1.0, 2.0], "pulldown": [1.0]},
     "pulldown curve is not a list of at least 2 values"),
    ({"v0": -0.5, "dv": 0.25, "pullup": [1.0, 2.0], "pulldown": [1.0, 2.0, 3.0]},
     "2 pullup and 3 pulldown values"),
    ({"v0": -0.5, "dv": 0.25, "pullup": [1.0, "x"], "pulldown": [1.0, 2.0]},
     "pullup curve is not numeric"),
    ({"v0": -0.5, "dv": 0.25, "pullup": [1.0, math.nan], "pulldown": [1.0, 2.0]},
     "pullup curve holds a value that is not finite"),
    ({"v0": -0.5, "dv": 0.0, "pullup": [1.0, 2.0], "pulldown": [1.0, 2.0]},
     "is not a rising axis"),
])
def test_iv_missing_or_garbled_refused(iv, message):
    with pytest.raises(CalculatorError, match=message):
        calculator.IV.from_model({"iv": iv})


def test_iv_curves_missing_refused():
    with pytest.raises(CalculatorError, match="has no I-V curves"):
        calculator.IV.from_model({})


# ==========================================================================
# Bisection and the transition limit
# ==========================================================================

def geometric(low, high):
    return math.sqrt(low * high)


@pytest.mark.parametrize("point, low, high", [
    (4.0, 4.0 * 4 ** -(2.0 ** -20), 4.0),                  # on the first split, counted past
    (math.nextafter(4.0, math.inf), 4.0, 4.0 * 4 ** (2.0 ** -20)),
])
def test_bracket_geometric_split(point, low, high):
    found = bracket(lambda x: x >= point, 1.0, 16.0, 21, geometric)
    assert found[0] < point <= found[1]
    assert found == pytest.approx((low, high), rel=1e-9)


def test_bisect_is_the_middle_of_the_bracket():
    past = lambda x: x >= 0.3                                 # noqa: E731
    assert bisect(past, 0.0, 1.0, 30) == 0.5 * sum(bracket(past, 0.0, 1.0, 30))


def transition_model(monkeypatch, seconds_per_farad):
    """Lumped delays whose output transition grows linearly with the load."""
    def lumped_delay(model, arc, edge, slew, load, view):
        assert isinstance(load, float) and slew == characterise.MAX_TRANSITION
        return calculator.Result(delay=0.0, slew=load * seconds_per_farad, waveform=None)

    monkeypatch.setattr(calculator, "lumped_delay", lumped_delay)


@pytest.mark.parametrize("limit", [1.5e-13, 3e-14, 6.5e-11])
def test_load_for_transition_geometric_halvings(monkeypatch, limit):
    rate = characterise.MAX_TRANSITION / limit
    transition_model(monkeypatch, rate)
    found = characterise.load_for_transition({"cell": "aldric__inv_2"}, "A-Y", "rise",
                                             characterise.MAX_TRANSITION)

    # Doublings from 1 fF to the first load past the limit, then halvings of the octave
    low, high = 1e-15, 1e-15
    while high * rate < characterise.MAX_TRANSITION:
        low, high = high, high * 2
    for _ in range(characterise.LIMIT_HALVINGS):
        middle = math.sqrt(low * high)
        if middle * rate < characterise.MAX_TRANSITION:
            low = middle
        else:
            high = middle
    assert found == low and isinstance(found, float)
    assert found * rate < characterise.MAX_TRANSITION
    assert found * 2 ** (2.0 ** -characterise.LIMIT_HALVINGS) * rate >= characterise.MAX_TRANSITION


def test_load_for_transition_past_the_last_doubling_fails(monkeypatch):
    # The doublings stop at 2 ** 16 fF, the last below 100 pF
    transition_model(monkeypatch, characterise.MAX_TRANSITION / 6.6e-11)
    with pytest.raises(characterise.CharacteriseError, match="stays under 1.5 ns beyond 100 pF"):
        characterise.load_for_transition({"cell": "aldric__inv_2"}, "A-Y", "rise",
                                         characterise.MAX_TRANSITION)
