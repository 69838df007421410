# ==========================================================================
# test_audit.py  table audit: selection, listed entries, gate, one direct run
# ==========================================================================

import json
import math
import re
import subprocess

import numpy as np
import pytest

from aldric import audit, liberty, verify
from aldric.audit import AuditError, Entry
from aldric.capture import ramp_time
from aldric.cells import ROOT, cell as find_cell
from aldric.corners import corner as find_corner, device_models
from aldric.spice import ngspice

PS, FF = 1e-12, 1e-15
CELL = "aldric__inv_2"
KEY = (CELL, "A", "Y")
CORNER = "tt_025C_1v80"
INDEX_1 = np.array([10, 80, 122, 500]) * PS
INDEX_2 = np.array([0.5, 1, 2, 4, 8, 16]) * FF


def synthetic(index_2=INDEX_2, names=("cell_rise", "rise_transition")):
    values = np.add.outer(INDEX_1 / PS, index_2 / FF) * PS
    return {KEY: {name: (INDEX_1, index_2, values) for name in names}}


def chosen(entries):
    return {(round(e.slew / PS), round(e.load / FF, 3)) for e in entries}


# ==========================================================================
# Region
# ==========================================================================

def test_region_takes_slow_inputs_into_light_loads():
    entries, skipped = audit.select(CORNER, synthetic(), {CELL: 1.0 * FF}, [], left=set())
    assert chosen(entries) == {(slew, load) for slew in (122, 500) for load in (0.5, 1, 2, 4)}
    assert all(set(e.tables) == {"cell_rise", "rise_transition"} for e in entries)
    assert all(e.edge == "rise" and e.arc == "A-Y" for e in entries)
    assert not skipped
    entry = next(e for e in entries if round(e.slew / PS) == 500 and round(e.load / FF) == 4)
    assert entry.tables["cell_rise"] == pytest.approx(504 * PS)


def test_region_keeps_first_three_columns():
    entries, _ = audit.select(CORNER, synthetic(), {CELL: 0.01 * FF}, [], left=set())
    assert chosen(entries) == {(slew, load) for slew in (122, 500) for load in (0.5, 1, 2)}


def test_region_of_a_left_out_edge_in_the_library_fails():
    with pytest.raises(AuditError, match="signoff/pending leaves out"):
        audit.select(CORNER, synthetic(), {CELL: 1.0 * FF}, [],
                     left={(CELL, "A-Y", "rise", CORNER)})


# ==========================================================================
# Listed entries
# ==========================================================================

def entry_text(cell=CELL, table="cell_rise", corner=CORNER, slew_ps=80, load_index=-1, drop=()):
    fields = dict(cell=f'"{cell}"', table=f'"{table}"', corner=f'"{corner}"',
                  slew_ps=slew_ps, load_index=load_index)
    return "[[entry]]\n" + "".join(f"{k} = {v}\n" for k, v in fields.items() if k not in drop)


def listed(tmp_path, *texts):
    path = tmp_path / "entries.toml"
    path.write_text("\n".join(texts))
    return audit.load_entries(path)


def test_listed_entry_with_negative_load_index(tmp_path):
    items = listed(tmp_path, entry_text(slew_ps=10, load_index=-1),
                   entry_text(table="rise_transition", slew_ps=80, load_index=-3))
    entries, _ = audit.select(CORNER, synthetic(), {CELL: 1.0 * FF}, items, left=set())
    by_place = {(round(e.slew / PS), round(e.load / FF, 3)): e for e in entries}
    assert by_place[(10, 16)].tables.keys() == {"cell_rise"}
    assert by_place[(10, 16)].origins == {"listed 1"}
    assert by_place[(80, 4)].tables.keys() == {"rise_transition"}
    assert len(entries) == 8 + 2


def test_listed_entry_in_the_region_runs_once(tmp_path):
    items = listed(tmp_path, entry_text(slew_ps=500, load_index=0))
    entries, _ = audit.select(CORNER, synthetic(), {CELL: 1.0 * FF}, items, left=set())
    assert len(entries) == 8
    entry = next(e for e in entries if round(e.slew / PS) == 500 and e.load == INDEX_2[0])
    assert entry.origins == {"region", "listed 1"}


@pytest.mark.parametrize("text, message", [
    (entry_text(slew_ps=81), r"entry 1 .*slew 81 ps is not in index_1"),
    (entry_text(load_index=6), r"entry 1 .*load_index 6 is outside index_2"),
    (entry_text(load_index=-7), r"entry 1 .*load_index -7 is outside index_2"),
    (entry_text(table="cell_fall"), r"entry 1 .*lacks cell_fall .*no pending row leaves out"),
])
def test_listed_entry_off_the_table_fails(tmp_path, text, message):
    items = listed(tmp_path, text)
    with pytest.raises(AuditError, match=message):
        audit.select(CORNER, synthetic(), {CELL: 1.0 * FF}, items, left=set())


def test_listed_entry_of_a_left_out_edge_is_skipped(tmp_path):
    items = listed(tmp_path, entry_text(table="cell_fall"))
    entries, skipped = audit.select(CORNER, synthetic(), {CELL: 1.0 * FF}, items,
                                    left={(CELL, "A-Y", "fall", CORNER)})
    assert skipped == items and len(entries) == 8


def test_listed_entry_of_another_cell_missing_from_the_library_fails(tmp_path):
    items = listed(tmp_path, entry_text(cell="aldric__inv_8"))
    with pytest.raises(AuditError, match="lacks cell_rise of aldric__inv_8"):
        audit.select(CORNER, synthetic(), {CELL: 1.0 * FF}, items, left=set())


@pytest.mark.parametrize("second, message", [
    (entry_text(drop=("slew_ps",)), "entry 2 lacks slew_ps"),
    (entry_text(table="cell_rize"), "entry 2 names table 'cell_rize'"),
    (entry_text(cell="nokit__inv_1"), "entry 2: unknown cell 'nokit__inv_1'"),
    (entry_text(corner="ff_000C_1v95"), "entry 2: unknown corner"),
    (entry_text(load_index=1.5), "entry 2: load_index 1.5 is not an integer"),
    (entry_text(slew_ps='"80"'), "entry 2: slew_ps '80' is not a positive number"),
    (entry_text() + "lod_index = 2\n", "entry 2 has unknown key"),
])
def test_malformed_entry_fails(tmp_path, second, message):
    with pytest.raises(AuditError, match=re.escape(message)):
        listed(tmp_path, entry_text(), second)


def test_listed_file_holds_the_planned_entries():
    items = audit.load_entries()
    inverters = [(c, "A-Y") for c in ("aldric__inv_2", "aldric__inv_8")]
    nand = [("aldric__nand2_4", arc) for arc in ("A-Y", "B-Y")] + [("aldric__buf_16", "A-X")]
    corners = ("tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ss_125C_1v60")
    assert len(items) == (2 + 2 + 1) * 4 * 4 * 16 + 4 * 12 + 2
    heavy = [i for i in items if i.load_index < 0]
    assert {(i.cell, i.arc or ("A-X" if i.cell == "aldric__buf_16" else "A-Y"), i.corner,
             i.table) for i in heavy} == {
        (c, a, k, t) for c, a in inverters + nand for k in corners for t in liberty.TABLE_NAMES}
    assert {round(i.slew / PS) for i in heavy} == {10, 23, 35, 53, 80, 122, 282, 990}
    light = [(i.cell, i.table, i.corner, round(i.slew / PS), i.load_index)
             for i in items if i.load_index >= 0]
    assert len(light) == len(set(light)) == 50
    assert (CELL, "cell_rise", CORNER, 1500, 0) in light
    assert (CELL, "rise_transition", CORNER, 282, 0) in light


# ==========================================================================
# Gate
# ==========================================================================

def record(ratio, direct=100 * PS, table="cell_rise"):
    written = direct * (1 + ratio * verify.BOUND_PCT / 100)
    item = {"label": "e0001", "cell": CELL, "arc": "A-Y", "edge": "rise", "corner": CORNER,
            "table": table, "slew": 500 * PS, "load": 1 * FF, "written": written,
            "direct": direct, "error": written - direct,
            "error_pct": verify.error_percent(written, direct),
            "ratio": verify.error_ratio(written, direct), "origins": ["region"], "problem": ""}
    # The gate judges the ratio; set it exactly, so that 1.0 is on the bound.
    assert item["ratio"] == pytest.approx(ratio)
    item["ratio"] = ratio
    return item


@pytest.mark.parametrize("order", [(0.3, 0.9), (0.9, 0.3)])
def test_gate_picks_the_worst_ratio(order):
    records = [record(ratio, table=name) for ratio, name in zip(order, ("cell_rise", "rise_transition"))]
    result = audit.gate(records)
    assert result["worst"]["ratio"] == pytest.approx(0.9)
    assert result["passed"] and result["count"] == 2


@pytest.mark.parametrize("ratio, passes", [(1.001, False), (1.0, True)])
def test_gate_bound(ratio, passes):
    result = audit.gate([record(0.2), record(ratio)])
    assert result["worst"]["ratio"] == pytest.approx(ratio)
    assert result["passed"] is passes


def test_gate_on_nothing_fails():
    result = audit.gate([])
    assert not result["passed"] and result["reason"] == "no entries audited"


def one_entry():
    return Entry(CELL, "A-Y", "rise", CORNER, 500 * PS, 1 * FF,
                 tables={"cell_rise": 100 * PS, "rise_transition": 120 * PS})


LINE = "point e0001 run=1 node=pin delay={delay} slew=1.2e-10 final=1.8 stop=3e-09 steps=6020\n"


@pytest.mark.parametrize("log, problem", [
    ("Circuit: direct\nngspice-45 done\n", "gave no figure for point e0001"),
    ("Circuit: direct\n" + LINE.format(delay="nan"), ""),
])
def test_missing_direct_figure_fails(tmp_path, monkeypatch, log, problem):
    monkeypatch.setattr(audit, "run_deck", lambda deck, folder, name: log)
    entries = [one_entry()]
    audit.run(entries, tmp_path)
    records = audit.compare(entries)
    assert len(records) == 2
    assert problem in records[0]["problem"]
    result = audit.gate(records + [record(0.1)])
    assert not result["passed"]
    assert "no finite direct figure" in result["reason"]
    text = audit.report(records, result, {"commit": "x", "command": "aldric audit",
                                          "corners": [CORNER], "seed": 1})
    assert "without a direct figure" in text and "The audit FAILED" in text


def test_parse_direct_raising_fails(tmp_path, monkeypatch):
    def broken(log, points, vdd):
        raise verify.VerifyError("direct run of point e0001 did not settle")
    monkeypatch.setattr(audit, "run_deck", lambda deck, folder, name: "log")
    monkeypatch.setattr(verify, "parse_direct", broken)
    entries = [one_entry()]
    audit.run(entries, tmp_path)
    result = audit.gate(audit.compare(entries))
    assert not result["passed"] and "did not settle" in result["reason"]


def test_report_layout():
    records = [record(0.4), record(0.7, table="rise_transition")]
    result = audit.gate(records)
    run = {"commit": "abc", "command": "aldric audit", "corners": [CORNER], "seed": 1}
    lines = audit.report(records, result, run).splitlines()
    assert lines[0] == ("Regenerated by `python -m aldric audit --report reports/table_audit.md`;"
                        " run commit abc, command 'aldric audit', corners tt_025C_1v80, seed 1.")
    assert "# Table audit" in lines
    assert sum(line.startswith(f"| {CELL} |") for line in lines) == 2
    assert "The audit passed" in lines[-1]


# ==========================================================================
# Residue centres
# ==========================================================================

RUN = {"commit": "abc", "command": "aldric characterise", "corners": [CORNER], "seed": 1}

# Corners that all differ and a lookup that no plane through them gives
CURVED = np.array([[(i + 1) ** 2 * 10 + (j + 1) ** 3 + 7 * i * j for j in range(6)]
                   for i in range(4)], dtype=float) * PS


def curved(names=("cell_rise", "rise_transition")):
    return {KEY: {name: (INDEX_1, INDEX_2, CURVED) for name in names}}


def place(slew_ps, load_ff):
    return {"table": "cell_rise", "slew": slew_ps * PS, "load": load_ff * FF, "value": 50 * PS,
            "residue": 1 * PS, "allowance": 2 * PS, "ratio": 0.5}


def residue_record(table="cell_rise", load=(500, 12), slew=(101, 2), **change):
    return {"cell": CELL, "arc": "A-Y", "corner": CORNER, "table": table, "points": 6,
            "load": place(*load), "slew": place(*slew), "centre": place(311, 12), **change}


def both_records(**change):
    return [residue_record(**{"centre": place(45, 3), **change}),
            residue_record("rise_transition", (80, 1.5), (311, 16))]


def test_residue_lookups_by_hand():
    entries = audit.residue_entries(CORNER, curved(), both_records())
    by_place = {(round(e.slew / PS, 3), round(e.load / FF, 3)): e for e in entries}
    assert set(by_place) == {(311, 12), (101, 1.5), (101, 3), (45, 1.5), (45, 3)}
    assert all(e.edge == "rise" and e.arc == "A-Y" for e in entries)

    # cell_rise load residue on the last row, last load interval: one cell,
    # whose corners are 271, 376, 369 and 481 ps
    assert by_place[(311, 12)].tables["cell_rise"] == pytest.approx(374.25 * PS)
    # cell_rise slew residue on the 2 fF column: the cells on both sides
    assert by_place[(101, 1.5)].tables["cell_rise"] == pytest.approx(98.25 * PS)
    assert by_place[(101, 3)].tables["cell_rise"] == pytest.approx(136.75 * PS)
    assert set(by_place[(101, 3)].tables) == {"cell_rise"}
    # rise_transition load residue on the 80 ps row, the rows on both sides
    assert by_place[(45, 1.5)].tables["rise_transition"] == pytest.approx(47.75 * PS)
    assert by_place[(101, 1.5)].tables["rise_transition"] == pytest.approx(98.25 * PS)
    # rise_transition slew residue on the last column, in the last cell
    assert by_place[(311, 12)].tables["rise_transition"] == pytest.approx(374.25 * PS)

    # cell_rise residue halfway in both axes, its own cell of corners 37, 74,
    # 81 and 125 ps
    assert by_place[(45, 3)].tables["cell_rise"] == pytest.approx(79.25 * PS)
    assert by_place[(45, 3)].origins == {"centre residue"}

    assert by_place[(311, 12)].origins == {"load residue", "slew residue", "centre residue"}
    assert by_place[(101, 3)].origins == {"slew residue"}
    assert by_place[(45, 1.5)].origins == {"load residue"}


def test_residue_lookups_join_the_grid_entries():
    region, _ = audit.select(CORNER, curved(), {CELL: 1.0 * FF}, [], left=set())
    entries = audit.merge(region, audit.residue_entries(CORNER, curved(), both_records()))
    assert len(entries) == len(region) + 5
    assert len({e.key for e in entries}) == len(entries)


@pytest.mark.parametrize("records, message", [
    ([residue_record()], "lacks aldric__inv_2 A-Y rise_transition"),
    (both_records() + [residue_record("cell_fall")], "does not hold: aldric__inv_2 A-Y cell_fall"),
    (both_records() + [residue_record()], "names twice aldric__inv_2 A-Y cell_rise"),
    (both_records(points=7), "gives 7 loads, the library 6"),
    (both_records(load=(500, 11)), "not halfway between two index values"),
    (both_records(slew=(100, 2)), "not halfway between two index values"),
    (both_records(load=(499, 12)), "not an index value"),
])
def test_stale_residue_records_fail(records, message):
    with pytest.raises(AuditError, match=re.escape(message)):
        audit.residue_entries(CORNER, curved(), records)


def test_residue_records_of_another_corner_are_not_this_corners():
    other = [dict(r, corner="ss_125C_1v60") for r in both_records()]
    with pytest.raises(AuditError, match="lacks"):
        audit.residue_entries(CORNER, curved(), other)


def residue_file(tmp_path, data):
    path = tmp_path / "table_residues.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_residue_file_read(tmp_path):
    path = residue_file(tmp_path, {"run": RUN, "tables": both_records(), "left": []})
    assert audit.load_residues(path, RUN) == both_records()


@pytest.mark.parametrize("data, message", [
    ('{"run": ', "residue file garbled"),
    ({"run": RUN, "tables": []}, "no list of tables"),
    ({"run": RUN}, "no list of tables"),
    ({"run": dict(RUN, commit="def"), "tables": both_records()}, "not of the run"),
    ({"run": RUN, "tables": [residue_record(), 3]}, "table 2 is not a mapping"),
    ({"run": RUN, "tables": [{k: v for k, v in residue_record().items() if k != "slew"}]},
     "table 1 lacks slew"),
    ({"run": RUN, "tables": [residue_record(table="cell_rize")]}, "names table 'cell_rize'"),
    ({"run": RUN, "tables": [residue_record(points=True)]}, "is not a load count"),
    ({"run": RUN, "tables": [residue_record(cell="nokit__inv_1")]}, "unknown cell"),
    ({"run": RUN, "tables": [dict(residue_record(), load=dict(place(500, 12), slew=math.nan))]},
     "load residue is garbled"),
    ({"run": RUN, "tables": [dict(residue_record(), slew=dict(place(101, 2), ratio="0.5"))]},
     "slew residue is garbled"),
])
def test_garbled_residue_file_fails(tmp_path, data, message):
    with pytest.raises(AuditError, match=re.escape(message)):
        audit.load_residues(residue_file(tmp_path, data), RUN)


def test_missing_residue_file_fails(tmp_path):
    with pytest.raises(AuditError, match="residue file missing"):
        audit.load_residues(tmp_path / "table_residues.json", RUN)


@pytest.mark.parametrize("ratios, passes", [((0.4, 1.001), False), ((1.001, 0.4), False),
                                            ((0.4, 1.0), True)])
def test_residue_centre_miss_fails_the_gate(ratios, passes):
    grid, centre = record(ratios[0]), record(ratios[1], table="rise_transition")
    centre["origins"] = ["load residue"]
    result = audit.gate([grid, centre])
    assert result["passed"] is passes
    text = audit.report([grid, centre], result, RUN)
    assert "## Residue centres" in text
    rows = text.split("## Residue centres")[1]
    assert f"| {CELL} | A-Y | {CORNER} | rise_transition | 1 |" in rows
    if not passes and ratios[1] > ratios[0]:
        assert "lookup at the load residue centre" in result["reason"]


# ==========================================================================
# One direct run against an independent deck (ngspice)
# ==========================================================================

INDEPENDENT = """* independent inverter run
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option reltol=1e-5
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VPB vpb 0 {vdd}
VNB vnb 0 0
VA a 0 PWL(0 {vdd} 50p {vdd} {end:.6g} 0)
X1 a vgnd vnb vpb vpwr y aldric__inv_2
CL y 0 {load:.6g}
.tran 0.05p {stop:.6g} 0 0.05p
.meas tran tin when v(a)={half} fall=1
.meas tran tout when v(y)={half} rise=1
.end
"""


@pytest.mark.ngspice
@pytest.mark.build
def test_one_entry_against_an_independent_deck(tmp_path):
    tables = liberty.read_tables(ROOT / "build/lib/aldric" / f"{CORNER}.lib")
    index_1, index_2, values = tables[KEY]["cell_rise"]
    i = int(np.argmin(np.abs(index_1 - 282 * PS)))
    slew, load = float(index_1[i]), float(index_2[2])
    assert slew == pytest.approx(282 * PS)
    entry = Entry(CELL, "A-Y", "rise", CORNER, slew, load,
                  tables={"cell_rise": float(values[i][2])})
    audit.run([entry], tmp_path / "audit")
    (item,) = audit.compare([entry])
    assert math.isfinite(item["direct"]) and item["direct"] > 0

    vdd = find_corner(CORNER).vdd
    ramp = slew / 0.6
    assert ramp == pytest.approx(ramp_time(slew))
    deck = tmp_path / "independent.sp"
    deck.write_text(INDEPENDENT.format(models=device_models(), netlist=find_cell(CELL).schematic,
                                       vdd=vdd, end=50e-12 + ramp, load=load, half=vdd / 2,
                                       stop=50e-12 + ramp + 1e-9))
    done = subprocess.run([ngspice(), "-n", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^(tin|tout)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert set(found) == {"tin", "tout"}, done.stdout
    delay = float(found["tout"]) - float(found["tin"])
    assert item["direct"] == pytest.approx(delay, rel=0.005)
