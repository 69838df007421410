# ==========================================================================
# test_liberty.py  kit header, table lookup, grid rule and writer
# ==========================================================================

import re
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin, select_timing_group

from aldric import liberty
from aldric.corners import corner, kit_liberty
from aldric.liberty import LibertyError

FLOOR = liberty.ABSOLUTE_FLOOR

SLEWS = np.array([0.02e-9, 0.1e-9, 0.4e-9, 1.0e-9])
LOAD_MIN = 1e-15
LOAD_MAX = 100e-15


# ==========================================================================
# Kit header
# ==========================================================================

def kit_header_text():
    lines = []
    with open(kit_liberty(corner("tt_025C_1v80")), encoding="ascii") as stream:
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


def kit_copy(tmp_path, old, new):
    text = kit_header_text()
    assert old in text
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new, 1) + '    cell ("x") {\n    }\n}\n')
    return path


def test_header_typical_corner():
    header = liberty.read_kit_header(corner("tt_025C_1v80"))

    assert header["source"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["nearest"] is False
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert header["voltage_unit"] == "1V"
    assert header["current_unit"] == "1mA"
    assert header["pulling_resistance_unit"] == "1kohm"
    assert header["leakage_power_unit"] == "1nW"
    assert header["input_threshold_pct_rise"] == 50.0
    assert header["output_threshold_pct_fall"] == 50.0
    assert header["slew_lower_threshold_pct_rise"] == 20.0
    assert header["slew_upper_threshold_pct_fall"] == 80.0
    assert header["slew_derate_from_library"] == 1.0


def test_header_nearest_corner():
    header = liberty.read_kit_header(corner("ss_125C_1v60"))

    assert header["source"] == "sky130_fd_sc_hd__ss_100C_1v60"
    assert header["nearest"] is True
    assert header["slew_lower_threshold_pct_fall"] == 20.0


def test_header_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match="absent.lib.*not found"):
        liberty.read_kit_header(corner("tt_025C_1v80"), path=path)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";',               'time_unit "1ns";',   "does not parse"),
    ("    operating_conditions (",       "    operating_conditions (( {", "does not parse"),
    ("slew_derate_from_library",         "slew_derate_wrong",  "no slew_derate_from_library"),
    ("input_threshold_pct_fall",         "input_threshold_x",  "no input_threshold_pct_fall"),
    ('time_unit : "1ns";',               'time_unit : "1ps";', "time_unit is 1ps"),
    ('capacitive_load_unit(1.0000000000, "pf")',
     'capacitive_load_unit(1.0000000000, "ff")',               "capacitive_load_unit"),
    ('current_unit : "1mA";',            'current_unit : "1uA";', "current_unit"),
    ("slew_upper_threshold_pct_rise :  80.00000000",
     "slew_upper_threshold_pct_rise : 10.0",                   "slew thresholds for rise"),
    ('library ("sky130_fd_sc_hd__tt_025C_1v80")',
     'library ("nokit__tt_025C_1v80")',                        "nokit__tt_025C_1v80"),
])
def test_header_garbled(tmp_path, old, new, message):
    path = kit_copy(tmp_path, old, new)
    with pytest.raises(LibertyError, match=message) as caught:
        liberty.read_kit_header(corner("tt_025C_1v80"), path=path)
    assert "kit.lib" in str(caught.value)


def test_header_without_cells(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_header_text() + "}\n")
    with pytest.raises(LibertyError, match="no cell group"):
        liberty.read_kit_header(corner("tt_025C_1v80"), path=path)


def test_header_from_another_corner():
    header = liberty.read_kit_header(corner("tt_025C_1v80"))
    with pytest.raises(LibertyError, match="ss_100C_1v60"):
        liberty.check_header(header, corner("ss_125C_1v60"))


# ==========================================================================
# Table lookup
# ==========================================================================

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0,  2.0,  4.0],
          [3.0,  5.0,  9.0],
          [6.0, 11.0, 23.0]]


@pytest.mark.parametrize("x, y, expected", [
    (1.5,  15.0,  2.75),      # first cell, both axes off the grid
    (3.0,  30.0, 12.0),       # last cell, both axes off the grid
    (1.25, 35.0,  4.625),     # first slew interval, last load interval
    (3.5,  12.0,  6.1),       # last slew interval, first load interval
    (2.0,  25.0,  6.0),       # on a slew node, off the load grid
    (5.0,  50.0, 38.0),       # beyond both upper edges
    (0.5,   5.0, -0.25),      # below both lower edges
])
def test_bilinear_off_grid(x, y, expected):
    assert liberty.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, abs=1e-12)


def test_bilinear_on_grid():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert liberty.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == VALUES[i][j]


def test_bilinear_grid_matches_points():
    xs = [0.5, 1.5, 3.0, 5.0]
    ys = [5.0, 15.0, 35.0]
    table = liberty.bilinear_grid(INDEX_1, INDEX_2, VALUES, xs, ys)

    assert table.shape == (4, 3)
    for i, x in enumerate(xs):
        for j, y in enumerate(ys):
            assert table[i, j] == pytest.approx(liberty.bilinear(INDEX_1, INDEX_2, VALUES, x, y))


@pytest.mark.parametrize("index_1, index_2, values", [
    ([1.0, 2.0], INDEX_2, VALUES),
    ([1.0, 4.0, 2.0], INDEX_2, VALUES),
    (INDEX_1, [10.0, 10.0, 40.0], VALUES),
    (INDEX_1, [10.0, float("nan"), 40.0], VALUES),
])
def test_bilinear_bad_table(index_1, index_2, values):
    with pytest.raises(LibertyError):
        liberty.bilinear(index_1, index_2, values, 1.5, 15.0)


# ==========================================================================
# Grid rule
# ==========================================================================

def start_loads(points=7):
    return np.geomspace(LOAD_MIN, LOAD_MAX, points)


def is_among(load, loads):
    return bool(np.any(np.isclose(load, loads, rtol=1e-12, atol=0.0)))


def kink_calculator(kinks, base=2e-12, points=7):
    # Each kink is a tent (table, load interval, centre residue) that peaks one
    # third of the way into a starting interval. Every split leaves the peak
    # one third from an end, so the centre residue halves with each point.
    loads = start_loads(points)

    def evaluate(slews, points):
        s, c = np.meshgrid(slews, points, indexing="ij")
        tables = {name: base + 0.01 * s for name in liberty.TABLE_NAMES}
        for name, interval, residue in kinks:
            low, high = loads[interval], loads[interval + 1]
            peak = low + (high - low) / 3.0
            tent = np.interp(c, [low, peak, high], [0.0, residue / 0.75, 0.0])
            tables[name] = tables[name] + tent
        return tables

    return evaluate


def smooth_calculator(slews, loads):
    s, c = np.meshgrid(slews, loads, indexing="ij")
    return {"cell_rise":       12e-12 + 0.22 * s + 3.1e3 * c + 4e-13 * np.sqrt(c / 1e-15),
            "rise_transition": 18e-12 + 0.08 * s + 6.4e3 * c,
            "cell_fall":       9e-12 + 0.17 * s + 2.2e3 * c + 2e-13 * np.sqrt(c / 1e-15),
            "fall_transition": 11e-12 + 0.07 * s + 4.1e3 * c}


def slew_curved_calculator(slews, loads):
    """Linear in load and curved in slew, so load points cannot lower its residue."""
    s, c = np.meshgrid(slews, loads, indexing="ij")
    bend = 40e-12 * np.sin(np.pi * s / SLEWS[-1])
    return {"cell_rise": 12e-12 + 3.1e3 * c + bend, "rise_transition": 18e-12 + 6.4e3 * c,
            "cell_fall": 9e-12 + 2.2e3 * c + bend, "fall_transition": 11e-12 + 4.1e3 * c}


def test_grid_slew_residue_leaves_load_axis_alone():
    grid = liberty.refine_load_axis(slew_curved_calculator, SLEWS, LOAD_MIN, LOAD_MAX)
    assert len(grid.loads) == 7
    assert grid.slew_worst is None


def bound(value):
    return np.maximum(0.05 * np.abs(value), 2e-12)


def quadratic_in_slew(rise_gain, fall_gain):
    # A value of k s^2 misses the chord between slews a and b by k (b - a)^2 / 4
    def evaluate(slews, loads):
        s, c = np.meshgrid(slews, loads, indexing="ij")
        return {"cell_rise": 1e-12 + rise_gain * s ** 2 + 0 * c,
                "cell_fall": 1e-12 + fall_gain * s ** 2 + 0 * c}
    return evaluate


@pytest.mark.parametrize("rise_gain, fall_gain, table", [
    (3e-12 * 4 / 0.36e-18, 1.5e-12 * 4 / 0.36e-18, "cell_rise"),
    (1.5e-12 * 4 / 0.36e-18, 3e-12 * 4 / 0.36e-18, "cell_fall"),
])
def test_grid_slew_residue_by_hand(rise_gain, fall_gain, table):
    grid = liberty.refine_load_axis(quadratic_in_slew(rise_gain, fall_gain), SLEWS, LOAD_MIN,
                                    LOAD_MAX, bound=bound)
    worst = grid.slew_worst
    assert worst.table == table
    assert worst.slew == pytest.approx(0.7e-9)
    assert worst.residue == pytest.approx(3e-12, rel=1e-6)
    # 1 ps plus k (0.7 ns)^2 is 17.3 ps, so the 2 ps floor is the allowance
    assert worst.allowance == pytest.approx(2e-12)
    assert worst.ratio == pytest.approx(1.5, rel=1e-6)
    assert len(grid.loads) == 7


def test_grid_smooth_converges():
    grid = liberty.refine_load_axis(smooth_calculator, SLEWS, LOAD_MIN, LOAD_MAX)

    assert grid.converged
    assert len(grid.loads) == 7
    assert grid.loads[0] == pytest.approx(LOAD_MIN)
    assert grid.loads[-1] == pytest.approx(LOAD_MAX)
    assert set(grid.tables) == set(liberty.TABLE_NAMES)
    for table in grid.tables.values():
        assert table.shape == (len(SLEWS), len(grid.loads))
    assert grid.worst.ratio <= 1.0


def test_grid_zero_crossing_uses_floor():
    loads = start_loads()
    slew_row = SLEWS[-1]
    load_centre = 0.5 * (loads[-2] + loads[-1])
    width = loads[-1] - loads[-2]
    curvature = 4 * 0.3e-12 / width ** 2
    slope = 3e3
    slew_gain = (slope * load_centre + curvature * load_centre ** 2) / slew_row

    def evaluate(slews, points):
        s, c = np.meshgrid(slews, points, indexing="ij")
        return {"cell_rise": slope * c - slew_gain * s + curvature * c ** 2}

    grid = liberty.refine_load_axis(evaluate, SLEWS, LOAD_MIN, LOAD_MAX)

    assert grid.converged
    assert len(grid.loads) == 7
    assert grid.worst.slew == pytest.approx(slew_row)
    assert grid.worst.load == pytest.approx(load_centre)
    assert abs(grid.worst.value) < 1e-15
    assert grid.worst.residue == pytest.approx(0.3e-12, rel=1e-6)
    assert grid.worst.residue > liberty.RELATIVE_TOLERANCE * abs(grid.worst.value)
    assert grid.worst.allowance == FLOOR


def test_grid_stops_at_cap():
    # Six splits from 15 points are needed, which would give 21
    kink = kink_calculator([("cell_rise", 2, 32 * 1.6 * FLOOR)], points=15)
    grid = liberty.refine_load_axis(kink, SLEWS, LOAD_MIN, LOAD_MAX, start_points=15)
    loads = start_loads(15)

    assert liberty.LOAD_CAP == 20
    assert not grid.converged
    assert len(grid.loads) == 20
    assert grid.worst.table == "cell_rise"
    assert grid.worst.ratio == pytest.approx(1.6, rel=1e-6)
    assert grid.worst.residue == pytest.approx(1.6 * FLOOR, rel=1e-6)
    assert loads[2] < grid.worst.load < loads[3]
    added = [load for load in grid.loads if not is_among(load, loads)]
    assert len(added) == 5
    assert all(loads[2] < load < loads[3] for load in added)
    assert grid.tables["cell_rise"].shape == (len(SLEWS), 20)

    wider = liberty.refine_load_axis(kink, SLEWS, LOAD_MIN, LOAD_MAX, start_points=15, cap=21)
    assert wider.converged
    assert len(wider.loads) == 21


def test_grid_converges_at_cap():
    # Five splits from 15 points are needed, which gives exactly 20
    kink = kink_calculator([("cell_fall", 2, 32 * 0.8 * FLOOR)], points=15)
    grid = liberty.refine_load_axis(kink, SLEWS, LOAD_MIN, LOAD_MAX, start_points=15)

    assert grid.converged
    assert len(grid.loads) == 20
    assert grid.worst.ratio == pytest.approx(0.8, rel=1e-6)

    narrower = liberty.refine_load_axis(kink, SLEWS, LOAD_MIN, LOAD_MAX, start_points=15,
                                        cap=19)
    assert not narrower.converged


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_grid_splits_worst_interval(first, second):
    kinks = [("cell_fall", 1, first * FLOOR), ("cell_fall", 4, second * FLOOR)]
    grid = liberty.refine_load_axis(kink_calculator(kinks), SLEWS, LOAD_MIN, LOAD_MAX, cap=8)
    loads = start_loads()
    split, other = (4, 1) if second > first else (1, 4)

    assert not grid.converged
    assert len(grid.loads) == 8
    assert is_among(0.5 * (loads[split] + loads[split + 1]), grid.loads)
    assert grid.worst.load == pytest.approx(0.5 * (loads[other] + loads[other + 1]))
    assert grid.worst.ratio == pytest.approx(min(first, second), rel=1e-6)


@pytest.mark.parametrize("large_interval, small_interval", [(1, 4), (4, 1)])
def test_grid_worst_is_relative_to_allowance(large_interval, small_interval):
    # A 15 ps residue on a 1 ns delay is 1.5 allowances, which is less than
    # a 1 ps residue against the 0.5 ps floor.
    slew_evaluate = kink_calculator([("cell_fall", small_interval, 1e-12)])
    delay_evaluate = kink_calculator([("cell_rise", large_interval, 15e-12)], base=1e-9)

    def evaluate(slews, points):
        return {"cell_rise": delay_evaluate(slews, points)["cell_rise"],
                "cell_fall": slew_evaluate(slews, points)["cell_fall"]}

    grid = liberty.refine_load_axis(evaluate, SLEWS, LOAD_MIN, LOAD_MAX, cap=7)
    loads = start_loads()

    assert not grid.converged
    assert grid.worst.table == "cell_fall"
    assert grid.worst.residue == pytest.approx(1e-12, rel=1e-6)
    assert grid.worst.load == pytest.approx(0.5 * (loads[small_interval]
                                                   + loads[small_interval + 1]))
    assert grid.worst.ratio == pytest.approx(2.0, rel=1e-6)


def bad_value(value):
    def evaluate(slews, loads):
        table = smooth_calculator(slews, loads)["cell_rise"]
        table[-1, -1] = value
        return {"cell_rise": table}
    return evaluate


@pytest.mark.parametrize("evaluate, slews, load_min, load_max, options", [
    (smooth_calculator, SLEWS, LOAD_MAX, LOAD_MIN, {}),
    (smooth_calculator, SLEWS, LOAD_MIN, LOAD_MIN, {}),
    (smooth_calculator, SLEWS[:1], LOAD_MIN, LOAD_MAX, {}),
    (smooth_calculator, SLEWS[::-1], LOAD_MIN, LOAD_MAX, {}),
    (smooth_calculator, SLEWS, LOAD_MIN, LOAD_MAX, {"start_points": 1}),
    (smooth_calculator, SLEWS, LOAD_MIN, LOAD_MAX, {"start_points": 21}),
    (smooth_calculator, SLEWS, 0.0, LOAD_MAX, {}),
    (bad_value(float("nan")), SLEWS, LOAD_MIN, LOAD_MAX, {}),
    (bad_value(float("inf")), SLEWS, LOAD_MIN, LOAD_MAX, {}),
    (lambda slews, loads: {}, SLEWS, LOAD_MIN, LOAD_MAX, {}),
    (lambda slews, loads: {"cell_rise": np.zeros((2, 2))}, SLEWS, LOAD_MIN, LOAD_MAX, {}),
    (lambda slews, loads: {"cell_rice": np.zeros((len(slews), len(loads)))},
     SLEWS, LOAD_MIN, LOAD_MAX, {}),
])
def test_grid_bad_arguments(evaluate, slews, load_min, load_max, options):
    with pytest.raises(LibertyError):
        liberty.refine_load_axis(evaluate, slews, load_min, load_max, **options)


# ==========================================================================
# Writer
# ==========================================================================

INVERTER_SLEWS = np.array([0.01e-9, 0.08e-9, 0.35e-9, 1.5e-9])
INVERTER_LOADS = np.array([0.5e-15, 2e-15, 8e-15, 30e-15, 120e-15])


def inverter_tables(slews, loads):
    s, c = np.meshgrid(slews, loads, indexing="ij")
    return {"cell_rise":       14e-12 + 0.31 * s + 4.2e3 * c + 1.3e12 * s * c,
            "rise_transition": 21e-12 + 0.05 * s + 7.5e3 * c + 0.4e12 * s * c,
            "cell_fall":       -8e-12 + 0.12 * s + 2.9e3 * c + 0.9e12 * s * c,
            "fall_transition": 16e-12 + 0.04 * s + 5.1e3 * c + 0.3e12 * s * c}


def nand_tables(slews, loads, skew):
    tables = inverter_tables(slews, loads)
    return {name: table * skew for name, table in tables.items()}


def sample_cells():
    nand_slews = np.array([0.02e-9, 0.3e-9, 1.2e-9])
    nand_loads = np.array([1e-15, 10e-15, 60e-15])
    inverter = {
        "name": "aldric__inv_2", "area": 3.7536,
        "inputs": [{"name": "A", "rise_capacitance": 2.3e-15, "fall_capacitance": 2.2e-15}],
        "outputs": [{"name": "Y", "function": "!A", "max_capacitance": 1.2e-13}],
        "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                  "timing_type": "combinational",
                  "index_1": INVERTER_SLEWS, "index_2": INVERTER_LOADS,
                  "tables": inverter_tables(INVERTER_SLEWS, INVERTER_LOADS),
                  "comment": "worst centre 0.42 of allowance"}]}
    nand = {
        "name": "aldric__nand2_1", "area": 3.7536,
        "inputs": [{"name": "A", "rise_capacitance": 2.4e-15, "fall_capacitance": 2.3e-15},
                   {"name": "B", "rise_capacitance": 2.5e-15, "fall_capacitance": 2.2e-15}],
        "outputs": [{"name": "Y", "function": "!(A&B)", "max_capacitance": 7.5e-14}],
        "arcs": [{"related_pin": pin, "pin": "Y", "timing_sense": "negative_unate",
                  "timing_type": "combinational",
                  "index_1": nand_slews, "index_2": nand_loads,
                  "tables": nand_tables(nand_slews, nand_loads, skew)}
                 for pin, skew in (("A", 1.1), ("B", 1.3))]}
    return [inverter, nand]


def write_sample(path, name="ss_125C_1v60", cells=None):
    c = corner(name)
    header = liberty.read_kit_header(c)
    return liberty.write_liberty(path, f"aldric_{name}", c, header,
                                 cells if cells is not None else sample_cells(), "run-0042")


def test_round_trip(tmp_path):
    path = write_sample(tmp_path / "aldric.lib")
    library = parse_liberty(path.read_text())

    assert library.args[0] == "aldric_ss_125C_1v60"
    assert library["time_unit"] == "1ns"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["slew_lower_threshold_pct_rise"] == 20.0
    assert library["nom_temperature"] == 125.0
    assert library["nom_voltage"] == 1.6
    assert library.get_group("operating_conditions").args[0] == "ss_125C_1v60"
    rails = {str(rail): float(volts) for rail, volts in library.get_attributes("voltage_map")}
    assert rails == {'"VPWR"': 1.6, '"VGND"': 0.0, '"VPB"': 1.6, '"VNB"': 0.0}
    templates = sorted(str(group.args[0]) for group in library.get_groups("lu_table_template"))
    assert templates == ['"delay_template_3x3"', '"delay_template_4x5"']

    cell = select_cell(library, "aldric__inv_2")
    assert cell["area"] == pytest.approx(3.7536)
    assert {str(group["pg_type"]) for group in cell.get_groups("pg_pin")} == \
        {"primary_power", "primary_ground", "nwell", "pwell"}
    pin = select_pin(cell, "A")
    assert pin["capacitance"] == pytest.approx(0.00225, abs=1e-9)
    assert pin["rise_capacitance"] == pytest.approx(0.0023, abs=1e-9)
    output = select_pin(cell, "Y")
    assert output["function"] == "!A"
    assert output["max_capacitance"] == pytest.approx(0.12, abs=1e-9)

    timing = select_timing_group(output, "A")
    assert str(timing["timing_sense"]) == "negative_unate"
    expected = inverter_tables(INVERTER_SLEWS, INVERTER_LOADS)
    for name in liberty.TABLE_NAMES:
        table = timing.get_group(name)
        assert table.get_array("index_1").ravel() == pytest.approx(INVERTER_SLEWS * 1e9, abs=1e-9)
        assert table.get_array("index_2").ravel() == pytest.approx(INVERTER_LOADS * 1e12,
                                                                   abs=1e-11)
        assert table.get_array("values") == pytest.approx(expected[name] * 1e9, abs=6e-7)
    assert timing.get_group("cell_fall").get_array("values")[0, 0] < 0.0

    nand = select_pin(select_cell(library, "aldric__nand2_1"), "Y")
    assert len(nand.get_groups("timing")) == 2


def test_header_comments(tmp_path):
    nearest = write_sample(tmp_path / "ss.lib").read_text()
    typical = write_sample(tmp_path / "tt.lib", name="tt_025C_1v80").read_text()

    assert "run-0042" in nearest
    assert "sky130_fd_sc_hd__ss_100C_1v60" in nearest
    assert "nearest kit corner ss_100C_1v60" in nearest
    assert "sky130_fd_sc_hd__tt_025C_1v80" in typical
    assert "nearest" not in typical


def spoil(change):
    cells = sample_cells()
    change(cells[0], cells[0]["arcs"][0])
    return cells


BAD_CELLS = {
    "short table":      lambda cell, arc: arc["tables"].update(
                            cell_rise=arc["tables"]["cell_rise"][:, :-1]),
    "index not rising": lambda cell, arc: arc.update(
                            index_2=INVERTER_LOADS[[0, 2, 1, 3, 4]]),
    "repeated index":   lambda cell, arc: arc.update(
                            index_1=INVERTER_SLEWS[[0, 1, 1, 3]]),
    "nan value":        lambda cell, arc: arc["tables"]["fall_transition"].__setitem__(
                            (1, 2), float("nan")),
    "inf index":        lambda cell, arc: arc.update(
                            index_1=np.append(INVERTER_SLEWS[:-1], np.inf)),
    "missing table":    lambda cell, arc: arc["tables"].pop("rise_transition"),
    "missing sense":    lambda cell, arc: arc.pop("timing_sense"),
    "missing function": lambda cell, arc: cell["outputs"][0].pop("function"),
    "missing area":     lambda cell, arc: cell.pop("area"),
    "unknown pin":      lambda cell, arc: arc.update(related_pin="B"),
    "negative slew":    lambda cell, arc: arc["tables"]["rise_transition"].__setitem__(
                            (0, 0), -1e-12),
}


@pytest.mark.parametrize("fault", sorted(BAD_CELLS))
def test_bad_table_leaves_no_file(tmp_path, fault):
    path = tmp_path / "aldric.lib"
    with pytest.raises(LibertyError):
        write_sample(path, cells=spoil(BAD_CELLS[fault]))
    assert list(tmp_path.iterdir()) == []


def test_bad_table_keeps_old_file(tmp_path):
    path = write_sample(tmp_path / "aldric.lib")
    before = path.read_bytes()
    with pytest.raises(LibertyError, match="shape"):
        write_sample(path, cells=spoil(BAD_CELLS["short table"]))

    assert path.read_bytes() == before
    assert list(tmp_path.iterdir()) == [path]


def test_header_from_wrong_corner(tmp_path):
    header = liberty.read_kit_header(corner("tt_025C_1v80"))
    with pytest.raises(LibertyError, match="ss_100C_1v60"):
        liberty.write_liberty(tmp_path / "aldric.lib", "aldric_ss_125C_1v60",
                              corner("ss_125C_1v60"), header, sample_cells(), "run-0042")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("run_id", ["", "run */ 7", "run\n7"])
def test_bad_run_identifier(tmp_path, run_id):
    c = corner("tt_025C_1v80")
    with pytest.raises(LibertyError, match="run identifier"):
        liberty.write_liberty(tmp_path / "aldric.lib", "aldric_tt", c,
                              liberty.read_kit_header(c), sample_cells(), run_id)


# ==========================================================================
# Reading written tables and the OpenSTA lookup
# ==========================================================================

def test_read_tables_round_trip(tmp_path):
    path = write_sample(tmp_path / "aldric.lib")
    tables = liberty.read_tables(path)

    assert set(tables) == {("aldric__inv_2", "A", "Y"), ("aldric__nand2_1", "A", "Y"),
                           ("aldric__nand2_1", "B", "Y")}
    expected = inverter_tables(INVERTER_SLEWS, INVERTER_LOADS)
    for name in liberty.TABLE_NAMES:
        index_1, index_2, values = tables[("aldric__inv_2", "A", "Y")][name]
        assert index_1 == pytest.approx(INVERTER_SLEWS, rel=1e-6)
        assert index_2 == pytest.approx(INVERTER_LOADS, rel=1e-6)
        assert values == pytest.approx(expected[name], abs=6e-16)


def test_read_tables_left_out_edge(tmp_path):
    cells = sample_cells()
    arc = cells[0]["arcs"][0]
    arc["tables"] = {name: table for name, table in arc["tables"].items() if "fall" not in name}
    path = write_sample(tmp_path / "aldric.lib", cells=cells)

    assert set(liberty.read_tables(path)[("aldric__inv_2", "A", "Y")]) == \
        {"cell_rise", "rise_transition"}


@pytest.mark.parametrize("reader, old, new, message", [
    ("read_tables", 'time_unit', 'time_unit_x', "time_unit"),
    ("read_tables", 'capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "ff")',
     "capacitive_load_unit"),
    ("read_tables", "fall_transition (", "fall_slope (",
     "cell_fall and fall_transition must come together"),
    ("read_tables", 'values ("', 'values ("x, ', "garbled|does not parse"),
    ("read_tables", "library (", "library ((", "does not parse"),
    ("read_max_capacitance", "max_capacitance    : 0.12000000;",
     "max_capacitance : 0.00000000;", "is not above zero"),
    ("read_max_capacitance", "max_capacitance    : 0.12000000;", "max_capacitance : abc;",
     "max_capacitance"),
    ("read_max_capacitance", "max_capacitance    : 0.12000000;", "", "has no max_capacitance"),
])
def test_written_library_garbled(tmp_path, reader, old, new, message):
    path = write_sample(tmp_path / "aldric.lib")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=message):
        getattr(liberty, reader)(path)


def test_read_tables_missing(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.read_tables(tmp_path / "absent.lib")


def test_read_max_capacitance(tmp_path):
    path = write_sample(tmp_path / "aldric.lib")
    limits = liberty.read_max_capacitance(path)
    assert limits == {("aldric__inv_2", "Y"): pytest.approx(1.2e-13, rel=1e-9),
                      ("aldric__nand2_1", "Y"): pytest.approx(7.5e-14, rel=1e-9)}


def test_read_max_capacitance_missing(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.read_max_capacitance(tmp_path / "absent.lib")


@pytest.mark.parametrize("slew, load", [
    (0.2e-9, 5e-15),          # inside, off the grid in both axes
    (0.9e-9, 75e-15),         # last interval of both axes
    (0.005e-9, 150e-15),      # below the slew axis, beyond the load axis
])
def test_opensta_lookup_matches_bilinear(tmp_path, slew, load):
    path = write_sample(tmp_path / "aldric.lib")
    (tmp_path / "top.v").write_text(
        "module top (a, y);\n"
        "  input a;\n"
        "  output y;\n"
        "  aldric__inv_2 driver (.A(a), .Y(y));\n"
        "endmodule\n")
    (tmp_path / "lookup.tcl").write_text(
        f"read_liberty {path}\n"
        f"read_verilog {tmp_path / 'top.v'}\n"
        "link_design top\n"
        f"set_input_transition {slew * 1e9:.6f} [get_ports a]\n"
        f"set_load {load * 1e12:.6f} [get_ports y]\n"
        "report_dcalc -from driver/A -to driver/Y -digits 6\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                                     str(tmp_path / "lookup.tcl")],
                                    capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "Warning" not in result.stdout + result.stderr

    # Falling output first, then rising
    found = [float(value) for value in re.findall(r"Table value = (\S+)", result.stdout)]
    assert len(found) == 4
    tables = inverter_tables(INVERTER_SLEWS, INVERTER_LOADS)
    for name, value in zip(("cell_fall", "fall_transition", "cell_rise", "rise_transition"),
                           found):
        written = np.round(tables[name] * 1e9, 6)
        expected = liberty.bilinear(INVERTER_SLEWS * 1e9, INVERTER_LOADS * 1e12, written,
                                    slew * 1e9, load * 1e12)
        assert value == pytest.approx(expected, abs=2e-6)


def slew_row(ratio):
    return {"cell": "aldric__inv_2", "arc": "A-Y", "corner": "tt_025C_1v80",
            "slew_table": "cell_fall", "slew_at": 3.5e-9, "slew_load": 12.6e-15,
            "slew_residue": ratio * 2e-12, "slew_ratio": ratio}


@pytest.mark.parametrize("ratios, refused", [
    ([0.6, 1.0], False),
    ([1.0001, 0.6], True),
    ([0.6, 1.0001], True),
    ([0.6, float("nan")], True),
])
def test_slew_residue_check(ratios, refused):
    from aldric.characterise import CharacteriseError, slew_residue_check
    rows = [slew_row(ratio) for ratio in ratios]
    if refused:
        with pytest.raises(CharacteriseError, match="misses the 5 % or 2 ps bound"):
            slew_residue_check(rows)
    else:
        slew_residue_check(rows)


def test_bound_allowance():
    from aldric.characterise import bound_allowance
    assert bound_allowance(np.array([100e-12, 10e-12, -60e-12])) == \
        pytest.approx([5e-12, 2e-12, 3e-12], rel=1e-12)



def test_load_residue_against_bound_by_hand():
    # A value of k c^2 misses the chord between loads a and b by k (b - a)^2 / 4
    gain = 4e13

    def evaluate(slews, loads):
        s, c = np.meshgrid(slews, loads, indexing="ij")
        return {"cell_rise": 1e-12 + gain * c ** 2 + 0 * s}

    grid = liberty.refine_load_axis(evaluate, SLEWS, LOAD_MIN, LOAD_MAX, cap=7, bound=bound)
    width = np.diff(grid.loads)
    centre = 0.5 * (grid.loads[:-1] + grid.loads[1:])
    ratios = gain * width ** 2 / 4 / np.maximum(0.05 * (1e-12 + gain * centre ** 2), 2e-12)
    assert grid.load_bound_worst.ratio == pytest.approx(ratios.max(), rel=1e-6)
    assert grid.load_bound_worst.load == pytest.approx(centre[np.argmax(ratios)])


def bumped(slews, loads):
    """Linear in load between 1, 10 and 100 fF, plus a bump in each interval.

    The bump is 1.5 ps at 5.5 fF on about 20 ps, and 35 ps at 55 fF on about
    1 ns, so the grid rule ranks the heavy interval first (3.32 against 3.0)
    and the accuracy bound the light one (0.75 against 0.66).
    """
    c = np.asarray(loads) / 1e-15
    base = np.where(c <= 10, 20e-12 + 0.0 * c, 20e-12 + (c - 10) * 22.2e-12)
    light = np.where(c <= 10, 1.5e-12 * (c - 1) * (10 - c) / 4.5 ** 2, 0.0)
    heavy = np.where(c > 10, 35e-12 * (c - 10) * (100 - c) / 45 ** 2, 0.0)
    row = base + light + heavy
    return {"cell_rise": np.tile(row, (len(slews), 1))}


@pytest.mark.parametrize("with_bound, split", [(False, 55.0), (True, 5.5)])
def test_grid_split_by_bound(with_bound, split):
    grid = liberty.refine_load_axis(bumped, SLEWS, 1e-15, 100e-15, start_points=3, cap=4,
                                    bound=bound if with_bound else None)
    added = [load for load in grid.loads / 1e-15 if round(load, 6) not in (1.0, 10.0, 100.0)]
    assert added == [pytest.approx(split)]


# ==========================================================================
# Residues of each table and edges left out
# ==========================================================================

def load_tent(points, interval, height):
    """Zero at every starting load and height halfway across one starting interval."""
    loads = start_loads()
    low, high = loads[interval], loads[interval + 1]
    return np.interp(points, [low, 0.5 * (low + high), high], [0.0, height, 0.0])


def slew_tent(slews, interval, height):
    """Zero on every index_1 row and height halfway between two rows."""
    low, high = SLEWS[interval], SLEWS[interval + 1]
    return np.interp(slews, [low, 0.5 * (low + high), high], [0.0, height, 0.0])


@pytest.mark.parametrize("first, second", [(1.5, 3.0), (3.0, 1.5)])
def test_table_residues_pick_the_worst(first, second):
    # Every value stays under 40 ps, so the 2 ps floor is the allowance and
    # each tent height is its ratio times 2 ps
    def evaluate(slews, points):
        s, c = np.meshgrid(slews, points, indexing="ij")
        rise = 2e-12 + load_tent(c, 1, first * 2e-12) + load_tent(c, 4, second * 2e-12)
        fall = 2e-12 + slew_tent(s, 0, first * 2e-12) + slew_tent(s, 2, second * 2e-12) + 0 * c
        return {"cell_rise": rise, "cell_fall": fall}

    grid = liberty.refine_load_axis(evaluate, SLEWS, LOAD_MIN, LOAD_MAX, cap=7, bound=bound)
    loads = start_loads()
    rise, fall = grid.by_table["cell_rise"], grid.by_table["cell_fall"]
    interval = 4 if second > first else 1
    row = 2 if second > first else 0

    assert rise.load.ratio == pytest.approx(max(first, second), rel=1e-6)
    assert rise.load.load == pytest.approx(0.5 * (loads[interval] + loads[interval + 1]))
    assert rise.centre.ratio == pytest.approx(max(first, second), rel=1e-6)
    assert rise.slew.ratio == pytest.approx(0.0, abs=1e-9)
    assert fall.slew.ratio == pytest.approx(max(first, second), rel=1e-6)
    assert fall.slew.slew == pytest.approx(0.5 * (SLEWS[row] + SLEWS[row + 1]))
    assert fall.load.ratio == pytest.approx(0.0, abs=1e-9)
    assert grid.centre_worst.ratio == pytest.approx(max(first, second), rel=1e-6)


def edge_calculator(rise_jump, fall_delay_jump, fall_slew_jump, at=30e-15):
    # A step in load leaves half its height at the middle of the interval
    # that holds it, however often that interval is split
    def evaluate_for(edges):
        def evaluate(slews, points):
            s, c = np.meshgrid(slews, points, indexing="ij")
            step = (c > at).astype(float)
            found = {}
            if "rise" in edges:
                found["cell_rise"] = 10e-12 + 0.1 * s + 3e2 * c + rise_jump * step
                found["rise_transition"] = 12e-12 + 0.05 * s + 5e2 * c
            if "fall" in edges:
                found["cell_fall"] = 10e-12 + 0.1 * s + fall_delay_jump * step
                found["fall_transition"] = 12e-12 + 0.05 * s + fall_slew_jump * step
            return found
        return evaluate
    return evaluate_for


@pytest.mark.parametrize("delay_jump, slew_jump, table", [
    (20e-12, 10e-12, "cell_fall"),
    (10e-12, 20e-12, "fall_transition"),
    (4.0002e-12, 0.0, "cell_fall"),          # just past the 2 ps floor
])
def test_edge_over_the_bound_at_the_cap_is_left_out(delay_jump, slew_jump, table):
    from aldric.characterise import refine_edges
    grid, kept, dropped = refine_edges(edge_calculator(0.0, delay_jump, slew_jump),
                                       ("rise", "fall"), SLEWS, LOAD_MIN, LOAD_MAX)

    assert kept == ("rise",)
    assert set(grid.tables) == {"cell_rise", "rise_transition"}
    assert len(grid.loads) == 7 and grid.converged
    (record,) = dropped
    assert record["edge"] == "fall" and record["table"] == table
    assert record["points"] == liberty.LOAD_CAP
    assert record["ratio"] > 1.0
    assert record["residue"] == pytest.approx(max(delay_jump, slew_jump) / 2, rel=1e-6)


def test_edge_under_the_bound_at_the_cap_is_kept():
    from aldric.characterise import refine_edges
    grid, kept, dropped = refine_edges(edge_calculator(0.0, 3.9998e-12, 0.0),
                                       ("rise", "fall"), SLEWS, LOAD_MIN, LOAD_MAX)

    assert kept == ("rise", "fall") and not dropped
    assert len(grid.loads) == liberty.LOAD_CAP and not grid.converged
    assert grid.by_table["cell_fall"].load.ratio == pytest.approx(0.99995, rel=1e-6)


def test_edge_over_the_bound_between_rows_is_kept():
    # The slew residue fails the run on its own, so no row may leave the edge out
    from aldric.characterise import (CharacteriseError, edge_tables, refine_edges,
                                     slew_residue_check)
    curved = quadratic_in_slew(3e-12 * 4 / 0.36e-18, 0.0)

    def evaluate_for(edges):
        def evaluate(slews, points):
            found = curved(slews, points)
            return {name: found[f"cell_{edge}"] for edge in edges for name in edge_tables(edge)}
        return evaluate

    grid, kept, dropped = refine_edges(evaluate_for, ("rise", "fall"), SLEWS, LOAD_MIN,
                                       LOAD_MAX)
    assert kept == ("rise", "fall") and not dropped
    assert grid.by_table["cell_rise"].centre.ratio > 1.0
    rows = [{"cell": "aldric__inv_2", "arc": "A-Y", "corner": "tt_025C_1v80",
             "slew_table": grid.slew_worst.table, "slew_at": grid.slew_worst.slew,
             "slew_load": grid.slew_worst.load, "slew_residue": grid.slew_worst.residue,
             "slew_ratio": grid.slew_worst.ratio}]
    with pytest.raises(CharacteriseError, match="misses the 5 % or 2 ps bound"):
        slew_residue_check(rows)


def test_every_edge_over_the_bound_leaves_no_grid():
    from aldric.characterise import left_row, refine_edges
    grid, kept, dropped = refine_edges(edge_calculator(20e-12, 20e-12, 0.0),
                                       ("rise", "fall"), SLEWS, LOAD_MIN, LOAD_MAX)

    assert grid is None and kept == ()
    assert [record["edge"] for record in dropped] == ["rise", "fall"]
    place = {"cell": "aldric__inv_8", "arc": "A-Y", "corner": "tt_025C_1v80"}
    row = left_row({**place, **dropped[1]}, {"commit": "abc", "command": "aldric characterise"})
    assert row.startswith("left:arc:aldric__inv_8/A-Y/fall/tt_025C_1v80   left out of the "
                          "library, cell_fall residue 10.000 ps ")
    assert row.endswith(f"of the 5 % or 2 ps bound at {liberty.LOAD_CAP} load points, "
                        "run commit abc 'aldric characterise'")


# ==========================================================================
# Residue centres
# ==========================================================================

CENTRE_SLEWS = [10.0, 80.0, 122.0, 500.0]
CENTRE_LOADS = [0.5, 1.0, 2.0, 4.0, 8.0]


@pytest.mark.parametrize("slew, load, between, expected", [
    (80.0,  1.5,  "load", [(45.0, 1.5), (101.0, 1.5)]),     # inner row, both cells
    (500.0, 6.0,  "load", [(311.0, 6.0)]),                  # last row, last interval
    (10.0,  0.75, "load", [(45.0, 0.75)]),                  # first row
    (101.0, 2.0,  "slew", [(101.0, 1.5), (101.0, 3.0)]),    # inner column, both cells
    (311.0, 8.0,  "slew", [(311.0, 6.0)]),                  # last column, last interval
    (311.0, 6.0,  "centre", [(311.0, 6.0)]),                # last cell, its own centre
    (45.0,  0.75, "centre", [(45.0, 0.75)]),                # first cell
])
def test_residue_centres(slew, load, between, expected):
    found = liberty.residue_centres(CENTRE_SLEWS, CENTRE_LOADS, slew, load, between)
    assert found == [pytest.approx(point) for point in expected]


@pytest.mark.parametrize("slew, load, between", [
    (81.0,  1.5,  "load"),       # off the index_1 row
    (80.0,  1.6,  "load"),       # not halfway between loads
    (80.0,  9.0,  "load"),       # beyond the load axis
    (101.0, 2.1,  "slew"),       # off the index_2 column
    (80.0,  2.0,  "slew"),       # on a row, not between two
    (float("nan"), 1.5, "load"),
    (80.0,  1.5,  "corner"),
    (80.0,  1.5,  "centre"),     # on a row, not halfway in slew
    (101.0, 2.0,  "centre"),     # on a column, not halfway in load
])
def test_residue_centres_refused(slew, load, between):
    with pytest.raises(LibertyError):
        liberty.residue_centres(CENTRE_SLEWS, CENTRE_LOADS, slew, load, between)


# ==========================================================================
# Load points spent where they cannot help
# ==========================================================================

def kink_and_knee(slews, loads):
    # A slew kink at light load, which load points cannot lower, and a knee
    # near 300 fF on the 4 ns row, which they can
    ps, ff = 1e-12, 1e-15
    s, c = np.asarray(slews)[:, None], np.asarray(loads)[None, :]
    base = 5 * ps + 0.002 * s + 0.9 * ps * (c / ff)
    kink = 1.5 * ps * np.exp(-np.abs(s - 1850e-12) / 100e-12) * np.exp(-c / (20 * ff))
    knee = np.clip((s - 3500e-12) / 500e-12, 0, 1) * 25 * ps \
        * np.sqrt(1 + ((c - 300 * ff) / (15 * ff)) ** 2)
    table = base + kink + knee
    return {"cell_fall": table, "fall_transition": table}


def test_grid_rule_alone_meets_kink_and_knee():
    from aldric.capture import LIBERTY_SLEWS
    grid = liberty.refine_load_axis(kink_and_knee, np.array(LIBERTY_SLEWS), 0.5e-15, 600e-15)
    assert grid.converged and len(grid.loads) == 13


@pytest.mark.xfail(strict=True, reason=(
    "the split goes where a lookup halfway in both axes comes nearest the bound, so every "
    "added point lands below 2 fF on the slew kink, and the 4 ns knee is left at 1.15 of "
    "the bound on its index_1 row"))
def test_kink_and_knee_keeps_its_edge():
    from aldric import characterise
    from aldric.capture import LIBERTY_SLEWS
    _, kept, dropped = characterise.refine_edges(lambda edges: kink_and_knee, ("fall",),
                                                 np.array(LIBERTY_SLEWS), 0.5e-15, 600e-15)
    assert kept == ("fall",) and not dropped


# A load axis split down to 0.003 fF near 0.5 fF, as written with 8 decimals
# of pF, and the exact residue loads that the characterisation recorded
ROUNDED_LOADS = [0.50000e-15, 0.55011e-15, 0.56264e-15, 0.56577e-15, 0.56890e-15, 0.57517e-15]
ROUNDED_SLEWS = [1e-9, 2e-9]


@pytest.mark.parametrize("offset, accepted", [(0.0, True), (8e-21, True), (-8e-21, True),
                                              (1.2e-20, False), (-1.2e-20, False)])
def test_residue_centre_on_a_rounded_index(offset, accepted):
    halfway = 0.5 * (ROUNDED_LOADS[3] + ROUNDED_LOADS[4])
    if accepted:
        found = liberty.residue_centres(ROUNDED_SLEWS, ROUNDED_LOADS, 1.5e-9, halfway + offset,
                                        "centre")
        assert found == [(pytest.approx(1.5e-9), pytest.approx(halfway))]
    else:
        with pytest.raises(LibertyError):
            liberty.residue_centres(ROUNDED_SLEWS, ROUNDED_LOADS, 1.5e-9, halfway + offset,
                                    "centre")
