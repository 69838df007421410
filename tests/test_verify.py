# ==========================================================================
# test_verify.py  error allowance, gate and unseen point list
# ==========================================================================

import math

import pytest

from aldric import verify
from aldric.capture import CAPTURE_SLEWS
from aldric.verify import Point, VerifyError


# ==========================================================================
# Error allowance
# ==========================================================================

@pytest.mark.parametrize("direct, model, passes", [
    (100e-12, 105.01e-12, False),
    (100e-12, 94.99e-12, False),
    (100e-12, 104.99e-12, True),
    (100e-12, 95.01e-12, True),
    (10e-12, 12.01e-12, False),
    (10e-12, 7.99e-12, False),
    (10e-12, 11.99e-12, True),
    (10e-12, 8.01e-12, True),
])
def test_error_ratio(direct, model, passes):
    assert (verify.error_ratio(model, direct) <= 1.0) is passes


def test_error_ratio_allowance():
    assert verify.error_ratio(110e-12, 100e-12) == pytest.approx(2.0)
    assert verify.error_ratio(11e-12, 10e-12) == pytest.approx(0.5)
    assert verify.error_ratio(41e-12, 40e-12) == pytest.approx(0.5)


# ==========================================================================
# Worst figure and gate
# ==========================================================================

def points():
    return [Point("aldric__inv_2", "A-Y", "rise", "tt_025C_1v80", 41e-12, 7.3e-15, label="p001"),
            Point("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80", 170e-12, 0.8e-15, label="p002")]


def record(point, figure, ratio):
    """A figure laid out as verify.compare lays it out."""
    direct = 100e-12
    model = direct * (1 + 0.05 * ratio)
    return {"point": point.label, "cell": point.cell, "arc": point.arc, "edge": point.edge,
            "corner": point.corner, "arc_class": point.arc_class, "figure": figure,
            "slew": point.slew, "load": point.load, "direct": direct, "model": model,
            "error": model - direct, "error_pct": 100 * (model - direct) / direct,
            "ratio": ratio}


def records(ratios):
    listed = [(p, f) for p in points() for f in ("delay", "slew")]
    return [record(p, f, r) for (p, f), r in zip(listed, ratios)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_either_order(order):
    pair = [{"point": "p001", "ratio": 0.4}, {"point": "p002", "ratio": 0.9}]
    assert verify.worst([pair[i] for i in order])["point"] == "p002"


def test_worst_empty():
    with pytest.raises(VerifyError, match="no figures"):
        verify.worst([])


def test_gate_passes():
    (result,) = verify.gate(records([0.2, 0.9, 1.0, 0.1]), points())
    assert result["passed"] is True
    assert result["worst"]["ratio"] == 1.0
    assert (result["figures"], result["listed"]) == (4, 4)


def test_gate_fails_on_ratio():
    (result,) = verify.gate(records([0.2, 1.01, 0.3, 0.1]), points())
    assert result["passed"] is False
    assert result["worst"]["point"] == "p001"


def test_gate_missing_figure():
    (result,) = verify.gate(records([0.2, 0.3, 0.1]), points())
    assert result["passed"] is False
    assert result["reason"] == "3 of 4 figures"


def test_gate_non_finite_figure():
    spoiled = records([0.2, 0.3, 0.1, 0.1])
    spoiled[2]["model"] = math.nan
    (result,) = verify.gate(spoiled, points())
    assert result["passed"] is False
    assert result["reason"] == "3 of 4 figures"


# ==========================================================================
# Unseen point list
# ==========================================================================

def test_unseen_points():
    loaded = verify.load_points()

    low, high = CAPTURE_SLEWS[0], CAPTURE_SLEWS[-1]
    for point in loaded:
        assert low < point.slew < high, point.label
        assert all(abs(point.slew - s) > 1e-6 * s for s in CAPTURE_SLEWS), point.label
        assert point.load > 0, point.label
    for name in {p.corner for p in loaded}:
        assert sum(p.corner == name for p in loaded) >= 8, name
    assert [p.label for p in loaded] == [f"p{i + 1:03d}" for i in range(len(loaded))]


ENTRY = """[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 41
load_ff = 7.3
"""


@pytest.mark.parametrize("text, message", [
    (ENTRY.replace("slew_ps = 41\n", ""), "point 2 is malformed: 'slew_ps'"),
    (ENTRY.replace("slew_ps = 41", 'slew_ps = "fast"'), "point 2 is malformed"),
    (ENTRY.replace("edge    = \"rise\"", "edge    = \"up\""), "point 2 has edge 'up'"),
    (ENTRY.replace("[[point]]", "[[point]"), "points.toml"),
    (ENTRY.replace("= 41", "= = 41"), "points.toml"),
])
def test_points_malformed(tmp_path, text, message):
    path = tmp_path / "points.toml"
    path.write_text(ENTRY + "\n" + text)
    with pytest.raises(VerifyError, match=message):
        verify.load_points(path)


def test_points_empty(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text("# no points\n")
    with pytest.raises(VerifyError, match="no \\[\\[point\\]\\] entries"):
        verify.load_points(path)


def test_points_absent(tmp_path):
    with pytest.raises(VerifyError, match="absent.toml"):
        verify.load_points(tmp_path / "absent.toml")
