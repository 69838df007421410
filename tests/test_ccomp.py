# ==========================================================================
# test_ccomp.py  die capacitance ramp and fixture resistance checks
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aldric import capture
from aldric.capture import CaptureError, Job
from aldric.cells import cell
from aldric.corners import corner, device_models
from aldric.spice import run_deck

CELL = cell("aldric__inv_2")
ARC = CELL.arc("A-Y")
CORNER = corner("tt_025C_1v80")
LOAD = 10e-15

CAPACITOR = """\
* plain load capacitor
.subckt load_10f A VGND VNB VPB VPWR Y
C1 Y 0 10f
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


# ==========================================================================
# Die capacitance ramp
# ==========================================================================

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
        ports="in vgnd vnb vpb vpwr out", blocks=ramp_block(session, spec["name"]))
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".lib"))
    assert "RFIX out fix" in deck and "VFIX fix 0" in deck

    run_deck(deck, tmp_path, "ramp_load_10f")
    ramp = capture._ramp_capacitance(tmp_path, spec, vdd)

    farads = np.array(ramp["farads"])
    assert ramp["volts"][0] == 0.0 and ramp["volts"][-1] == pytest.approx(vdd)
    assert ramp["mean"] == pytest.approx(LOAD, rel=0.02)
    assert np.all(np.abs(farads / LOAD - 1) < 0.05), farads.min()


# ==========================================================================
# Fixture resistance
# ==========================================================================

def half_supply_currents(tmp_path):
    vdd = CORNER.vdd
    deck = tmp_path / "half_supply.sp"
    deck.write_text(HALF_SUPPLY.format(models=device_models(), process=CORNER.process,
                                       netlist=CELL.schematic, temp=CORNER.temp, vdd=vdd,
                                       half=vdd / 2))
    run = subprocess.run(["ngspice", "-n", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    currents = [float(x) for x in re.findall(r"^i\(vy\) = (\S+)", run.stdout, re.MULTILINE)]
    assert len(currents) == 2, run.stdout
    return currents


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
