# ==========================================================================
# test_steprule.py  time-step rule and its fine-step sample
# ==========================================================================

import math

import numpy as np
import pytest

from aldric import steprule
from aldric.capture import CAPTURE_SLEWS, FINE_STEP, STEP_DIVISOR, fine_step, max_step
from aldric.cells import LIBRARIES, cell as find_cell
from aldric.corners import corner as find_corner
from aldric.liberty import read_tables
from aldric.loads import Load
from aldric.model import load_model, model_path
from aldric.pending import left_edges
from aldric.steprule import StepRuleError
from aldric.verify import Point

PS, FF = 1e-12, 1e-15
CORNER = "tt_025C_1v80"
SLEWS = np.array([2, 10, 1500, 4000]) * PS
LOADS = np.array([0.5, 3, 40]) * FF


# ==========================================================================
# Step rule
# ==========================================================================

@pytest.mark.parametrize("slew_ps, multi_stage, step_ps", [
    (2, False, 2 / 50),              # fast ramps keep the reference step
    (25, False, 0.5),
    (250, False, 0.5),               # where slew / 500 meets the reference
    (250.5, False, 250.5 / 500),
    (1500, False, 3.0),
    (4000, False, 8.0),
    (2, True, 2 / 50),
    (4000, True, 0.5),               # a multi-stage cell keeps the reference step
])
def test_max_step(slew_ps, multi_stage, step_ps):
    assert STEP_DIVISOR == 500
    assert max_step(slew_ps * PS, multi_stage) == pytest.approx(step_ps * PS, rel=1e-12)


def test_max_step_never_below_reference():
    for slew in CAPTURE_SLEWS:
        for multi_stage in (False, True):
            assert max_step(slew, multi_stage) >= fine_step(slew)
        assert fine_step(slew) <= FINE_STEP


# ==========================================================================
# Sample
# ==========================================================================

def tables(cell_fall=None):
    """Delays that differ at every position; cell_fall may replace the fall table."""
    values = SLEWS[:, None] * 0.5 + LOADS[None, :] * 1e3 - 20 * PS
    held = {"cell_rise": (SLEWS, LOADS, values + 5 * PS),
            "cell_fall": (SLEWS, LOADS, values if cell_fall is None else cell_fall)}
    return {("aldric__inv_2", "A", "Y"): held}


def no_model(*args):
    raise AssertionError(f"no edge is left out, yet the model was asked for {args}")


class ModelTables:
    """Stands in for model_table, recording each edge it is asked for."""

    def __init__(self, values=None):
        self.values = values
        self.asked = []

    def __call__(self, cell_name, arc, edge, index_1, index_2):
        self.asked.append((cell_name, arc, edge, len(index_1), len(index_2)))
        if self.values is not None:
            return self.values
        # Nearest zero at the second slew into the heaviest load
        values = np.full((len(index_1), len(index_2)), 80 * PS)
        values[1, -1] = -1 * PS
        return values


def test_sample_corners_and_nearest_zero():
    found = steprule.sample(tables(), CORNER, ["aldric__inv_2"], no_model)
    by_edge = {edge: {(round(s.slew / PS), round(s.load / FF, 3)): s.reason for s in found
                      if s.edge == edge} for edge in ("rise", "fall")}

    corners = {(2, 0.5), (2, 40), (4000, 0.5), (4000, 40)}
    for edge, chosen in by_edge.items():
        assert corners <= set(chosen)
        assert chosen[(2, 0.5)] == "fastest slew" and chosen[(4000, 40)] == "slowest slew"
    # 5 ps for the 10 ps slew and 3 ps for 3 fF, less 20 ps, is the fall delay nearest zero
    assert by_edge["fall"][(10, 3.0)] == "delay nearest zero"
    assert len(found) == 10
    assert {s.source for s in found} == {"written table"}


@pytest.mark.parametrize("first, second, expected", [
    (-0.3, 0.7, (0, 1)),
    (0.7, -0.3, (0, 2)),
])
def test_sample_nearest_zero_either_order(first, second, expected):
    fall = np.full((len(SLEWS), len(LOADS)), 50.0) * PS
    fall[0, 1], fall[0, 2] = first * PS, second * PS
    found = steprule.sample(tables(cell_fall=fall), CORNER, ["aldric__inv_2"], no_model)
    (nearest,) = [s for s in found if s.edge == "fall" and "delay nearest zero" in s.reason]
    assert (nearest.slew, nearest.load) == (SLEWS[expected[0]], LOADS[expected[1]])


def test_sample_holds_left_out_edge():
    held = tables()[("aldric__inv_2", "A", "Y")]
    del held["cell_rise"]
    model = ModelTables()
    found = steprule.sample({("aldric__inv_2", "A", "Y"): held}, CORNER, ["aldric__inv_2"],
                            model)
    assert {s.edge for s in found} == {"rise", "fall"}
    assert model.asked == [("aldric__inv_2", "A-Y", "rise", len(SLEWS), len(LOADS))]
    rise = {(s.slew, s.load): s for s in found if s.edge == "rise"}
    assert {s.source for s in rise.values()} == {"model"}
    assert set(rise) == {(SLEWS[i], LOADS[j]) for i in (0, 3) for j in (0, 2)} | {
        (SLEWS[1], LOADS[2])}
    assert rise[(SLEWS[1], LOADS[2])].reason == "delay nearest zero"


def test_sample_takes_a_left_out_arc_on_the_axes_of_its_cell():
    written = {("aldric__nand2_4", "A", "Y"): tables()[("aldric__inv_2", "A", "Y")]}
    model = ModelTables()
    found = steprule.sample(written, CORNER, ["aldric__nand2_4"], model)
    assert model.asked == [("aldric__nand2_4", "B-Y", edge, len(SLEWS), len(LOADS))
                           for edge in ("rise", "fall")]
    left = [s for s in found if s.arc == "B-Y"]
    assert {s.edge for s in left} == {"rise", "fall"}
    assert len(left) == 10 and {s.source for s in left} == {"model"}


def test_sample_refused():
    with pytest.raises(StepRuleError, match="no written delay table of aldric__inv_2"):
        steprule.sample({("aldric__inv_2", "A", "Y"): {}}, CORNER, ["aldric__inv_2"],
                        ModelTables())
    fall = np.full((len(SLEWS), len(LOADS)), np.nan)
    with pytest.raises(StepRuleError, match="non-finite delay"):
        steprule.sample(tables(cell_fall=fall), CORNER, ["aldric__inv_2"], no_model)
    narrow = {("aldric__inv_2", "A", "Y"): {"cell_rise": (SLEWS[:1], LOADS, np.zeros((1, 3))),
                                           "cell_fall": (SLEWS[:1], LOADS, np.zeros((1, 3)))}}
    with pytest.raises(StepRuleError, match="fewer than two values"):
        steprule.sample(narrow, CORNER, ["aldric__inv_2"], no_model)
    with pytest.raises(StepRuleError, match="which the cell list does not"):
        steprule.sample(tables(), CORNER, ["aldric__inv_8"], no_model)
    with pytest.raises(StepRuleError, match="holds no cell"):
        steprule.sample({}, CORNER, [], no_model)


@pytest.mark.parametrize("values, message", [
    (np.zeros((2, 2)), "holds 2 by 2 values on axes of 4 by 3"),
    (np.full((4, 3), np.inf), "non-finite delay"),
])
def test_sample_refuses_a_garbled_model_table(values, message):
    held = tables()[("aldric__inv_2", "A", "Y")]
    del held["cell_rise"]
    with pytest.raises(StepRuleError, match=message):
        steprule.sample({("aldric__inv_2", "A", "Y"): held}, CORNER, ["aldric__inv_2"],
                        ModelTables(values))


def test_model_table_without_the_model_fails():
    table = steprule.model_table({})
    with pytest.raises(StepRuleError, match="no model of aldric__nand2_4"):
        table("aldric__nand2_4", "B-Y", "rise", SLEWS, LOADS)


# ==========================================================================
# Comparison
# ==========================================================================

def pair(fine_delay, ruled_delay, fine_slew=100 * PS, ruled_slew=100 * PS, label="s001"):
    made = []
    for delay, slew in ((fine_delay, fine_slew), (ruled_delay, ruled_slew)):
        point = Point("aldric__inv_2", "A-Y", "rise", CORNER, 500 * PS, Load("c", c_near=FF),
                      label=label)
        point.direct = {("pin", "delay"): delay, ("pin", "slew"): slew}
        made.append([point])
    return made


@pytest.mark.parametrize("fine, ruled, passed", [
    (100 * PS, 100.0999 * PS, True),          # 0.1 % allowed
    (100 * PS, 100.1001 * PS, False),
    (-4.77 * PS, -4.7899 * PS, True),         # 0.02 ps allowed near zero
    (-4.77 * PS, -4.7901 * PS, False),
    (0.0, 0.0199 * PS, True),
    (0.0, -0.0201 * PS, False),
])
def test_compare_allowance(fine, ruled, passed):
    records = steprule.compare(*pair(fine, ruled))
    top = steprule.worst(records)
    assert top["figure"] == "delay"
    assert (top["ratio"] <= 1.0) is passed


@pytest.mark.parametrize("delay_off, slew_off, figure", [
    (0.05, 0.15, "slew"),
    (0.15, 0.05, "delay"),
])
def test_worst_either_order(delay_off, slew_off, figure):
    records = steprule.compare(*pair(100 * PS, (100 + delay_off) * PS, 100 * PS,
                                     (100 + slew_off) * PS))
    assert steprule.worst(records)["figure"] == figure


def test_compare_refused():
    fine, ruled = pair(100 * PS, 100 * PS)
    del ruled[0].direct[("pin", "slew")]
    with pytest.raises(StepRuleError, match="no slew in both runs"):
        steprule.compare(fine, ruled)
    fine, ruled = pair(100 * PS, math.nan)
    with pytest.raises(StepRuleError, match="non-finite delay"):
        steprule.compare(fine, ruled)
    fine, _ = pair(100 * PS, 100 * PS)
    _, other = pair(100 * PS, 100 * PS, label="s002")
    with pytest.raises(StepRuleError, match="different points"):
        steprule.compare(fine, other)
    with pytest.raises(StepRuleError, match="no figures"):
        steprule.worst([])


# ==========================================================================
# Fine-step sample of the written library
# ==========================================================================

@pytest.mark.ngspice
@pytest.mark.build
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v60"])
def test_fine_step_sample(corner, tmp_path):
    from aldric.characterise import BUILD
    cells = LIBRARIES["aldric"]
    written = read_tables(BUILD / "lib" / "aldric" / f"{corner}.lib")
    models = {name: load_model(model_path(BUILD, name, corner), find_cell(name),
                               find_corner(corner)) for name in cells}
    sampled = steprule.sample(written, corner, cells, steprule.model_table(models))
    assert {s.cell for s in sampled} == set(cells)
    left = {(edge.cell, edge.arc, edge.edge) for edge in left_edges() if edge.corner == corner}
    assert left <= {(s.cell, s.arc, s.edge) for s in sampled if s.source == "model"}
    records = steprule.run(sampled, tmp_path, workers=2)
    top = steprule.worst(records)
    assert top["ratio"] <= 1.0, (
        f"{top['cell']} {top['arc']} {top['edge']} {top['figure']} at "
        f"{top['slew'] / PS:g} ps into {top['load'] / FF:.3g} fF: {top['ruled'] / PS:.4f} ps "
        f"under the step rule, {top['fine'] / PS:.4f} ps at the reference step")
