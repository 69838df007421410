# ==========================================================================
# test_verify.py  error allowance, gate and unseen point list
# ==========================================================================

import math

import numpy as np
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

def points(count=verify.MIN_JUDGED, corner="tt_025C_1v80"):
    return [Point("aldric__inv_2", "A-Y", ("rise", "fall")[index % 2], corner,
                  (41 + index) * 1e-12, (7.3 + index) * 1e-15, label=f"p{index + 1:03d}")
            for index in range(count)]


def record(point, figure, ratio):
    """A figure laid out as verify.compare lays it out."""
    direct = 100e-12
    laid_out = verify.figure_record(point, figure, direct * (1 + 0.05 * ratio), direct,
                                    "calculator")
    laid_out["ratio"] = ratio          # exact, so a ratio of 1.0 sits on the bound
    return laid_out


def records(ratios, listed_points=None):
    listed = [(p, f) for p in (listed_points or points()) for f in ("delay", "slew")]
    return [record(p, f, r) for (p, f), r in zip(listed, ratios)]


FIGURES = 2 * verify.MIN_JUDGED


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_either_order(order):
    pair = [{"point": "p001", "ratio": 0.4}, {"point": "p002", "ratio": 0.9}]
    assert verify.worst([pair[i] for i in order])["point"] == "p002"


def test_worst_empty():
    with pytest.raises(VerifyError, match="no figures"):
        verify.worst([])


def test_gate_passes():
    (result,) = verify.gate(records([0.2, 0.9, 1.0] + [0.1] * (FIGURES - 3)), points())
    assert result["passed"] is True
    assert result["worst"]["ratio"] == 1.0
    assert (result["figures"], result["listed"]) == (FIGURES, FIGURES)


@pytest.mark.parametrize("position", [1, FIGURES - 1])
def test_gate_fails_on_ratio(position):
    ratios = [0.3] * FIGURES
    ratios[position] = 1.01
    (result,) = verify.gate(records(ratios), points())
    assert result["passed"] is False
    assert result["worst"]["point"] == f"p{position // 2 + 1:03d}"


def test_gate_missing_figure():
    (result,) = verify.gate(records([0.2] * (FIGURES - 1)), points())
    assert result["passed"] is False
    assert result["reason"] == f"{FIGURES - 1} of {FIGURES} figures"


def test_gate_non_finite_figure():
    spoiled = records([0.2] * FIGURES)
    spoiled[2]["model"] = math.nan
    (result,) = verify.gate(spoiled, points())
    assert result["passed"] is False
    assert result["reason"] == f"{FIGURES - 1} of {FIGURES} figures"


@pytest.mark.parametrize("count, passed", [(verify.MIN_JUDGED - 1, False),
                                           (verify.MIN_JUDGED, True)])
def test_gate_judged_point_count(count, passed):
    listed = points(count)
    (result,) = verify.gate(records([0.1] * (2 * count), listed), listed)
    assert result["passed"] is passed
    assert result["points"] == count
    if not passed:
        assert result["reason"] == f"{count} judged points, at least {verify.MIN_JUDGED} needed"


def test_gate_left_out_points_do_not_count():
    listed = points(verify.MIN_JUDGED + 1)
    left = {("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80")}
    (result,) = verify.gate(records([0.1] * len(listed) * 2, listed), listed, left)
    assert result["passed"] is False
    assert result["points"] == (verify.MIN_JUDGED + 2) // 2


def test_gate_all_left_out_fails():
    listed = points() + points(corner="ss_125C_1v60")
    left = {("aldric__inv_2", "A-Y", edge, "ss_125C_1v60") for edge in ("rise", "fall")}
    results = verify.gate(records([0.1] * len(listed) * 2, listed), listed, left)
    assert [(r["corner"], r["passed"]) for r in results] == \
        [("ss_125C_1v60", False), ("tt_025C_1v80", True)]
    assert results[0]["figures"] == 0
    assert results[0]["reason"] == f"0 judged points, at least {verify.MIN_JUDGED} needed"


# ==========================================================================
# Error percentages
# ==========================================================================

@pytest.mark.parametrize("direct, ours, percent, error", [
    (100e-12, 104e-12, 4.0, 4e-12),
    (-20e-12, -19e-12, 5.0, 1e-12),          # model later than a negative direct delay
    (-20e-12, -21e-12, -5.0, -1e-12),
    (0.0, 1.5e-12, math.nan, 1.5e-12),
])
def test_compare_zero_and_negative_direct(direct, ours, percent, error):
    point = points(1)[0]
    point.direct = {"delay": direct, "slew": 50e-12}
    model = {"vdd": 1.8}

    class Fixed:
        delay, slew = ours, 50e-12

    original = verify.calculator.lumped_delay
    verify.calculator.lumped_delay = lambda *arguments: Fixed
    try:
        delay, slew = verify.compare([point], {(point.cell, point.corner): model})
    finally:
        verify.calculator.lumped_delay = original
    assert delay["error"] == pytest.approx(error, abs=1e-18)
    if math.isnan(percent):
        assert math.isnan(delay["error_pct"])
        assert "n/a (+1.50 ps, p001)" == verify._figure(delay)
    else:
        assert delay["error_pct"] == pytest.approx(percent)
    assert delay["ratio"] == pytest.approx(abs(error) / max(0.05 * abs(direct), 2e-12))
    assert slew["error_pct"] == 0.0


# ==========================================================================
# Liberty lookup at the unseen points
# ==========================================================================

SLEWS = np.array([10e-12, 100e-12, 1000e-12])
LOADS = np.array([1e-15, 10e-15, 100e-15])


def lookup_tables(edges=("rise", "fall"), cell_rise=None):
    """Tables whose entries are slew plus 2 ps per fF, so a lookup is exact."""
    values = SLEWS[:, None] + 2e-12 * LOADS[None, :] / 1e-15
    held = {}
    for edge in edges:
        delays = cell_rise if edge == "rise" and cell_rise is not None else values
        held[f"cell_{edge}"] = (SLEWS, LOADS, delays)
        held[f"{edge}_transition"] = (SLEWS, LOADS, 2 * values)
    return {"tt_025C_1v80": {("aldric__inv_2", "A", "Y"): held}}


def measured(point):
    point.direct = {"delay": point.slew + 2e-12 * point.load / 1e-15,
                    "slew": 2 * (point.slew + 2e-12 * point.load / 1e-15)}
    return point


def test_liberty_lookup_exact():
    listed = [measured(p) for p in points()]
    lookups = verify.liberty_compare(listed, lookup_tables())
    assert len(lookups) == FIGURES
    assert all(item["ratio"] < 1e-6 and item["source"] == "liberty" for item in lookups)
    (result,) = verify.gate(lookups, listed)
    assert result["passed"] is True


def test_liberty_lookup_off_grid_in_both_axes_and_last_interval():
    # Corners all differ; 550 ps and 55 fF lie in the last interval of both axes
    table = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 13.0]]) * 1e-12
    point = measured(points(1)[0])
    point.slew, point.load = 550e-12, 55e-15
    point.direct = {"delay": 0.25 * (5 + 8 + 9 + 13) * 1e-12, "slew": 1e-9}
    tables = lookup_tables()
    held = tables["tt_025C_1v80"][("aldric__inv_2", "A", "Y")]
    held["cell_rise"] = (SLEWS, LOADS, table)
    held["rise_transition"] = (SLEWS, LOADS, np.full((3, 3), 1e-9))
    delay, slew = verify.liberty_compare([point], tables)
    assert delay["model"] == pytest.approx(point.direct["delay"], rel=1e-9)
    assert slew["model"] == pytest.approx(1e-9)


@pytest.mark.parametrize("scale, passed", [(1.049, True), (1.051, False)])
def test_liberty_lookup_bound(scale, passed):
    listed = [measured(p) for p in points()]
    skewed = (SLEWS[:, None] + 2e-12 * LOADS[None, :] / 1e-15) * scale
    (result,) = verify.gate(verify.liberty_compare(listed, lookup_tables(cell_rise=skewed)),
                            listed)
    assert result["passed"] is passed
    assert result["worst"]["figure"] == "delay" and result["worst"]["edge"] == "rise"


def test_liberty_lookup_skips_left_out_edge():
    listed = [measured(p) for p in points()]
    left = {("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80")}
    lookups = verify.liberty_compare(listed, lookup_tables(edges=("rise",)), left)
    assert {item["edge"] for item in lookups} == {"rise"}
    (result,) = verify.gate(lookups, listed, left)
    assert result["passed"] is False and result["points"] == verify.MIN_JUDGED // 2


def test_liberty_lookup_holds_left_out_edge():
    left = {("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80")}
    with pytest.raises(VerifyError, match="holds aldric__inv_2 A-Y fall .* leaves out"):
        verify.liberty_compare([measured(p) for p in points()], lookup_tables(), left)


def test_liberty_lookup_lacks_kept_edge():
    with pytest.raises(VerifyError, match="lacks aldric__inv_2 A-Y fall"):
        verify.liberty_compare([measured(p) for p in points()], lookup_tables(edges=("rise",)))


def test_liberty_lookup_without_library():
    with pytest.raises(VerifyError, match="no written library for corner ss_125C_1v60"):
        verify.liberty_compare(points(1, corner="ss_125C_1v60"), lookup_tables())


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


# ==========================================================================
# Session timing of the benchmark
# ==========================================================================

def session_log(points, elapsed_line):
    lines = ["Circuit: * ALDRIC direct runs"]
    lines += [f"point {p.label} delay=5e-11 slew=4e-11 final={1.8 if p.edge == 'rise' else 0} "
              "stop=4e-10" for p in points]
    return "\n".join(lines + [elapsed_line, "ngspice-45 done"])


def test_session_point_time(monkeypatch, tmp_path):
    listed = points(11)
    decks = []

    def fake_run(deck, run_dir, name):
        decks.append(deck)
        return session_log(listed, "elapsed time since last call (seconds) = 0.200 ")

    monkeypatch.setattr(verify, "run_deck", fake_run)
    assert verify.session_point_time(listed, tmp_path) == pytest.approx(0.02)
    (deck,) = decks
    assert deck.index("rusage cputime") < deck.index("* ---- point p002")
    assert deck.count("rusage cputime") == 2


@pytest.mark.parametrize("line, message", [
    ("", "printed no elapsed time"),
    ("elapsed time since last call (seconds) = 0.000 ", "gave 0.0 s for 10 points"),
    ("elapsed time since last call (seconds) = soon ", "unparsed elapsed time 'soon'"),
])
def test_session_point_time_refused(monkeypatch, tmp_path, line, message):
    listed = points(11)
    monkeypatch.setattr(verify, "run_deck", lambda *arguments: session_log(listed, line))
    with pytest.raises(VerifyError, match=message):
        verify.session_point_time(listed, tmp_path)


def test_session_point_time_needs_two_points(tmp_path):
    with pytest.raises(VerifyError, match="two or more points"):
        verify.session_point_time(points(1), tmp_path)
