# ==========================================================================
# test_pending.py  left-out edges in the pending list and the gate
# ==========================================================================

import json

import pytest

from aldric import outputs, verify
from aldric.cells import ROOT
from aldric.loads import parse_load
from aldric.pending import LeftEdge, PendingError, left_edges, rows, unlisted

KEY = ("aldric__inv_2", "A-Y", "fall", "tt_025C_1v80")


def record(point, edge, ratio, figure="delay"):
    return {"point": point, "cell": "aldric__inv_2", "arc": "A-Y", "edge": edge,
            "corner": "tt_025C_1v80", "arc_class": "single-stage inverting",
            "load_kind": "c", "node": "pin", "figure": figure, "direct": 1e-10, "model": 1e-10, "error": 0.0,
            "error_pct": 0.0, "ratio": ratio}


# Pending list
def test_left_rows_parse(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# list\nleft:arc:aldric__inv_2/A-Y/fall/tt_025C_1v80   worst -16 %\n"
                    "plan:load:pi   not built yet\n")
    assert left_edges(path) == {LeftEdge(*KEY)}
    assert set(rows(path)) == {"left:arc:aldric__inv_2/A-Y/fall/tt_025C_1v80", "plan:load:pi"}


@pytest.mark.parametrize("text", ["left:arc:aldric__inv_2/A-Y/fall   reason\n",
                                  "left:arc:aldric__inv_2/A-Y/sideways/tt_025C_1v80  reason\n",
                                  "plan:load:pi\n",
                                  "plan:load:pi  one\nplan:load:pi  two\n"])
def test_garbled_rows_fail(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(PendingError):
        left_edges(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        rows(tmp_path / "pending")


# Left-out edges in the gate
def test_left_edge_is_out_of_the_gate():
    count = verify.MIN_JUDGED
    points = [verify.Point("aldric__inv_2", "A-Y", edge, KEY[3], 1e-10, parse_load("c:1f"),
                           label=f"p{index:03d}")
              for index, edge in enumerate(["fall"] + ["rise"] * count, 1)]
    records = [record("p001", "fall", 3.0), record("p001", "fall", 0.1, "slew")]
    for index in range(2, count + 2):
        records += [record(f"p{index:03d}", "rise", 0.5), record(f"p{index:03d}", "rise", 0.4,
                                                                 "slew")]
    assert not verify.gate(records, points, kinds=("c",))[0]["passed"]
    (result,) = verify.gate(records, points, {KEY}, kinds=("c",))
    assert result["passed"] is True and result["figures"] == 2 * count


@pytest.mark.parametrize("ratios, passed", [((3.0, 0.2), False), ((0.2, 3.0), False),
                                            ((0.9, 0.2), True)])
def test_left_status_in_both_orders(ratios, passed):
    records = [record("p001", "fall", ratios[0]), record("p002", "fall", ratios[1], "slew")]
    (entry,) = verify.left_status(records, {KEY})
    assert entry["passed"] is passed


def test_left_edge_without_points():
    (entry,) = verify.left_status([record("p001", "rise", 3.0)], {KEY})
    assert entry["passed"] is None and "no unseen point" in entry["reason"]


# Edges the characterisation leaves out by their residue
def left_record(edge="fall"):
    key = LeftEdge(KEY[0], KEY[1], edge, KEY[3]).key
    return {"cell": KEY[0], "arc": KEY[1], "edge": edge, "corner": KEY[3],
            "row": f"{key}   left out of the library, cell_{edge} residue 3.000 ps"}


def test_left_record_missing_from_the_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("left:arc:aldric__inv_2/A-Y/fall/tt_025C_1v80   left out\n")
    assert unlisted([left_record("fall")], path) == []
    assert unlisted([left_record("fall"), left_record("rise")], path) == \
        [left_record("rise")["row"]]


@pytest.mark.parametrize("record", [{"cell": KEY[0], "arc": KEY[1], "edge": "fall"}, "row"])
def test_garbled_left_record_fails(tmp_path, record):
    path = tmp_path / "pending"
    path.write_text("plan:load:pi   not built yet\n")
    with pytest.raises(PendingError, match="record 1 is garbled"):
        unlisted([record], path)


@pytest.mark.build
def test_edges_left_out_by_their_residue_are_listed():
    folder = outputs.check_set(ROOT / "build")
    path = folder / "reports" / outputs.RESIDUES
    left = json.loads(path.read_text())["left"]
    missing = unlisted(left)
    assert not missing, "signoff/pending lacks the rows:\n" + "\n".join(missing)
