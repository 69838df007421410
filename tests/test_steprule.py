# ==========================================================================
# test_steprule.py  time-step rule and its fine-step sample
# ==========================================================================

import math

import numpy as np
import pytest

from aldric import steprule
from aldric.capture import CAPTURE_SLEWS, FINE_STEP, STEP_DIVISOR, fine_step, max_step
from aldric.liberty import read_tables
from aldric.loads import Load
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


def test_sample_corners_and_nearest_zero():
    found = steprule.sample(tables(), CORNER)
    by_edge = {edge: {(round(s.slew / PS), round(s.load / FF, 3)): s.reason for s in found
                      if s.edge == edge} for edge in ("rise", "fall")}

    corners = {(2, 0.5), (2, 40), (4000, 0.5), (4000, 40)}
    for edge, chosen in by_edge.items():
        assert corners <= set(chosen)
        assert chosen[(2, 0.5)] == "fastest slew" and chosen[(4000, 40)] == "slowest slew"
    # 5 ps for the 10 ps slew and 3 ps for 3 fF, less 20 ps, is the fall delay nearest zero
    assert by_edge["fall"][(10, 3.0)] == "delay nearest zero"
    assert len(found) == 10


@pytest.mark.parametrize("first, second, expected", [
    (-0.3, 0.7, (0, 1)),
    (0.7, -0.3, (0, 2)),
])
def test_sample_nearest_zero_either_order(first, second, expected):
    fall = np.full((len(SLEWS), len(LOADS)), 50.0) * PS
    fall[0, 1], fall[0, 2] = first * PS, second * PS
    found = steprule.sample(tables(cell_fall=fall), CORNER)
    (nearest,) = [s for s in found if s.edge == "fall" and "delay nearest zero" in s.reason]
    assert (nearest.slew, nearest.load) == (SLEWS[expected[0]], LOADS[expected[1]])


@pytest.mark.xfail(strict=True, reason="an edge that the written tables leave out is not "
                                       "sampled (signoff/pending "
                                       "miss:steprule:left_out_edge_not_sampled)")
def test_sample_holds_left_out_edge():
    held = tables()[("aldric__inv_2", "A", "Y")]
    del held["cell_rise"]
    found = steprule.sample({("aldric__inv_2", "A", "Y"): held}, CORNER)
    assert {s.edge for s in found} == {"rise", "fall"}


def test_sample_refused():
    with pytest.raises(StepRuleError, match="hold no delay table"):
        steprule.sample({("aldric__inv_2", "A", "Y"): {}}, CORNER)
    fall = np.full((len(SLEWS), len(LOADS)), np.nan)
    with pytest.raises(StepRuleError, match="non-finite delay"):
        steprule.sample(tables(cell_fall=fall), CORNER)
    narrow = {("aldric__inv_2", "A", "Y"): {"cell_rise": (SLEWS[:1], LOADS, np.zeros((1, 3)))}}
    with pytest.raises(StepRuleError, match="fewer than two values"):
        steprule.sample(narrow, CORNER)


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
    written = read_tables(BUILD / "lib" / "aldric" / f"{corner}.lib")
    sampled = steprule.sample(written, corner)
    assert {s.cell for s in sampled} == {"aldric__inv_2", "aldric__inv_8", "aldric__nand2_4",
                                         "aldric__buf_16"}
    records = steprule.run(sampled, tmp_path, workers=2)
    top = steprule.worst(records)
    assert top["ratio"] <= 1.0, (
        f"{top['cell']} {top['arc']} {top['edge']} {top['figure']} at "
        f"{top['slew'] / PS:g} ps into {top['load'] / FF:.3g} fF: {top['ruled'] / PS:.4f} ps "
        f"under the step rule, {top['fine'] / PS:.4f} ps at the reference step")
