# ==========================================================================
# test_ccomp.py  die capacitance, AC method, report and fixture checks
# ==========================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aldric import capture, ccomp
from aldric.capture import AC_FREQUENCIES, CaptureError, Job
from aldric.ccomp import CcompError
from aldric.errors import AldricError
from aldric.cells import cell
from aldric.corners import corner, device_models
from aldric.spice import ngspice, run_deck

CELL = cell("aldric__inv_2")
ARC = CELL.arc("A-Y")
CORNER = corner("tt_025C_1v80")
LOAD = 10e-15
GATE_TO_PIN = 3e-15

CAPACITOR = """\
* plain load capacitor
.subckt load_10f A VGND VNB VPB VPWR Y
C1 Y 0 10f
.ends
"""

# Capacitor netlists in place of the cell, with the cell's port order
PIN_TO_GROUND = """\
* plain capacitor from pin to ground
.subckt cap_pin A VGND VNB VPB VPWR Y
C1 Y 0 10f
.ends
"""

PIN_TO_GATE = """\
* plain capacitor from gate to pin
.subckt cap_gate A VGND VNB VPB VPWR Y
C1 A Y 3f
.ends
"""

HALF_SUPPLY = """\
* aldric__inv_2 output held at half supply
.lib "{models}" {process}
.include "{netlist}"
.temp {temp:g}
.option reltol=1e-4
VPWR vpwr 0 {vdd:g}
VGND vgnd 0 0
VPB  vpb  0 {vdd:g}
VNB  vnb  0 0
VA a 0 0
VY y 0 {half:g}
XDUT a vgnd vnb vpb vpwr y aldric__inv_2
.control
op
print i(vy)
alter va dc = {vdd:g}
op
print i(vy)
quit
.endc
.end
"""


def ramp_block(deck, name):
    block = re.search(r"^\* ---- die capacitance ramp " + re.escape(name) + r"\n.*?(?=^\* ----|^quit)",
                      deck, re.MULTILINE | re.DOTALL)
    assert block, f"no ramp block {name} in the session deck"
    return block.group(0).rstrip("\n")


def ac_section(deck):
    start = deck.index("* ---- AC source")
    return deck[start:deck.index("\nquit", start)]


def capacitor_deck(tmp_path, name, netlist_text, blocks):
    """Session deck around a capacitor subckt, with the model library line dropped."""
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(netlist_text)
    deck = capture.template("capture.sp") % dict(
        cell=name, corner=CORNER.name, models=device_models(), process=CORNER.process,
        netlist=netlist, temp=f"{CORNER.temp:g}", vdd=f"{CORNER.vdd:g}", side="",
        ports="in vgnd vnb vpb vpwr out", probe="", record="", blocks=blocks)
    return "\n".join(line for line in deck.splitlines() if not line.startswith(".lib"))


def run_ac(tmp_path, name, netlist_text):
    session, plan = capture.session_deck(Job(CELL, CORNER, tmp_path), ARC)
    deck = capacitor_deck(tmp_path, name, netlist_text, ac_section(session))
    assert ".lib" not in deck and "VIN in 0 DC 0 AC 0" in deck and "ac dec 1 1e7 1e9" in deck
    log = run_deck(deck, tmp_path, f"ac_{name}")
    spec = plan["ac"]
    assert len(capture.parse_ac(log)) == len(spec["points"])
    return capture._ac_tables(log, spec, CORNER.vdd)


def pin_source_values(tables):
    """C_out at every pin-source point: the bias grid and both static states."""
    static = [tables["static"][state]["farads"] for state in ("high", "low")]
    return np.concatenate([tables["c_out"].reshape(-1, len(AC_FREQUENCIES))] + static)


# ==========================================================================
# Die capacitance ramp
# ==========================================================================

@pytest.mark.ngspice
def test_ramp_plain_capacitor(tmp_path):
    vdd = CORNER.vdd
    assert vdd == 1.8
    session, plan = capture.session_deck(Job(CELL, CORNER, tmp_path), ARC)
    spec = plan["ramp"]["high"]

    # Capacitor in place of the cell
    # The model library line is dropped, so that no transistor model is loaded.
    netlist = tmp_path / "load_10f.spice"
    netlist.write_text(CAPACITOR)
    deck = capture.template("capture.sp") % dict(
        cell="load_10f", corner=CORNER.name, models=device_models(), process=CORNER.process,
        netlist=netlist, temp=f"{CORNER.temp:g}", vdd=f"{vdd:g}", side="",
        ports="in vgnd vnb vpb vpwr out", probe="", record="",
        blocks=ramp_block(session, spec["name"]))
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".lib"))
    assert "RFIX out fix" in deck and "VFIX fix 0" in deck

    run_deck(deck, tmp_path, "ramp_load_10f")
    ramp = capture._ramp_capacitance(tmp_path, spec, vdd)

    farads = np.array(ramp["farads"])
    assert ramp["volts"][0] == 0.0 and ramp["volts"][-1] == pytest.approx(vdd)
    assert ramp["mean"] == pytest.approx(LOAD, rel=0.02)
    assert np.all(np.abs(farads / LOAD - 1) < 0.05), farads.min()


# ==========================================================================
# AC method on plain capacitors
# ==========================================================================

@pytest.mark.ngspice
def test_ac_pin_to_ground(tmp_path):
    tables = run_ac(tmp_path, "cap_pin", PIN_TO_GROUND)
    grid = len(tables["grid"])
    assert tables["c_out"].shape == tables["c_m"].shape == (grid, grid, len(AC_FREQUENCIES))

    c_out = pin_source_values(tables)
    assert np.all(np.abs(c_out / LOAD - 1) < 0.01), (c_out.min(), c_out.max())
    assert np.all(np.abs(tables["c_m"]) < 0.01e-15), np.abs(tables["c_m"]).max()


@pytest.mark.ngspice
def test_ac_gate_to_pin(tmp_path):
    tables = run_ac(tmp_path, "cap_gate", PIN_TO_GATE)

    c_m = tables["c_m"]
    assert np.all(np.abs(c_m / GATE_TO_PIN - 1) < 0.01), (c_m.min(), c_m.max())

    # The held gate is an AC ground, so the pin sees the same capacitor
    c_out = pin_source_values(tables)
    assert np.all(np.abs(c_out / GATE_TO_PIN - 1) < 0.01), (c_out.min(), c_out.max())


# ==========================================================================
# Report
# ==========================================================================

REPORT_VDD = 1.8
AC_STEPS = [round(0.18 * k, 2) for k in range(11)]
RAMP_VOLTS = [round(0.01 * k, 2) for k in range(181)]


def hand_model(cell_name="aldric__inv_2", corner_name="tt_025C_1v80", difference=0.02,
               spread=1e-3):
    """Model fields read by the report, with straight-line curves in both states."""
    value = 2e-15
    ramp = {"high": lambda v: 2e-15 + 0.5e-15 * v, "low": lambda v: 3e-15 - 0.5e-15 * v}
    curves, ac_curves = {}, {}
    for state, line in ramp.items():
        curves[state] = {"volts": RAMP_VOLTS, "farads": [line(v) for v in RAMP_VOLTS],
                         "mean": line(REPORT_VDD / 2)}
        ac_curves[state] = {"volts": AC_STEPS, **{
            f"{frequency:g}": [line(v) * scale for v in AC_STEPS]
            for frequency, scale in zip(AC_FREQUENCIES, (1.02, 1.0, 0.96))}}
    spots = [{"table": table, "g": g, "v": v, "spread": 1e-5}
             for g, v in ((-0.2, -0.2), (-0.2, 2.0), (2.0, -0.2), (2.0, 2.0), (0.9, 0.9))
             for table in ("c_out", "c_m")]
    spots[3]["spread"] = spread
    return {
        "cell": cell_name, "corner": corner_name, "vdd": REPORT_VDD,
        "ccomp": {"rule": "once", "method": "ramp", "value": value, "curves": curves,
                  "ac": {"frequencies": list(AC_FREQUENCIES), "curves": ac_curves,
                         "mean": value * (1 + difference), "difference": difference,
                         "agrees": abs(difference) <= 0.10}},
        "arcs": {"A-Y": {"pin": "Y", "capacitance": {"spot": spots}}}}


def row(text, volts):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [volts]]
    assert len(found) == 1, text
    return found[0][1:]


def test_report_rows():
    text = ccomp.report([hand_model()])

    assert text.splitlines()[0].split() == ["aldric__inv_2", "pin", "Y", "tt_025C_1v80",
                                            "(VDD", "1.8", "V)"]
    assert "C_comp 2.000 fF, ramp method, rule once" in text
    assert "AC mean at 100 MHz 2.040 fF, +2.00 % from the ramp value (limit 10 %)" in text
    assert row(text, "0.00") == ["2.000", "2.040", "2.000", "1.920",
                                 "3.000", "3.060", "3.000", "2.880"]
    assert row(text, "0.90") == ["2.450", "2.499", "2.450", "2.352",
                                 "2.550", "2.601", "2.550", "2.448"]
    assert row(text, "1.80") == ["2.900", "2.958", "2.900", "2.784",
                                 "2.100", "2.142", "2.100", "2.016"]
    assert "finding" not in text
    assert ccomp.findings([hand_model()]) == []


def test_report_reads_decimal_frequency_keys():
    model = hand_model()
    for curve in model["ccomp"]["ac"]["curves"].values():
        for frequency in AC_FREQUENCIES:
            curve[str(int(frequency))] = curve.pop(f"{frequency:g}")
    assert ccomp.report([model]) == ccomp.report([hand_model()])


@pytest.mark.parametrize("difference, found", [(0.101, True), (0.099, False),
                                               (-0.101, True), (-0.099, False)])
def test_report_ac_difference_limit(difference, found):
    text = ccomp.report([hand_model(difference=difference)])
    line = next(line for line in text.splitlines() if line.strip().startswith("AC mean"))
    assert f"{difference * 100:+.2f} %" in line
    assert ("finding" in line) is found
    assert ("finding" in text) is found
    assert len(ccomp.findings([hand_model(difference=difference)])) == int(found)


@pytest.mark.parametrize("spread, found", [(0.051, True), (0.049, False)])
def test_report_spread_limit(spread, found):
    text = ccomp.report([hand_model(spread=spread)])
    flagged = [line for line in text.splitlines() if "finding" in line]
    if found:
        assert len(flagged) == 1 and flagged[0].split()[:6] == ["A-Y", "C_m", "-0.20", "2.00",
                                                                "5.100", "finding"]
    else:
        assert flagged == []
    assert len(ccomp.findings([hand_model(spread=spread)])) == int(found)


def test_report_without_ac():
    model = hand_model()
    del model["ccomp"]["ac"]
    with pytest.raises(CcompError, match="aldric__inv_2 at tt_025C_1v80.*no field 'ac'") as caught:
        ccomp.report([hand_model(corner_name="ss_125C_1v60"), model])
    assert isinstance(caught.value, AldricError)
    assert isinstance(caught.value.__cause__, KeyError)
    with pytest.raises(CcompError, match="no field 'ac'"):
        ccomp.findings([model])


@pytest.mark.parametrize("damage, message", [
    (lambda m: m["ccomp"]["ac"]["curves"]["low"].pop("1e+09"), "no single curve at 1 GHz"),
    (lambda m: m["ccomp"]["ac"]["curves"]["high"]["1e+08"].pop(), "10 values on 11 volts"),
    (lambda m: m["ccomp"]["ac"]["curves"]["high"]["1e+07"].__setitem__(2, "x"), "not numbers"),
    (lambda m: m["ccomp"]["ac"].__setitem__("agrees", False), "agreement flag False"),
    (lambda m: m["ccomp"]["ac"].__setitem__("difference", 0.2), "stored AC difference"),
    (lambda m: m["ccomp"].__setitem__("value", 0.0), "C_comp is 0 F"),
    (lambda m: m["arcs"]["A-Y"]["capacitance"]["spot"][0].__setitem__("spread", math.nan),
     "C_out spread is not a number"),
    (lambda m: m["arcs"]["A-Y"]["capacitance"]["spot"].clear(), "no spot spreads"),
    (lambda m: m["ccomp"]["curves"]["high"].__setitem__("volts", RAMP_VOLTS[:100]),
     "100 volts"),
    (lambda m: m["ccomp"]["curves"]["high"].__setitem__("volts", RAMP_VOLTS[:100])
     or m["ccomp"]["curves"]["high"].__setitem__("farads", RAMP_VOLTS[:100]),
     "run past the ramp curve"),
    (lambda m: m["arcs"].clear(), "holds no arc"),
    (lambda m: m["ccomp"].pop("curves"), "no field 'curves'"),
])
def test_report_damaged_model(damage, message):
    model = hand_model()
    damage(model)
    with pytest.raises(CcompError, match=message):
        ccomp.report([model])


def test_report_refuses_no_model_and_duplicates():
    with pytest.raises(CcompError, match="no model"):
        ccomp.report([])
    with pytest.raises(CcompError, match="given twice"):
        ccomp.findings([hand_model(), hand_model(difference=0.2)])


def test_findings_in_both_orders():
    first = hand_model(difference=0.12)
    second = hand_model(cell_name="aldric__inv_8", difference=-0.15, spread=0.08)
    forward = ccomp.findings([first, second])
    backward = ccomp.findings([second, first])

    assert len(forward) == 3
    assert set(forward) == set(backward) and forward == backward
    assert sum("aldric__inv_2 pin Y tt_025C_1v80" in line for line in forward) == 1
    assert sum("aldric__inv_8 pin Y tt_025C_1v80" in line for line in forward) == 2
    assert any("+12.00 %" in line for line in forward)
    assert any("-15.00 %" in line for line in forward)
    assert any("C_m spread 8.000 %" in line for line in forward)


# ==========================================================================
# Fixture resistance
# ==========================================================================

def half_supply_currents(tmp_path):
    vdd = CORNER.vdd
    deck = tmp_path / "half_supply.sp"
    deck.write_text(HALF_SUPPLY.format(models=device_models(), process=CORNER.process,
                                       netlist=CELL.schematic, temp=CORNER.temp, vdd=vdd,
                                       half=vdd / 2))
    run = subprocess.run([ngspice(), "-n", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    currents = [float(x) for x in re.findall(r"^i\(vy\) = (\S+)", run.stdout, re.MULTILINE)]
    assert len(currents) == 2, run.stdout
    return currents


@pytest.mark.ngspice
def test_rfix_matches_half_supply_currents(tmp_path):
    vdd = CORNER.vdd
    pullup, pulldown = half_supply_currents(tmp_path)
    assert pullup > 0 and pulldown < 0
    expected = round(vdd / 2 / min(abs(pullup), abs(pulldown)))

    # Product capture with one slew
    result = capture.capture_arc(Job(CELL, CORNER, tmp_path / "run", slews=(53e-12,)), ARC)
    volts = result["volts"]
    up = np.interp(vdd / 2, volts, result["pullup"])
    down = np.interp(vdd / 2, volts, result["pulldown"])

    assert up > 0 and down < 0
    assert up == pytest.approx(pullup, rel=2e-3)
    assert down == pytest.approx(pulldown, rel=2e-3)
    assert abs(result["rfix"] - expected) <= 1.0
    assert abs(capture.rfix_from_iv(result["pullup"], result["pulldown"], volts, vdd)
               - expected) <= 1.0


def test_rfix_without_current():
    vdd = CORNER.vdd
    volts = np.arange(-vdd, 2 * vdd + 1e-9, 0.01)
    pullup = 1e-4 * (vdd / 2 - volts)
    with pytest.raises(CaptureError, match="VDD / 2"):
        capture.rfix_from_iv(pullup, -pullup, volts, vdd)
