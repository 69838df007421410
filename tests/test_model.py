# ==========================================================================
# test_model.py  switching coefficient and model file tests
# ==========================================================================

import json
import logging
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from aldric import capture, model, solve
from aldric.cells import cell
from aldric.corners import corner
from aldric.model import ModelError

ROOT_BUILD = Path(__file__).resolve().parent.parent / "build"

VDD = 1.8
ISAT = 1e-3
RFIX = 1000.0
CCOMP = 2e-15
VOLTS = np.round(np.arange(-VDD, 2 * VDD + 0.005, 0.01), 6)
PULLUP = ISAT * np.tanh((VDD - VOLTS) / 0.3)
PULLDOWN = -ISAT * np.tanh(VOLTS / 0.3)
TIME = np.linspace(0.0, 500e-12, 501)
RAIL = {"gnd": 0.0, "pwr": VDD}


def dc_solution(ku, kd, fixture):
    def residual(v):
        drive = ku * np.interp(v, VOLTS, PULLUP) + kd * np.interp(v, VOLTS, PULLDOWN)
        return drive - (v - RAIL[fixture]) / RFIX
    return brentq(residual, -0.5 * VDD, 1.5 * VDD, xtol=1e-12)


def flat_waves(ku, kd):
    return {fixture: (TIME, np.full_like(TIME, dc_solution(ku, kd, fixture)))
            for fixture in ("gnd", "pwr")}


def unit_column_matrix(condition):
    """Unit columns at the angle whose column-scaled condition number is given."""
    angle = 2 * math.atan(1 / condition)
    return np.array([[1.0, math.cos(angle)], [0.0, math.sin(angle)]])


# ==========================================================================
# Switching coefficients
# ==========================================================================

@pytest.mark.parametrize("ku, kd", [(1.0, 0.0), (0.0, 1.0)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_static_states(ku, kd, edge):
    solved = solve.solve_coefficients(VOLTS, PULLUP, PULLDOWN, flat_waves(ku, kd), edge, VDD,
                                      RFIX, CCOMP, "static")

    assert solved["fallback"] is False
    assert np.all(np.abs(solved["ku"] - ku) < 0.01)
    assert np.all(np.abs(solved["kd"] - kd) < 0.01)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("duration", [10e-12, 1500e-12])
def test_equal_fixture_voltages(caplog, edge, duration):
    time = np.linspace(0.0, 3 * duration, 601)
    share = np.clip((time - 0.5 * duration) / duration, 0.0, 1.0)
    volts = VDD * share if edge == "rise" else VDD * (1 - share)
    where = f"cell aldric__inv_2 arc A-Y edge {edge} slew {duration * 1e12:g} ps"

    with caplog.at_level(logging.WARNING, logger="aldric.solve"):
        solved = solve.solve_coefficients(VOLTS, PULLUP, PULLDOWN,
                                          {"gnd": (time, volts), "pwr": (time, volts.copy())},
                                          edge, VDD, RFIX, CCOMP, where)

    assert solved["fallback"] is True
    assert solved["worst_condition"] > solve.CONDITION_LIMIT
    assert np.all(np.isfinite(solved["ku"])) and np.all(np.isfinite(solved["kd"]))
    assert np.allclose(solved["ku"] + solved["kd"], 1.0)
    warnings = [r for r in caplog.records if r.levelno == logging.WARNING]
    assert any(where in r.getMessage() for r in warnings)


# ==========================================================================
# I-V lookup of the solve
# ==========================================================================

def ramp_waves(top):
    """Both fixture waveforms rising from the low end of the sweep to top."""
    volts = np.linspace(-VDD, top, len(TIME))
    return {"gnd": (TIME, volts), "pwr": (TIME, volts.copy())}


@pytest.mark.parametrize("waves, shown", [
    (ramp_waves(2 * VDD + 1e-6), "3.600001"),
    ({fixture: (TIME, np.full_like(TIME, -VDD - 1e-6)) for fixture in ("gnd", "pwr")},
     "-1.800001"),
])
def test_waveform_just_past_the_sweep_refused(waves, shown):
    message = (rf"capture error past, gnd fixture: pin voltage {shown} V is outside the I-V "
               r"range \(-1.8 V to 3.6 V\)")
    with pytest.raises(ModelError, match=message):
        solve.solve_coefficients(VOLTS, PULLUP, PULLDOWN, waves, "rise", VDD, RFIX, CCOMP,
                                 "past")


def test_waveform_at_the_ends_of_the_sweep_accepted():
    solved = solve.solve_coefficients(VOLTS, PULLUP, PULLDOWN, ramp_waves(2 * VDD), "rise", VDD,
                                      RFIX, CCOMP, "ends")
    assert len(solved["ku"]) == len(TIME)


@pytest.mark.parametrize("change, message", [
    (lambda v, u, d: (np.where(np.arange(len(v)) == 100, v + 1e-4, v), u, d),
     "not evenly spaced"),
    (lambda v, u, d: (v, np.where(np.arange(len(u)) == 5, np.nan, u), d),
     "pullup curve holds a value that is not finite"),
    (lambda v, u, d: (v, u, d[:-1]), "541 voltages, 541 pullup and 540 pulldown"),
    (lambda v, u, d: (v, None, d), "pullup curve is not a list of at least 2 values"),
    (lambda v, u, d: (v[::-1], u, d), "not a rising axis"),
])
def test_garbled_sweep_refused(change, message):
    volts, pullup, pulldown = change(VOLTS, PULLUP, PULLDOWN)
    with pytest.raises(ModelError, match=f"garbled: .*{message}"):
        solve.solve_coefficients(volts, pullup, pulldown, flat_waves(1.0, 0.0), "rise", VDD,
                                 RFIX, CCOMP, "garbled")


# ==========================================================================
# Column-scaled condition number
# ==========================================================================

def test_condition_identity():
    assert solve.column_scaled_condition(np.eye(2)[None])[0] == pytest.approx(1.0, rel=1e-12)


def test_condition_column_scaling():
    general = np.array([[2.0, -0.7], [0.4, 1.3]])
    scaled = general * np.array([1.0, 1e6])
    identity = np.diag([1.0, 1e6])

    condition = solve.column_scaled_condition(np.stack([general, scaled, identity]))

    assert condition[1] == pytest.approx(condition[0], rel=1e-9)
    assert condition[2] == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("matrix", [
    [[0.0, 1.0], [0.0, 2.0]],
    [[3.0, 6.0], [1.0, 2.0]],
    [[1.0, 2.0], [2.0, 4.0]],
    [[1e-3, -0.5e-3], [-2e-3, 1e-3]],
], ids=["zero column", "rank one", "rank one symmetric", "rank one currents"])
def test_condition_singular(matrix):
    assert solve.column_scaled_condition(np.array([matrix]))[0] == math.inf


@pytest.mark.parametrize("target", [0.99e3, 1.01e3])
def test_condition_limit(target):
    matrix = unit_column_matrix(target)
    assert solve.column_scaled_condition(matrix[None])[0] == pytest.approx(target, rel=1e-6)

    # I-V curves placing the rows
    v_gnd, v_pwr = 0.5, 1.0
    pullup = np.interp(VOLTS, [v_gnd, v_pwr], 1e-3 * matrix[:, 0])
    pulldown = np.interp(VOLTS, [v_gnd, v_pwr], -1e-3 * matrix[:, 1])
    waves = {"gnd": (TIME, np.full_like(TIME, v_gnd)), "pwr": (TIME, np.full_like(TIME, v_pwr))}

    solved = solve.solve_coefficients(VOLTS, pullup, pulldown, waves, "rise", VDD, RFIX, CCOMP,
                                      "limit")

    assert solved["worst_condition"] == pytest.approx(target, rel=1e-3)
    assert solved["fallback"] is (target > solve.CONDITION_LIMIT)


# ==========================================================================
# Model file
# ==========================================================================

CELL = cell("aldric__inv_2")
CORNER = corner("tt_025C_1v80")


def synthetic_arc():
    """The smallest arc that the model structure check accepts."""
    grid = {"g0": 0.0, "dg": 1.8, "v0": 0.0, "dv": 1.8}
    table = [[0.0, 1e-4], [1e-4, 2e-4]]

    def curve(slew):
        return {"slew": slew, "t0": -1e-11, "dt": 1e-12, "n": 2,
                **{key: [0.0, 1.0] for key in ("ku", "kd", "gpu", "gpd", "gate")}}

    return {"rfix": RFIX,
            "iv": {"v0": 0.0, "dv": 1.8, "n": 2, "pullup": [1e-3, 0.0], "pulldown": [0.0, -1e-3]},
            "drive": {**grid, "ng": 2, "nv": 2, "pullup": table, "pulldown": table},
            "capacitance": {**grid, "n": 2, "c_out": table, "c_m": table},
            "edges": {edge: {"slews": [53e-12, 80e-12], "curves": [curve(53e-12), curve(80e-12)]}
                      for edge in ("rise", "fall")}}


def synthetic_model():
    return {
        "schema": model.SCHEMA_VERSION, "cell": CELL.name, "corner": CORNER.name,
        "process": CORNER.process, "temp": CORNER.temp, "vdd": CORNER.vdd,
        "view": "schematic", "hashes": model.current_hashes(CELL, CORNER),
        "run": {"commit": "uncommitted", "command": "pytest", "corners": [CORNER.name],
                "seed": 1},
        "capture_slews": [53e-12],
        "ccomp": {"rule": "once", "method": "ramp", "value": 2e-15, "curves": {}},
        "input_capacitance": {"A": {"rise": 4e-15, "fall": 4e-15}},
        "arcs": {"A-Y": synthetic_arc()}, "fallbacks": [], "drive_fallbacks": [],
        "excursions": [],
    }


@pytest.fixture
def model_file(tmp_path):
    path = model.model_path(tmp_path, CELL.name, CORNER.name)
    model.write_model(synthetic_model(), path)
    return path


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_model_round_trip(model_file):
    loaded = model.load_model(model_file, CELL, CORNER)
    assert loaded["hashes"] == model.current_hashes(CELL, CORNER)
    assert not model_file.with_suffix(".json.tmp").exists()


@pytest.mark.parametrize("key", ["netlist", "device_models", "decks", "capture"])
def test_model_stale_hash(model_file, key):
    edit(model_file, lambda data: data["hashes"].update({key: "0" * 64}))
    with pytest.raises(ModelError, match=f"{key} hash differs"):
        model.load_model(model_file, CELL, CORNER)


def test_model_of_other_capture_slews_is_stale(model_file, monkeypatch):
    fourteen = tuple(s for s in capture.CAPTURE_SLEWS if s not in (2200e-12, 3000e-12))
    monkeypatch.setattr(model, "CAPTURE_SLEWS", fourteen)
    with pytest.raises(ModelError, match="capture hash differs.*stale"):
        model.load_model(model_file, CELL, CORNER)


def test_model_netlist_changed(model_file, monkeypatch):
    changed = dict(model.current_hashes(CELL, CORNER), netlist="f" * 64)
    monkeypatch.setattr(model, "current_hashes", lambda *_: changed)
    with pytest.raises(ModelError, match="netlist hash differs.*stale"):
        model.load_model(model_file, CELL, CORNER)


@pytest.mark.parametrize("field", model.REQUIRED)
def test_model_missing_field(model_file, field):
    edit(model_file, lambda data: data.pop(field))
    with pytest.raises(ModelError, match=f"missing field.*{field}"):
        model.load_model(model_file, CELL, CORNER)


@pytest.mark.parametrize("version", [1, 3])
def test_model_other_schema(model_file, version):
    edit(model_file, lambda data: data.update(schema=version))
    with pytest.raises(ModelError, match=f"schema version {version}, this program reads 2"):
        model.load_model(model_file, CELL, CORNER)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(cell="aldric__inv_8"), "holds aldric__inv_8"),
    (lambda data: data.update(corner="ss_125C_1v60"), "at ss_125C_1v60"),
    (lambda data: data.update(view="layout"), "layout view"),
])
def test_model_other_target(model_file, change, message):
    edit(model_file, change)
    with pytest.raises(ModelError, match=message):
        model.load_model(model_file, CELL, CORNER)


@pytest.mark.parametrize("content", [
    b"",
    b"model of aldric__inv_2\n",
    b'{"schema": 2, "cell": "aldric__inv_2", "corner": ',
    b"3\n",
    b"\xff\xfe\x00\x81 binary",
])
def test_model_unreadable(model_file, content):
    model_file.write_bytes(content)
    with pytest.raises(ModelError, match="aldric__inv_2.json"):
        model.load_model(model_file, CELL, CORNER)


def test_model_absent(tmp_path):
    with pytest.raises(ModelError, match="no model for aldric__inv_2 at tt_025C_1v80"):
        model.load_model(tmp_path / "absent.json", CELL, CORNER)


# ==========================================================================
# Model structure
# ==========================================================================

def _arc(data):
    return data["arcs"]["A-Y"]


def _curve(data, edge="rise", index=1):
    return _arc(data)["edges"][edge]["curves"][index]


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(arcs={}), "has no arc 'A-Y' of aldric__inv_2"),
    (lambda data: data.update(arcs=[]), "'arcs' is not a table"),
    (lambda data: _arc(data)["edges"].pop("fall"), "arc A-Y has no edge 'fall'"),
    (lambda data: _arc(data)["edges"].pop("rise"), "arc A-Y has no edge 'rise'"),
    (lambda data: _arc(data).pop("iv"), "arc A-Y has no 'iv'"),
    (lambda data: _arc(data)["iv"].update(pullup=[1e-3]),
     "arc A-Y iv 'pullup' holds 1 values, its stated size is 2"),
    (lambda data: _arc(data)["iv"].update(n=3),
     "arc A-Y iv 'pullup' holds 2 values, its stated size is 3"),
    (lambda data: _arc(data)["iv"].update(n=1), "arc A-Y iv 'n' is 1, not a count of at least 2"),
    (lambda data: _arc(data)["iv"].update(n=2.0), "arc A-Y iv 'n' is 2.0, not a count"),
    (lambda data: _arc(data)["drive"]["pulldown"][1].pop(),
     "arc A-Y drive 'pulldown' is not a regular array of numbers"),
    (lambda data: _arc(data)["drive"]["pullup"].pop(),
     "arc A-Y drive 'pullup' holds 1 by 2 values, its stated size is 2 by 2"),
    (lambda data: _arc(data)["drive"].update(nv=3),
     "arc A-Y drive 'pullup' holds 2 by 2 values, its stated size is 2 by 3"),
    (lambda data: _arc(data)["drive"].update(dg=0.0), "arc A-Y drive 'dg' is 0.0, not above 0"),
    (lambda data: _arc(data)["capacitance"]["c_m"][0].append(0.0),
     "arc A-Y capacitance 'c_m' is not a regular array"),
    (lambda data: _arc(data)["capacitance"].update(c_out=[0.0, 1.0]),
     "arc A-Y capacitance 'c_out' holds 2 values, its stated size is 2 by 2"),
    (lambda data: _arc(data)["edges"]["rise"]["curves"].pop(),
     "arc A-Y edge rise has 1 curves for 2 slews"),
    (lambda data: _arc(data)["edges"]["fall"].update(slews=[53e-12]),
     "arc A-Y edge fall has 2 curves for 1 slews"),
    (lambda data: _arc(data)["edges"]["fall"].update(slews=[80e-12, 53e-12]),
     "arc A-Y edge fall curve 1 slew 5.3e-11 is not slew 1 of a rising slew list"),
    (lambda data: _curve(data).update(slew=53e-12),
     "arc A-Y edge rise curve 2 slew 5.3e-11 is not slew 2 of a rising slew list"),
    (lambda data: _curve(data).update(ku=[0.0]),
     "arc A-Y edge rise curve 2 'ku' holds 1 values, its stated size is 2"),
    (lambda data: _curve(data, "fall", 0).update(kd=[0.0, 0.5, 1.0]),
     "arc A-Y edge fall curve 1 'kd' holds 3 values, its stated size is 2"),
    (lambda data: _curve(data).update(gpu=[0.0]), "curve 2 'gpu' holds 1 values"),
    (lambda data: _curve(data).update(gpd=[0.0]), "curve 2 'gpd' holds 1 values"),
    (lambda data: _curve(data).pop("gate"), "arc A-Y edge rise curve 2 has no 'gate'"),
    (lambda data: _curve(data).update(gate=[0.0, "high"]),
     "curve 2 'gate' is not a regular array of numbers"),
    (lambda data: _curve(data).update(gate=[0.0, None]), "curve 2 'gate' holds values that are "
                                                         "not finite"),
    (lambda data: _curve(data).update(dt=0), "curve 2 'dt' is 0, not above 0"),
    (lambda data: _curve(data).update(t0="-1e-11"), "curve 2 't0' is '-1e-11', not a finite"),
    (lambda data: data["ccomp"].update(value=None), "ccomp 'value' is None, not a finite number"),
    (lambda data: data.update(vdd=True), "'vdd' is True, not a finite number"),
    (lambda data: data.update(hashes=None), "'hashes' is not a table"),
])
def test_model_structure_refused(model_file, change, message):
    edit(model_file, change)
    with pytest.raises(ModelError, match=re.escape(message)):
        model.load_model(model_file, CELL, CORNER)


def test_model_gate_node_tables_required(tmp_path):
    buffer = cell("aldric__buf_16")
    data = synthetic_model()
    data["cell"] = buffer.name
    data["arcs"] = {"A-X": synthetic_arc()}
    with pytest.raises(ModelError, match="arc A-X capacitance has no 'c_gg'"):
        model.check_structure(data, buffer, "buf")

    table = [[0.0, 1e-15], [1e-15, 2e-15]]
    grid = {"g0": 0.0, "dg": 1.8, "v0": 0.0, "dv": 1.8}
    capacitance = data["arcs"]["A-X"]["capacitance"]
    capacitance.update(c_gg=table, c_gd=table)
    with pytest.raises(ModelError, match="arc A-X capacitance has no 'input'"):
        model.check_structure(data, buffer, "buf")

    capacitance["input"] = {**grid, "c_ag": table}
    with pytest.raises(ModelError, match="arc A-X has no 'stage1'"):
        model.check_structure(data, buffer, "buf")

    data["arcs"]["A-X"]["stage1"] = {**grid, "current": [[0.0, 1e-4, 2e-4]]}
    with pytest.raises(ModelError, match="stage1 'current' holds 1 by 3 values, its stated "
                                         "size is any by any"):
        model.check_structure(data, buffer, "buf")

    data["arcs"]["A-X"]["stage1"]["current"].append([1e-4, 2e-4, 3e-4])
    model.check_structure(data, buffer, "buf")


@pytest.mark.build
def test_model_served_models_pass():
    paths = sorted((ROOT_BUILD / "models").glob("*/*.json"))
    assert paths, "no built models under build/models"
    for path in paths:
        data = json.loads(path.read_text())
        model.check_structure(data, cell(data["cell"]), str(path))


def test_model_write_replaces_whole(tmp_path):
    path = model.model_path(tmp_path, CELL.name, CORNER.name)
    model.write_model(synthetic_model(), path)
    model.write_model(dict(synthetic_model(), excursions=["second"]), path)
    assert json.loads(path.read_text())["excursions"] == ["second"]
    assert [p.name for p in path.parent.iterdir()] == [path.name]
