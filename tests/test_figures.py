# ==========================================================================
# test_figures.py  second simulations of figures signoff does not redo
# ==========================================================================

import json
import re
import subprocess
from pathlib import Path

import pytest

from aldric import verify
from aldric.capture import INPUT_DELAY, PINCAP_SLEW, ramp_time
from aldric.cells import cell as find_cell
from aldric.corners import corner as find_corner, device_models
from aldric.loads import Load, parse_load
from aldric.spice import ngspice
from aldric.verilog import specify_delays

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def _model(cell, corner):
    return json.loads((BUILD / "models" / corner / f"{cell}.json").read_text())


# Input capacitance
@pytest.mark.ngspice
@pytest.mark.build
def test_input_capacitance_second_simulation(tmp_path):
    cell, corner = find_cell("aldric__inv_2"), find_corner("tt_025C_1v80")
    ramp = ramp_time(PINCAP_SLEW)
    stop = INPUT_DELAY + ramp + 300e-12
    deck = f"""* input charge of aldric__inv_2, independent deck
.lib "{device_models()}" tt
.include "{cell.schematic}"
.temp 25
.option reltol=1e-4
vsupply vdd 0 1.8
vdrive a 0 PWL(0 0 {INPUT_DELAY:.6g} 0 {INPUT_DELAY + ramp:.6g} 1.8)
xcell a 0 0 vdd vdd y aldric__inv_2
.control
tran 0.5p {stop:.6g} 0 0.5p
meas tran charge integ i(vdrive) from=0 to={stop:.6g}
.endc
.end
"""
    (tmp_path / "pin.sp").write_text(deck)
    run = subprocess.run([ngspice(), "-n", "-b", "pin.sp"], cwd=tmp_path, capture_output=True,
                         text=True, check=True)
    match = re.search(r"^charge\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    assert match, run.stdout[-2000:]
    second = abs(float(match.group(1))) / 1.8
    ours = _model("aldric__inv_2", "tt_025C_1v80")["input_capacitance"]["A"]["rise"]
    assert ours == pytest.approx(second, rel=0.02)


# max_capacitance
@pytest.mark.build
def test_max_capacitance_reaches_transition_limit(tmp_path):
    report = json.loads((BUILD / "reports" / "characterise.json").read_text())
    limit = report["max_capacitance"]["aldric__inv_2"]
    points = [verify.Point("aldric__inv_2", "A-Y", edge, limit["corner"], 1.5e-9,
                           Load("c", c_near=limit["farads"]), label=f"p{index:03d}")
              for index, edge in enumerate(("rise", "fall"), 1)]
    verify.run_direct(points, tmp_path)
    slowest = max(point.direct[("pin", "slew")] for point in points)
    assert slowest == pytest.approx(1.5e-9, rel=0.05)


# Far end of the direct runs
@pytest.mark.ngspice
def test_direct_ladder_second_simulation(tmp_path):
    cell, corner = find_cell("aldric__inv_2"), find_corner("tt_025C_1v80")
    slew = 53e-12
    ladder = verify.Point(cell.name, "A-Y", "rise", corner.name, slew,
                          parse_load("rc:3,1k,30f,2f"), label="p001")
    lumped = verify.Point(cell.name, "A-Y", "rise", corner.name, slew, parse_load("c:32f"),
                          label="p002")
    verify.run_direct([ladder, lumped], tmp_path / "shared")

    ramp = ramp_time(slew)
    deck = f"""* aldric__inv_2 into a three-segment ladder, independent deck
.lib "{device_models()}" tt
.include "{cell.schematic}"
.temp 25
.option reltol=1e-4
vsupply vdd 0 1.8
vdrive a 0 PWL(0 1.8 {INPUT_DELAY:.6g} 1.8 {INPUT_DELAY + ramp:.6g} 0)
xcell a 0 0 vdd vdd y aldric__inv_2
r1 y w1 333.333333
c1 w1 0 10f
r2 w1 w2 333.333333
c2 w2 0 10f
r3 w2 w3 333.333333
c3 w3 0 10f
creceiver w3 0 2f
.control
tran 0.5p 1.2n 0 0.5p
meas tran near trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran far trig v(a) val=0.9 fall=1 targ v(w3) val=0.9 rise=1
.endc
.end
"""
    (tmp_path / "ladder.sp").write_text(deck)
    run = subprocess.run([ngspice(), "-n", "-b", "ladder.sp"], cwd=tmp_path, capture_output=True,
                         text=True, check=True)
    found = dict(re.findall(r"^(near|far)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    assert set(found) == {"near", "far"}, run.stdout[-2000:]
    assert ladder.direct[("pin", "delay")] == pytest.approx(float(found["near"]), rel=0.005)
    assert ladder.direct[("far", "delay")] == pytest.approx(float(found["far"]), rel=0.005)
    assert ladder.direct[("far", "delay")] > ladder.direct[("pin", "delay")] + 10e-12
    assert ("far", "delay") not in lumped.direct


# Slowdown against the reference corner
@pytest.mark.ngspice
@pytest.mark.build
def test_slowdown_second_simulation(tmp_path):
    from aldric import calculator
    load = parse_load("rc:20,1k,200f,5f")
    corners = ("ss_125C_1v60", "tt_025C_1v80")
    points = [verify.Point("aldric__inv_2", "A-Y", "rise", corner, 60e-12, load,
                           label=f"p{index:03d}") for index, corner in enumerate(corners, 1)]
    verify.run_direct(points, tmp_path)
    ours = [calculator.load_delay(_model("aldric__inv_2", corner), "A-Y", "rise", 60e-12, load)
            for corner in corners]

    direct = points[0].direct[("far", "delay")] / points[1].direct[("far", "delay")]
    assert ours[0].far.delay / ours[1].far.delay == pytest.approx(direct, rel=0.02)
    assert direct > 1.1


# Verilog specify delays
@pytest.mark.parametrize("name", ["aldric__inv_2", "aldric__inv_8"])
@pytest.mark.build
def test_verilog_delay_is_its_written_table_entry(name):
    from aldric.characterise import VERILOG_ENTRY
    from aldric.corners import BUILT_CORNERS, REFERENCE_CORNER
    from aldric.liberty import read_tables
    order = [REFERENCE_CORNER] + [c for c in BUILT_CORNERS if c != REFERENCE_CORNER]
    written = {c: read_tables(BUILD / "lib" / "aldric" / f"{c}.lib") for c in order}
    i, j = VERILOG_ENTRY
    delays = specify_delays(BUILD / "verilog" / f"{name}.v")[("A", "Y")]
    for edge, delay in zip(("rise", "fall"), delays):
        holder = next(c for c in order if f"cell_{edge}" in written[c][(name, "A", "Y")])
        index_1, index_2, values = written[holder][(name, "A", "Y")][f"cell_{edge}"]
        assert delay == pytest.approx(values[i, j] * 1e9, abs=0.0006), (edge, holder)


# Per-arc families of the two-input stack
@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_125C_1v60"])
@pytest.mark.build
def test_nand_arcs_have_their_own_families(corner_name):
    import numpy as np
    model = _model("aldric__nand2_4", corner_name)
    families = {arc: model["arcs"][arc]["drive"] for arc in ("A-Y", "B-Y")}
    half = model["vdd"] / 2

    def at(family, name):
        i = round((half - family["g0"]) / family["dg"])
        j = round((half - family["v0"]) / family["dv"])
        return np.array(family[name])[i, j]

    top, bottom = (at(families[arc], "pulldown") for arc in ("A-Y", "B-Y"))
    # A switches the nfet next to Y, whose source sits on the stack node, so at a
    # partial gate it conducts less than B's nfet next to VGND.
    assert top < 0 and bottom < 0
    assert abs(bottom) > 1.1 * abs(top)
    pullup = {arc: np.array(model["arcs"][arc]["iv"]["pullup"]) for arc in ("A-Y", "B-Y")}
    assert pullup["A-Y"].shape == pullup["B-Y"].shape


# Gate-node drive view of the multi-stage buffer
@pytest.mark.parametrize("edge, levels", [("rise", (1.8, 0.0, 0.0, 1.8)),
                                          ("fall", (0.0, 1.8, 1.8, 0.0))])
@pytest.mark.build
def test_buffer_gate_node_static_levels(edge, levels):
    from aldric import calculator
    model = _model("aldric__buf_16", "tt_025C_1v80")
    driver = calculator.make_driver(model, "A-X", edge, 53e-12)
    assert isinstance(driver, calculator.GateNodeView)
    found = (driver.g_start, driver.g_end, driver.v_start, driver.v_end)
    assert found == pytest.approx(levels, abs=0.01)


@pytest.mark.build
def test_buffer_without_gate_node_data_refused():
    from aldric import calculator
    model = _model("aldric__buf_16", "tt_025C_1v80")
    del model["arcs"]["A-X"]["stage1"]
    with pytest.raises(calculator.CalculatorError, match="no gate-node data"):
        calculator.make_driver(model, "A-X", "rise", 53e-12)
