# ==========================================================================
# test_calculator.py  slew range, curve blending and lumped-load delay
# ==========================================================================

import math

import numpy as np
import pytest

from aldric import calculator
from aldric.calculator import CalculatorError, Curve
from aldric.capture import INPUT_DELAY, ramp_time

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

    got = calculator.level_times(blend(slews, slew, falling=falling))
    want = calculator.level_times(exact)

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

    want = calculator.level_times(coefficient(65e-12))
    assert np.all(np.abs(calculator.level_times(ku) - want) <= 0.01 * want)
    assert np.all(np.abs(calculator.level_times(kd) - want) <= 0.01 * want)


# ==========================================================================
# Linear driver into a capacitor
# ==========================================================================

RESISTANCE = 2e3
LOAD = 20e-15
SLEW = 53e-12


def linear_driver_model(edge, ccomp=0.0):
    """Resistive pullup and pulldown, switched in one step at the input 50 %."""
    volts = -VDD + 0.01 * np.arange(round(3 * VDD / 0.01) + 1)
    dt, t0 = 0.01e-12, -10e-12
    times = t0 + dt * np.arange(2001)
    on = (times > -0.5 * dt).astype(float)
    ku, kd = (on, 1 - on) if edge == "rise" else (1 - on, on)
    curve = {"slew": SLEW, "t0": t0, "dt": dt, "n": len(times), "ku": ku.tolist(),
             "kd": kd.tolist(), "fallback": False, "worst_condition": 1.0}
    return {
        "cell": "aldric__inv_2", "corner": "tt_025C_1v80", "vdd": VDD,
        "ccomp": {"rule": "once", "method": "ramp", "value": ccomp},
        "arcs": {"A-Y": {
            "related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
            "iv": {"v0": float(volts[0]), "dv": 0.01, "n": len(volts),
                   "pullup": ((VDD - volts) / RESISTANCE).tolist(),
                   "pulldown": (-volts / RESISTANCE).tolist()},
            "edges": {edge: {"slews": [SLEW], "curves": [curve]}}}},
    }


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_driver(edge):
    result = calculator.lumped_delay(linear_driver_model(edge), "A-Y", edge, SLEW, LOAD)

    tau = RESISTANCE * LOAD
    assert result.delay == pytest.approx(tau * math.log(2), rel=0.01)
    assert result.slew == pytest.approx(tau * math.log(4), rel=0.01)


def test_linear_driver_ccomp_added_once():
    ccomp = 5e-15
    result = calculator.lumped_delay(linear_driver_model("rise", ccomp), "A-Y", "rise", SLEW, LOAD)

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
