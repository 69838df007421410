# ==========================================================================
# test_slew_capture.py  interpolated slew against a direct capture
# ==========================================================================

import copy

import numpy as np
import pytest

from aldric import calculator, characterise
from aldric.capture import Job, capture_arc
from aldric.cells import cell as find_cell
from aldric.corners import corner as find_corner
from aldric.model import build_model

BETWEEN      = 150e-12
SLOW_BETWEEN = 3750e-12        # inside the last capture interval, 3500 ps to 4 ns
SLOW_PCT     = 1.0
SLOW_PS      = 0.5             # whichever of the two is larger


def captured(cell_name: str, slews: tuple, folder) -> dict:
    """Model of a cell at tt_025C_1v80 from captures at the given slews alone."""
    cell, corner = find_cell(cell_name), find_corner("tt_025C_1v80")
    job = Job(cell, corner, folder, slews=slews)
    captures = {arc.name: capture_arc(job, arc) for arc in cell.arcs}
    return build_model(cell, corner, captures, {"commit": "test"})


def captured_and_interpolated(model: dict, edge: str, slew: float, load: float) -> tuple:
    """A to Y into load with the capture at slew, and with it removed so that slew is
    interpolated between its neighbours."""
    direct = calculator.lumped_delay(model, "A-Y", edge, slew, load)
    without = copy.deepcopy(model)
    curves = without["arcs"]["A-Y"]["edges"][edge]["curves"]
    without["arcs"]["A-Y"]["edges"][edge]["curves"] = [c for c in curves if c["slew"] != slew]
    return direct, calculator.lumped_delay(without, "A-Y", edge, slew, load)


@pytest.fixture(scope="module")
def captured_model(tmp_path_factory):
    return captured("aldric__inv_2", (122e-12, BETWEEN, 185e-12),
                    tmp_path_factory.mktemp("capture"))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("load", [2e-15, 30e-15])
@pytest.mark.ngspice
def test_interpolated_slew_matches_capture(captured_model, edge, load):
    direct, interpolated = captured_and_interpolated(captured_model, edge, BETWEEN, load)
    assert interpolated.delay == pytest.approx(direct.delay, rel=0.01)
    assert interpolated.slew == pytest.approx(direct.slew, rel=0.01)


# Last capture interval, where the delay of aldric__nand2_4 A to Y fall into
# 12.6 fF crosses zero, so the allowance takes its floor in picoseconds there
@pytest.fixture(scope="module")
def slow_model(tmp_path_factory):
    return captured("aldric__nand2_4", (3500e-12, SLOW_BETWEEN, 4000e-12),
                    tmp_path_factory.mktemp("slow_capture"))


def slow_allowance(value: float) -> float:
    return max(SLOW_PCT / 100 * abs(value), SLOW_PS * 1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("load", [1e-15, 12.6e-15])
@pytest.mark.ngspice
def test_interpolated_slow_slew_matches_capture(slow_model, edge, load):
    direct, interpolated = captured_and_interpolated(slow_model, edge, SLOW_BETWEEN, load)
    assert abs(interpolated.delay - direct.delay) <= slow_allowance(direct.delay)
    assert abs(interpolated.slew - direct.slew) <= slow_allowance(direct.slew)


def test_slow_allowance_floor_and_share():
    assert slow_allowance(-20e-12) == pytest.approx(0.5e-12)
    assert slow_allowance(80e-12) == pytest.approx(0.8e-12)


# One-dimensional interpolation
def test_curve_off_grid_and_last_interval():
    found = calculator.kernel().curve_values(np.array([3.0, 7.0, 4.0, 10.0]), 1.0, 2.0,
                                             np.array([2.0, 6.5, 0.0, 99.0, 1.0, 7.0]))
    assert list(found) == pytest.approx([5.0, 4.0 + 0.75 * 6.0, 3.0, 10.0, 3.0, 10.0])


def test_iv_off_grid_and_last_interval():
    iv = calculator.IV(v0=-1.0, dv=0.5, pullup=np.array([4.0, 3.0, 1.5, 0.5]),
                       pulldown=np.array([0.0, -0.2, -1.0, -3.0]))
    up, d_up, down, d_down = iv.currents(-0.75)
    assert (up, d_up, down, d_down) == pytest.approx((3.5, -2.0, -0.1, -0.4))
    up, d_up, down, d_down = iv.currents(0.4)
    assert (up, d_up, down, d_down) == pytest.approx((0.7, -2.0, -2.6, -4.0))
    with pytest.raises(calculator.CalculatorError, match="outside the I-V range"):
        iv.currents(0.51)


# max_capacitance picks the least load
@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_max_capacitance_least_in_both_orders(monkeypatch, order):
    loads = {"tt": 3e-13, "ss": 2e-13}
    models = {name: {"cell": "x", "corner": name, "arcs": {"A-Y": {}}} for name in order}
    monkeypatch.setattr(characterise, "load_for_transition",
                        lambda model, arc, edge, target, view: loads[model["corner"]]
                        + (1e-15 if edge == "rise" else 0.0))
    assert characterise.max_capacitance(models, "x") == (2e-13, "ss")
