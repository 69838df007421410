# ==========================================================================
# test_verify.py  error allowance, gate and unseen point list
# ==========================================================================

import math
from collections import Counter
from types import SimpleNamespace

import numpy as np
import pytest

from aldric import pending, verify
from aldric.capture import CAPTURE_SLEWS, max_step
from aldric.loads import parse_load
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

SPECS = {"c": "c:{:g}f", "pi": "pi:1f,500,{:g}f", "rc": "rc:4,1k,{:g}f,2f"}


def points(count=verify.MIN_JUDGED, corner="tt_025C_1v80", kind="c"):
    return [Point("aldric__inv_2", "A-Y", ("rise", "fall")[index % 2], corner,
                  (41 + index) * 1e-12, parse_load(SPECS[kind].format(7.3 + index)),
                  label=f"p{index + 1:03d}")
            for index in range(count)]


def mixed(pi=verify.MIN_JUDGED, rc=verify.MIN_JUDGED):
    """Lumped, pi and RC points of one class and corner, numbered in that order."""
    listed = points() + points(pi, kind="pi") + points(rc, kind="rc")
    for index, point in enumerate(listed):
        point.label = f"p{index + 1:03d}"
    return listed


def one_point(spec, label, edge="rise", slew=41e-12):
    return Point("aldric__inv_2", "A-Y", edge, "tt_025C_1v80", slew, parse_load(spec),
                 label=label)


def record(point, node, figure, ratio):
    """A figure laid out as verify.compare lays it out."""
    direct = 100e-12
    laid_out = verify.figure_record(point, node, figure, direct * (1 + 0.05 * ratio), direct,
                                    "calculator")
    laid_out["ratio"] = ratio          # exact, so a ratio of 1.0 sits on the bound
    return laid_out


def records(ratios, listed_points=None):
    """Figures in point, node and figure order; one ratio for all of them or one each."""
    listed = [(p, node, figure) for p in (listed_points or points()) for node in p.nodes
              for figure in ("delay", "slew")]
    if isinstance(ratios, float):
        ratios = [ratios] * len(listed)
    return [record(*figure, ratio) for figure, ratio in zip(listed, ratios)]


FIGURES = 2 * verify.MIN_JUDGED
LUMPED = ("c",)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_either_order(order):
    pair = [{"point": "p001", "ratio": 0.4}, {"point": "p002", "ratio": 0.9}]
    assert verify.worst([pair[i] for i in order])["point"] == "p002"


def test_worst_empty():
    with pytest.raises(VerifyError, match="no figures"):
        verify.worst([])


def test_gate_passes():
    (result,) = verify.gate(records([0.2, 0.9, 1.0] + [0.1] * (FIGURES - 3)), points(),
                            kinds=LUMPED)
    assert result["passed"] is True
    assert result["worst"]["ratio"] == 1.0
    assert (result["figures"], result["listed"]) == (FIGURES, FIGURES)


@pytest.mark.parametrize("position", [1, FIGURES - 1])
def test_gate_fails_on_ratio(position):
    ratios = [0.3] * FIGURES
    ratios[position] = 1.01
    (result,) = verify.gate(records(ratios), points(), kinds=LUMPED)
    assert result["passed"] is False
    assert result["worst"]["point"] == f"p{position // 2 + 1:03d}"


def test_gate_missing_figure():
    (result,) = verify.gate(records([0.2] * (FIGURES - 1)), points(), kinds=LUMPED)
    assert result["passed"] is False
    assert result["reason"] == f"{FIGURES - 1} of {FIGURES} figures"


def test_gate_non_finite_figure():
    spoiled = records([0.2] * FIGURES)
    spoiled[2]["model"] = math.nan
    (result,) = verify.gate(spoiled, points(), kinds=LUMPED)
    assert result["passed"] is False
    assert result["reason"] == f"{FIGURES - 1} of {FIGURES} figures"


@pytest.mark.parametrize("count, passed", [(verify.MIN_JUDGED - 1, False),
                                           (verify.MIN_JUDGED, True)])
def test_gate_judged_point_count(count, passed):
    listed = points(count)
    (result,) = verify.gate(records([0.1] * (2 * count), listed), listed, kinds=LUMPED)
    assert result["passed"] is passed
    assert result["points"] == count
    if not passed:
        assert result["reason"] == (f"lumped {count} judged points, at least "
                                    f"{verify.MIN_JUDGED} needed of each kind")


def test_gate_left_out_points_do_not_count():
    listed = points(verify.MIN_JUDGED + 1)
    left = {("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80")}
    (result,) = verify.gate(records([0.1] * len(listed) * 2, listed), listed, left, LUMPED)
    assert result["passed"] is False
    assert result["points"] == (verify.MIN_JUDGED + 2) // 2


def test_gate_all_left_out_fails():
    listed = points() + points(corner="ss_125C_1v60")
    left = {("aldric__inv_2", "A-Y", edge, "ss_125C_1v60") for edge in ("rise", "fall")}
    results = verify.gate(records([0.1] * len(listed) * 2, listed), listed, left, LUMPED)
    assert [(r["corner"], r["passed"]) for r in results] == \
        [("ss_125C_1v60", False), ("tt_025C_1v80", True)]
    assert results[0]["figures"] == 0
    assert results[0]["reason"] == (f"lumped 0 judged points, at least {verify.MIN_JUDGED} "
                                    "needed of each kind")


@pytest.mark.parametrize("pi, passed", [(verify.MIN_JUDGED - 1, False),
                                        (verify.MIN_JUDGED, True)])
def test_gate_per_load_kind(pi, passed):
    listed = mixed(pi=pi)
    (result,) = verify.gate(records(0.1, listed), listed)
    assert result["passed"] is passed
    assert result["kinds"] == {"c": verify.MIN_JUDGED, "pi": pi, "rc": verify.MIN_JUDGED}
    if not passed:
        assert result["reason"] == (f"pi {pi} judged points, at least {verify.MIN_JUDGED} "
                                    "needed of each kind")


def test_gate_counts_far_end_figures():
    listed = mixed()
    (result,) = verify.gate(records(0.1, listed), listed)
    assert result["listed"] == (2 + 4 + 4) * verify.MIN_JUDGED
    assert result["figures"] == result["listed"]


def test_gate_missing_far_figure():
    listed = mixed()
    first_pi = next(p.label for p in listed if p.load.kind == "pi")
    kept = [r for r in records(0.1, listed)
            if (r["point"], r["node"], r["figure"]) != (first_pi, "far", "delay")]
    (result,) = verify.gate(kept, listed)
    figures = (2 + 4 + 4) * verify.MIN_JUDGED
    assert result["passed"] is False
    assert result["reason"] == f"{figures - 1} of {figures} figures"


def test_gate_ignores_other_kinds():
    listed = mixed(pi=1, rc=1)
    spoiled = records(0.1, listed)
    for item in spoiled:
        if item["load_kind"] != "c":
            item["ratio"] = 5.0
    (result,) = verify.gate(spoiled, listed, kinds=LUMPED)
    assert result["passed"] is True
    assert result["kinds"] == {"c": verify.MIN_JUDGED}
    assert (result["figures"], result["listed"]) == (FIGURES, FIGURES)


# ==========================================================================
# Error percentages
# ==========================================================================

@pytest.mark.parametrize("direct, ours, percent, error", [
    (100e-12, 104e-12, 4.0, 4e-12),
    (-20e-12, -19e-12, 5.0, 1e-12),          # model later than a negative direct delay
    (-20e-12, -21e-12, -5.0, -1e-12),
    (0.0, 1.5e-12, math.nan, 1.5e-12),
])
def test_compare_zero_and_negative_direct(monkeypatch, direct, ours, percent, error):
    point = points(1)[0]
    point.direct = {("pin", "delay"): direct, ("pin", "slew"): 50e-12}
    model = {"vdd": 1.8}
    fixed = SimpleNamespace(pin=SimpleNamespace(delay=ours, slew=50e-12), far=None)
    monkeypatch.setattr(verify.calculator, "load_delay", lambda *arguments: fixed)
    delay, slew = verify.compare([point], {(point.cell, point.corner): model})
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
    delay = point.slew + 2e-12 * point.load.total_capacitance / 1e-15
    point.direct = {("pin", "delay"): delay, ("pin", "slew"): 2 * delay}
    return point


def test_liberty_lookup_exact():
    listed = [measured(p) for p in points()]
    lookups = verify.liberty_compare(listed, lookup_tables())
    assert len(lookups) == FIGURES
    assert all(item["ratio"] < 1e-6 and item["source"] == "liberty" for item in lookups)
    (result,) = verify.gate(lookups, listed, kinds=LUMPED)
    assert result["passed"] is True


def test_liberty_lookup_off_grid_in_both_axes_and_last_interval():
    # Corners all differ; 550 ps and 55 fF lie in the last interval of both axes
    table = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 13.0]]) * 1e-12
    point = measured(points(1)[0])
    point.slew, point.load = 550e-12, parse_load("c:55f")
    point.direct = {("pin", "delay"): 0.25 * (5 + 8 + 9 + 13) * 1e-12, ("pin", "slew"): 1e-9}
    tables = lookup_tables()
    held = tables["tt_025C_1v80"][("aldric__inv_2", "A", "Y")]
    held["cell_rise"] = (SLEWS, LOADS, table)
    held["rise_transition"] = (SLEWS, LOADS, np.full((3, 3), 1e-9))
    delay, slew = verify.liberty_compare([point], tables)
    assert delay["model"] == pytest.approx(point.direct[("pin", "delay")], rel=1e-9)
    assert slew["model"] == pytest.approx(1e-9)


@pytest.mark.parametrize("scale, passed", [(1.049, True), (1.051, False)])
def test_liberty_lookup_bound(scale, passed):
    listed = [measured(p) for p in points()]
    skewed = (SLEWS[:, None] + 2e-12 * LOADS[None, :] / 1e-15) * scale
    (result,) = verify.gate(verify.liberty_compare(listed, lookup_tables(cell_rise=skewed)),
                            listed, kinds=LUMPED)
    assert result["passed"] is passed
    assert result["worst"]["figure"] == "delay" and result["worst"]["edge"] == "rise"


def test_liberty_lookup_skips_left_out_edge():
    listed = [measured(p) for p in points()]
    left = {("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80")}
    lookups = verify.liberty_compare(listed, lookup_tables(edges=("rise",)), left)
    assert {item["edge"] for item in lookups} == {"rise"}
    (result,) = verify.gate(lookups, listed, left, LUMPED)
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
        assert point.load.total_capacitance > 0, point.label
    for name in {p.corner for p in loaded}:
        assert sum(p.corner == name for p in loaded) >= 8, name
    assert [p.label for p in loaded] == [f"p{i + 1:03d}" for i in range(len(loaded))]

    # judged points of every kind
    left = {(e.cell, e.arc, e.edge, e.corner) for e in pending.left_edges()}
    judged = Counter((p.arc_class, p.corner, p.load.kind) for p in loaded
                     if verify.edge_key(p) not in left)
    for arc_class, corner in {(p.arc_class, p.corner) for p in loaded}:
        for kind in ("c", "pi", "rc"):
            key = (arc_class, corner, kind)
            assert judged[key] >= verify.MIN_JUDGED, key

    # pi and RC ranges
    for point in loaded:
        load = point.load
        if load.kind == "c":
            continue
        if load.kind == "rc":
            assert 2 <= load.segments <= 20, point.label
        assert 10 <= load.resistance <= 5e3, point.label
        # Round before comparing, because 300f parses to a shade above 300e-15.
        assert 1 <= round(load.total_capacitance * 1e15, 9) <= 300, point.label


ENTRY = """[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 41
load    = "c:7.3f"
"""


@pytest.mark.parametrize("text, message", [
    (ENTRY.replace("slew_ps = 41\n", ""), "point 2 is malformed: 'slew_ps'"),
    (ENTRY.replace("slew_ps = 41", 'slew_ps = "fast"'), "point 2 is malformed"),
    (ENTRY.replace("edge    = \"rise\"", "edge    = \"up\""), "point 2 has edge 'up'"),
    (ENTRY.replace("[[point]]", "[[point]"), "points.toml"),
    (ENTRY.replace("= 41", "= = 41"), "points.toml"),
    (ENTRY.replace('"c:7.3f"', '"pi:1f,-3,2f"'),
     "point 2 is malformed: load 'pi:1f,-3,2f': R '-3' is not a resistance"),
    (ENTRY.replace('load    = "c:7.3f"\n', ""), "point 2 is malformed: 'load'"),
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
# Summaries
# ==========================================================================

@pytest.mark.parametrize("values, median", [
    ([1.0, 2.0, 4.0], 2.0),
    ([1.0, 2.0, 4.0, 8.0], 3.0),
    ([1.0, math.nan, 2.0, 4.0], 2.0),
    ([-6.0, 1.0, 3.0], 3.0),
    ([-8.0, 1.0, 2.0, 4.0], 3.0),
])
@pytest.mark.parametrize("order", [1, -1])
def test_median_error(values, median, order):
    assert verify.median_error([{"error_pct": value} for value in values[::order]]) == median


@pytest.mark.parametrize("values", [[], [math.nan, math.nan]])
def test_median_error_nothing_to_take(values):
    with pytest.raises(VerifyError, match="no figures for a median"):
        verify.median_error([{"error_pct": value} for value in values])


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_by_total_capacitance(order):
    # Pin capacitance alone would make the ladder the lightest load.
    listed = [one_point("c:20f", "p001"), one_point("pi:15f,1k,10f", "p002"),
              one_point("rc:4,1k,20f,10f", "p003")]
    found = verify.extremes(listed[::order])
    light, heavy = found[("tt_025C_1v80", "aldric__inv_2")]
    assert (light.label, heavy.label) == ("p001", "p003")
    assert len(found) == 1


@pytest.mark.parametrize("value, position", [
    (-0.1, 0), (0.0, 1), (4.9, 1), (5.0, 2), (9.9, 2), (10.0, 3), (12.0, 3),
])
def test_histogram_bin(value, position):
    counts = verify.histogram([value], (0, 5, 10))
    assert counts == [int(index == position) for index in range(4)]


def test_histogram_counts():
    values = [-7.0, -0.5, 0.0, 0.5, 2.0, 6.0, 30.0]
    counts = verify.histogram(values)
    assert len(counts) == len(verify.HISTOGRAM_EDGES) + 1
    assert sum(counts) == len(values)

    # below -6, [-1, 0), [0, 1), [2, 3) and +6 up
    assert (counts[0], counts[6], counts[7], counts[9], counts[-1]) == (1, 1, 2, 1, 2)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_histogram_not_finite(value):
    with pytest.raises(VerifyError, match="not finite"):
        verify.histogram([1.0, value])


def test_histogram_text():
    text = verify.histogram_text("title", {"delay": [1.0, 2.0, 7.0], "slew": [-1.0]},
                                 (0, 5, 10))
    bins = [line for line in text.splitlines() if " | " in line]
    assert len(bins) == 2 * 4
    assert "delay error, 3 figures" in text and "slew error, 1 figures" in text
    assert bins[1].split() == ["+0", "to", "+5", "%", "|", "##", "2"]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_per_group(order):
    listed = [one_point("c:20f", "p001"), one_point("c:30f", "p002", edge="fall"),
              one_point("pi:2f,1k,30f", "p003")]
    found = records([0.3, 0.2, 0.6, 0.1, 0.4, 0.1, 0.9, 0.2], listed)
    rows = verify.summary(found[::order], set())
    assert [(r["load_kind"], r["figure"], r["figures"], r["worst"]["point"],
             r["worst"]["node"], r["worst"]["ratio"]) for r in rows] == [
        ("c", "delay", 2, "p002", "pin", 0.6),
        ("c", "slew", 2, "p001", "pin", 0.2),
        ("pi", "delay", 2, "p003", "far", 0.9),
        ("pi", "slew", 2, "p003", "far", 0.2),
    ]


def test_summary_leaves_out_edges():
    listed = [one_point("c:20f", "p001"), one_point("c:30f", "p002", edge="fall")]
    excluded = {("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80")}
    rows = verify.summary(records([0.3, 0.2, 0.6, 0.1], listed), excluded)
    assert [(r["figure"], r["figures"], r["worst"]["point"]) for r in rows] == \
        [("delay", 1, "p001"), ("slew", 1, "p001")]


RUN = {"commit": "0123456789ab", "command": "aldric verify", "corners": ["tt_025C_1v80"],
       "seed": 1}
MODELS = {("aldric__inv_2", "tt_025C_1v80"): {"arcs": {"A-Y": {"rfix": 1234.0}}}}


def test_separability_report():
    listed = [one_point("c:20f", "p001"), one_point("pi:2f,1k,30f", "p002")]
    text = verify.separability_report(listed, records(0.1, listed), MODELS, RUN)
    rows = [line for line in text.splitlines() if line.startswith("| tt_025C_1v80 ")]
    assert [row.split(" | ")[2:4] for row in rows] == [["lightest", "p001"],
                                                       ["heaviest", "p002"]]
    assert all(" | 1234 | " in row for row in rows)
    assert rows[0].endswith(" | none | yes |")


def test_separability_report_without_figures():
    listed = [one_point("c:20f", "p001"), one_point("pi:2f,1k,30f", "p002")]
    with pytest.raises(VerifyError, match="no figures for point p001"):
        verify.separability_report(listed, records(0.1, listed[1:]), MODELS, RUN)


def test_separability_report_without_pin_slew():
    listed = [one_point("c:20f", "p001"), one_point("pi:2f,1k,30f", "p002")]
    kept = [r for r in records(0.1, listed) if (r["point"], r["figure"]) != ("p001", "slew")]
    with pytest.raises(VerifyError, match="no figures for point p001"):
        verify.separability_report(listed, kept, MODELS, RUN)


# ==========================================================================
# Direct runs
# ==========================================================================

def direct_line(label, node="pin", run=1, final=1.8, steps=812, delay="5e-11"):
    return (f"point {label} run={run} node={node} delay={delay} slew=4e-11 final={final} "
            f"stop=4e-10 steps={steps}")


def test_parse_direct():
    wire, lumped = one_point("pi:2f,1k,30f", "p001"), one_point("c:20f", "p002")
    log = "\n".join(["Circuit: * ALDRIC direct runs", direct_line("p001"),
                     direct_line("p001", "far", delay="6e-11"), direct_line("p002")])
    verify.parse_direct(log, [wire, lumped], 1.8)
    assert wire.direct == {("pin", "delay"): 5e-11, ("pin", "slew"): 4e-11,
                           ("far", "delay"): 6e-11, ("far", "slew"): 4e-11}
    assert lumped.direct == {("pin", "delay"): 5e-11, ("pin", "slew"): 4e-11}
    assert wire.steps == lumped.steps == 812


def test_parse_direct_counts_every_run():
    wire = one_point("pi:2f,1k,30f", "p001")
    log = "\n".join([direct_line("p001", steps=812), direct_line("p001", "far", 2, steps=300)])
    verify.parse_direct(log, [wire], 1.8)
    assert wire.steps == 1112


@pytest.mark.parametrize("lines, message", [
    ([direct_line("p001", delay="abc"), direct_line("p001", "far")], "unparsed direct-run line"),
    ([direct_line("p001").replace(" slew=4e-11", ""), direct_line("p001", "far")],
     "unparsed direct-run line"),
    ([direct_line("p001", node="mid")], "unparsed direct-run line"),
    ([direct_line("p001").replace(" run=1", "")], "unparsed direct-run line"),
    ([direct_line("p001", steps="many"), direct_line("p001", "far")], "unparsed direct-run line"),
    ([direct_line("p001").replace(" steps=812", ""), direct_line("p001", "far")],
     "unparsed direct-run line"),
    ([direct_line("p002"), direct_line("p002", "far")], "gave no figure for point p001"),
    ([direct_line("p001")], "gave no far-end figure for point p001"),
    ([direct_line("p001", "far")], "gave no figure for point p001"),
    ([direct_line("p001"), direct_line("p001"), direct_line("p001", "far")],
     "gave two pin figures for point p001"),
    ([direct_line("p001", final=1.78), direct_line("p001", "far")],
     "did not settle at the pin \\(final 1.7800 V\\)"),
    ([direct_line("p001"), direct_line("p001", "far", final=1.78)],
     "did not settle at the far end \\(final 1.7800 V\\)"),
    ([direct_line("p001", final="nan"), direct_line("p001", "far")], "did not settle"),
])
def test_parse_direct_refused(lines, message):
    with pytest.raises(VerifyError, match=message):
        verify.parse_direct("\n".join(lines), [one_point("pi:2f,1k,30f", "p001")], 1.8)


def test_parse_direct_far_end_of_lumped_load_refused():
    log = "\n".join([direct_line("p001"), direct_line("p001", "far")])
    with pytest.raises(VerifyError, match="whose load has no far end"):
        verify.parse_direct(log, [one_point("c:20f", "p001")], 1.8)


@pytest.mark.parametrize("spec, params", [
    ("c:7.3f", dict(cnear=7.3e-15, nseg=0, rseg=1.0, cseg=0.0, crecv=0.0)),
    ("pi:5f,1k,20f", dict(cnear=5e-15, nseg=1, rseg=1000.0, cseg=20e-15, crecv=0.0)),
    ("rc:20,1k,200f,5f", dict(cnear=0.0, nseg=20, rseg=50.0, cseg=10e-15, crecv=5e-15)),
])
def test_load_params(spec, params):
    # abs=0, as the default 1e-12 would pass any capacitance in farads
    assert verify.load_params(parse_load(spec)) == pytest.approx(params, rel=1e-9, abs=0)


def test_direct_deck_ladder():
    listed = [one_point("c:7.3f", "p001"), one_point("rc:20,1k,200f,5f", "p002", edge="fall")]
    lines = verify.direct_deck(listed).splitlines()
    segments = [line for line in lines if line.startswith("R")]
    assert len(segments) == 20
    assert segments[0].startswith("R1_d0 out_d0 w1_d0 ")
    assert segments[-1].startswith("R20_d0 w19_d0 far_d0 ")
    assert [line for line in lines if line.startswith("alterparam nseg_")] == \
        ["alterparam nseg_d0 = 0", "alterparam nseg_d0 = 20"]


def test_direct_deck_step_rule():
    listed = [one_point("c:7.3f", "p001")]
    deck = verify.direct_deck(listed, step=lambda slew, multi_stage: 1.25e-12)
    assert deck.count("  tran 1.25e-12 $stop 0 1.25e-12\n") == 1
    (stops,) = [line.split()[2:] for line in deck.splitlines() if line.startswith("foreach stop")]
    assert len(stops) == verify.DIRECT_DOUBLINGS + 1
    assert "tmax" not in deck


@pytest.mark.ngspice
def test_direct_run_at_load_limit(tmp_path):
    # The heaviest lumped load that a load specification accepts must settle
    point = Point("aldric__inv_2", "A-Y", "rise", "tt_025C_1v80", 60e-12, parse_load("c:100p"),
                  label="p001")
    verify.run_direct([point], tmp_path, workers=1)
    assert 1e-7 < point.direct[("pin", "delay")] < 5e-6
    assert point.steps > point.direct[("pin", "delay")] / max_step(point.slew)


# ==========================================================================
# Session timing of the benchmark
# ==========================================================================

def session_log(points, elapsed_line):
    lines = ["Circuit: * ALDRIC direct runs"]
    lines += [direct_line(p.label, final=1.8 if p.edge == "rise" else 0) for p in points]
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


def test_write_histograms(tmp_path):
    listed = points() + points(corner="ss_125C_1v60")
    written = verify.write_histograms(records(0.1, listed), set(), tmp_path, RUN)

    names = sorted(path.name for path in written)
    assert names == sorted(f"histogram_single-stage_inverting_{corner}.{suffix}"
                           for corner in ("ss_125C_1v60", "tt_025C_1v80")
                           for suffix in ("png", "txt"))
    for path in written:
        if path.suffix == ".png":
            assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        else:
            assert f"delay error, {verify.MIN_JUDGED} figures" in path.read_text()


# ==========================================================================
# Points beyond max_capacitance
# ==========================================================================

LIMITS = {"tt_025C_1v80": {("aldric__inv_2", "Y"): 100e-15}}


@pytest.mark.parametrize("slew_ps, load, outside", [
    (10, "c:1f", False),
    (1000, "c:100f", False),
    (2, "c:5f", False),
    (4000, "c:5f", False),
    (500, "c:0.4f", False),
    (500, "c:100.01f", True),
    (2600, "c:288f", True),
    (1000, "pi:1f,1k,200f", False),
])
def test_beyond_max_capacitance(slew_ps, load, outside):
    point = Point("aldric__inv_2", "A-Y", "rise", "tt_025C_1v80", slew_ps * 1e-12,
                  parse_load(load), label="p001")
    found = verify.beyond_max_capacitance([point], lookup_tables(), LIMITS)
    assert [p.label for p in found] == (["p001"] if outside else [])


def test_beyond_max_capacitance_leaves_out_left_edge():
    point = Point("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80", 2e-9, parse_load("c:500f"),
                  label="p001")
    left = {("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80")}
    assert verify.beyond_max_capacitance([point], lookup_tables(edges=("rise",)), LIMITS,
                                         left) == []


@pytest.mark.parametrize("limits, message", [
    ({}, "no written library for corner tt_025C_1v80"),
    ({"tt_025C_1v80": {("aldric__inv_2", "A"): 1e-13}}, "gives aldric__inv_2 pin Y no "
                                                          "max_capacitance"),
])
def test_beyond_max_capacitance_refused(limits, message):
    point = Point("aldric__inv_2", "A-Y", "rise", "tt_025C_1v80", 2e-9, parse_load("c:5f"),
                  label="p001")
    with pytest.raises(VerifyError, match=message):
        verify.beyond_max_capacitance([point], lookup_tables(), limits)


# ==========================================================================
# Worst picks over several arc classes
# ==========================================================================

def class_points(cell, arc):
    return [Point(cell, arc, ("rise", "fall")[index % 2], "tt_025C_1v80", (41 + index) * 1e-12,
                  parse_load(f"c:{7.3 + index:g}f"), label=f"{cell[-6:]}{index:03d}")
            for index in range(verify.MIN_JUDGED)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gate_worst_per_class_either_order(order):
    inverter = class_points("aldric__inv_2", "A-Y")
    stack = class_points("aldric__nand2_4", "B-Y")
    figures = [records([0.2] * 15 + [0.7], inverter), records([0.9] + [0.1] * 15, stack)]
    listed = [inverter, stack]
    results = verify.gate(figures[order[0]] + figures[order[1]],
                          listed[order[0]] + listed[order[1]], kinds=("c",))
    worst = {r["arc_class"]: r["worst"]["ratio"] for r in results}
    assert worst == {"single-stage inverting": 0.7, "two-input stack": 0.9}
    assert all(r["passed"] for r in results)


# ==========================================================================
# Order of the direct sessions
# ==========================================================================

@pytest.mark.parametrize("first, second", [
    ([1500], [10, 10, 10]),
    ([10, 10, 10], [1500]),
])
def test_session_order_longest_first(first, second):
    # Three 10 ps ramps at 0.2 ps hold about 3550 steps, one 1.5 ns ramp at 3 ps about 910
    def group(slews, label):
        return [one_point("c:5f", f"{label}{index}", slew=slew * 1e-12)
                for index, slew in enumerate(slews)]
    groups = {("aldric__inv_2", "A-Y", "a"): group(first, "a"),
              ("aldric__inv_2", "A-Y", "b"): group(second, "b")}
    fast = "a" if first == [10, 10, 10] else "b"
    assert verify.session_order(groups)[0][2] == fast


def test_session_order_multi_stage_weighs_more():
    groups = {("aldric__inv_2", "A-Y", "a"): [one_point("c:5f", "a1", slew=1.5e-9)],
              ("aldric__buf_16", "A-X", "b"): [Point("aldric__buf_16", "A-X", "rise",
                                                     "tt_025C_1v80", 1.5e-9,
                                                     parse_load("c:5f"), label="b1")]}
    assert [key[0] for key in verify.session_order(groups)] == ["aldric__buf_16",
                                                                 "aldric__inv_2"]
