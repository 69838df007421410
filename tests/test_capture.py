# ==========================================================================
# test_capture.py  settling judgement, ngspice log and vector checks
# ==========================================================================

import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from aldric import capture
from aldric.capture import CaptureError
from aldric.cells import cell
from aldric.corners import corner
from aldric.spice import SimulationError, check_span, ngspice, read_raw, run_deck, scan_log

ROOT = Path(__file__).resolve().parent.parent

SLEW = 23e-12


def settle(flat_mv, steady_mv):
    return {"stop": 1.775e-10, "doublings": 0, "final": 0.9 + steady_mv / 1000, "dc": 0.9,
            "flat_mv": flat_mv, "steady_mv": steady_mv}


# ==========================================================================
# Settling judgement
# ==========================================================================

@pytest.mark.parametrize("flat_mv, steady_mv", [(0.0, 0.0), (0.999, 4.999)])
def test_settled(flat_mv, steady_mv):
    capture.judge_settling(settle(flat_mv, steady_mv), "stand-in")


@pytest.mark.parametrize("flat_mv, steady_mv", [(0.5, 6.0), (0.0, 5.0)])
def test_steady_state_criterion_alone(flat_mv, steady_mv):
    with pytest.raises(CaptureError, match="steady-state criterion") as caught:
        capture.judge_settling(settle(flat_mv, steady_mv), "stand-in")
    assert "flatness criterion" not in str(caught.value)
    assert "stand-in" in str(caught.value)


@pytest.mark.parametrize("flat_mv, steady_mv", [(1.5, 2.0), (1.0, 0.0)])
def test_flatness_criterion_alone(flat_mv, steady_mv):
    with pytest.raises(CaptureError, match="flatness criterion") as caught:
        capture.judge_settling(settle(flat_mv, steady_mv), "stand-in")
    assert "steady-state criterion" not in str(caught.value)


def test_both_criteria():
    with pytest.raises(CaptureError, match="flatness criterion.*steady-state criterion"):
        capture.judge_settling(settle(1.0, 5.0), "stand-in")


def test_settle_line_parsed():
    line = ("settle vt_ay_rise_23p_gnd stop=1.136e-08 doublings=6 final=0.925 dc=0.9 "
            "flat_mv=0 steady_mv=25\n")
    record = capture.parse_settle("ngspice log\n" + line)["vt_ay_rise_23p_gnd"]
    assert record == {"stop": 1.136e-08, "doublings": 6, "final": 0.925, "dc": 0.9,
                      "flat_mv": 0.0, "steady_mv": 25.0}


@pytest.mark.parametrize("line", [
    "settle vt_ay_rise_23p_gnd stop=1e-10 doublings=0 final=0.9",
    "settle vt_ay_rise_23p_gnd stop=1e-10 doublings=0 final=0.9 dc=0.9 flat_mv=x steady_mv=1",
])
def test_settle_line_garbled(line):
    with pytest.raises(CaptureError, match="unparsed settling line"):
        capture.parse_settle(line)


def test_rfix_from_iv():
    volts = np.linspace(-1.8, 3.6, 541)
    pullup = (1.8 - volts) / 1000
    pulldown = -volts / 2000
    assert capture.rfix_from_iv(pullup, pulldown, volts, 1.8) == 2000.0
    with pytest.raises(CaptureError, match="no current at VDD / 2"):
        capture.rfix_from_iv(pullup, np.zeros_like(volts), volts, 1.8)


# ==========================================================================
# Session clock
# ==========================================================================

CLOCK_LOG = """Circuit: * ALDRIC capture session aldric__inv_2 tt_025C_1v80
phase start
Total elapsed time (seconds) = 8.806 
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
rfix ay 1964
phase iv
elapsed time since last call (seconds) = 0.033 
settle vt_ay_rise_53p_gnd stop=2.5e-10 doublings=0 final=0 dc=0 flat_mv=0 steady_mv=0
phase vt
elapsed time since last call (seconds) = 0.072 
phase ramp
elapsed time since last call (seconds) = 0.333 

phase pincap
elapsed time since last call (seconds) = 0.049 
phase drive
elapsed time since last call (seconds) = 0.975 
ac ay_pin_0_0 -1e-9 -1e-8 -1e-7
phase ac
elapsed time since last call (seconds) = 1.130 
ngspice-45 done
"""


def test_phase_clock_parsed():
    assert capture.parse_phases(CLOCK_LOG) == {"start": 8.806, "iv": 0.033, "vt": 0.072,
                                               "ramp": 0.333, "pincap": 0.049, "drive": 0.975,
                                               "ac": 1.13}


@pytest.mark.parametrize("spoil, message", [
    (("Total elapsed time (seconds) = 8.806 \n", ""), "no clock reading after phase start"),
    (("phase ac\nelapsed time since last call (seconds) = 1.130 \n", ""),
     "no clock reading for phase ac"),
    (("phase vt\n", ""), "no clock reading for phase vt"),
    (("elapsed time since last call (seconds) = 0.975 \n", ""),
     "no clock reading after phase drive: 'ac ay_pin_0_0"),
    (("(seconds) = 0.333", "(seconds) = 0.3x3"), "unparsed clock reading after phase ramp"),
    (("(seconds) = 0.049", "(seconds) = -0.049"), "clock reading after phase pincap is -0.049"),
    (("(seconds) = 0.072", "(seconds) = nan"), "clock reading after phase vt is nan"),
    (("phase drive", "phase drives"), "unparsed phase line: phase drives"),
    (("phase pincap", "phase iv"), "printed phase iv twice"),
    (("Total elapsed time", "Total CPU time"), "no clock reading after phase start"),
])
def test_phase_clock_refused(spoil, message):
    old, new = spoil
    with pytest.raises(CaptureError, match=re.escape(message)):
        capture.parse_phases(CLOCK_LOG.replace(old, new))


def test_every_phase_timed_in_the_session_deck(tmp_path):
    job = capture.Job(cell("aldric__buf_16"), corner("tt_025C_1v80"), tmp_path, slews=(SLEW,))
    deck, _ = capture.session_deck(job, job.cell.arc("A-X"))
    marks = [deck.index(f'echo "phase {phase}"') for phase in ("start",) + capture.CLOCK_PHASES]
    blocks = ["* ---- I-V sweep", "* ---- fixture resistance", "* ---- V-t waveform",
              "* ---- die capacitance ramp", "* ---- input pin charge",
              "* ---- output-stage gate net forced", "* ---- first-stage sweep",
              "* ---- AC source"]

    assert marks == sorted(marks)
    assert deck.count("rusage cputime") == len(marks)
    assert deck.index("rusage totalcputime") < deck.index("rusage cputime") < \
        deck.index("* ---- I-V sweep")
    bounds = dict(zip(("start",) + capture.CLOCK_PHASES, marks))
    assert bounds["start"] < deck.index(blocks[0]) < deck.rindex(blocks[1]) < bounds["iv"]
    assert bounds["iv"] < deck.index(blocks[2]) < deck.rindex(blocks[2]) < bounds["vt"]
    assert bounds["vt"] < deck.index(blocks[3]) < deck.rindex(blocks[3]) < bounds["ramp"]
    assert bounds["ramp"] < deck.index(blocks[4]) < deck.rindex(blocks[4]) < bounds["pincap"]
    assert bounds["pincap"] < deck.index(blocks[5]) < deck.rindex(blocks[6]) < bounds["drive"]
    assert bounds["drive"] < deck.index(blocks[7]) < deck.rindex("* ---- AC") < bounds["ac"]


# ==========================================================================
# Capture session with a stand-in cell
# ==========================================================================

def standin_session(offset):
    """capture.sp with the cell replaced by an inverting source and a resistor.

    A PWL source in series steps by offset volts after the input edge and stays
    there, so the output tail is flat but away from its DC solution.
    """
    return f"""* ALDRIC stand-in capture session %(cell)s %(corner)s
.temp %(temp)s

* Supplies
VPWR vpwr 0 %(vdd)s
VGND vgnd 0 0
VPB  vpb  0 %(vdd)s
VNB  vnb  0 0

* Related input, side inputs
VIN in 0 DC 0 PULSE(0 0 0 1p 1p 1 2)
%(side)s

* Stand-in cell
.subckt %(cell)s A VGND VNB VPB VPWR Y
EDRIVE drive VGND VPWR A 1
VSHIFT shifted drive DC 0 PWL(0 0 60p 0 70p {offset:g} 1 {offset:g})
RDRIVE shifted Y 1k
CLOAD Y VGND 10f
.ends
XDUT %(ports)s %(cell)s

* Fixture and output drive
RFIX out fix 1e12
VFIX fix 0 DC 0 PWL(0 0 1 0)

.control
set num_threads=1
set filetype=binary
set record = "%(record)s"
%(blocks)s
quit
.endc
.end
"""


@pytest.fixture
def standin(monkeypatch, tmp_path):
    def make(offset):
        original = capture.template
        monkeypatch.setattr(capture, "template", lambda name: standin_session(offset)
                            if name == "capture.sp" else original(name))
        job = capture.Job(cell("aldric__inv_2"), corner("tt_025C_1v80"), tmp_path / "run",
                          slews=(SLEW,))
        return job, job.cell.arc("A-Y")
    return make


@pytest.mark.ngspice
def test_standin_steady_state_failure(standin):
    job, arc = standin(0.05)
    deck, plan = capture.session_deck(job, arc)
    assert "* ---- V-t waveform vt_ay_rise_23p_gnd" in deck

    log = run_deck(deck, job.run_dir, "capture_ay")
    settles = capture.parse_settle(log)

    assert set(settles) == set(plan["vt"].values())
    for (edge, slew, fixture), name in plan["vt"].items():
        record = settles[name]
        assert record["doublings"] == capture.MAX_DOUBLINGS
        assert record["flat_mv"] < capture.FLAT_MV
        assert record["steady_mv"] > capture.STEADY_MV
        with pytest.raises(CaptureError, match="steady-state criterion") as caught:
            capture.judge_settling(record, f"{job.cell.name} {arc.name} {edge} {fixture}")
        assert "flatness criterion" not in str(caught.value)
        assert f"after {capture.MAX_DOUBLINGS} doublings" in str(caught.value)


@pytest.mark.ngspice
def test_standin_capture_refused(standin):
    job, arc = standin(0.05)
    with pytest.raises(CaptureError, match="steady-state criterion") as caught:
        capture.capture_arc(job, arc)
    assert "flatness criterion" not in str(caught.value)
    assert "aldric__inv_2 arc A-Y" in str(caught.value)


@pytest.mark.ngspice
def test_standin_capture_settles(standin):
    job, arc = standin(0.0)

    captured = capture.capture_arc(job, arc)

    assert captured["rfix"] == 1000.0
    for record in (w["settle"] for w in captured["waveforms"].values()):
        assert record["doublings"] == 0
        capture.judge_settling(record, "stand-in")
    phases = captured["phases"]
    assert {phase: found["runs"] for phase, found in phases.items()} == {
        "start": 1, "iv": 2, "vt": 4, "ramp": 2, "pincap": 2, "drive": 1,
        "ac": len(capture.session_deck(job, arc)[1]["ac"]["points"]), "session": 1, "reading": 1}
    assert all(found["seconds"] >= 0 for found in phases.values())
    assert phases["session"]["seconds"] > 0 and phases["reading"]["seconds"] > 0


# ==========================================================================
# ngspice log scan
# ==========================================================================

@pytest.mark.parametrize("text, message", [
    ("Circuit: * session\nq8#@ xx\nError: unknown subckt: xdut a y nokit__inv_1\n~~~\n",
     "unknown subckt"),
    ("Circuit: * session\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-10\n",
     "Timestep too small"),
    ("", "ngspice log is empty"),
    ("  \n\n", "ngspice log is empty"),
])
def test_log_refused(text, message):
    with pytest.raises(SimulationError, match=message) as caught:
        scan_log(text, "run/session.sp")
    assert str(caught.value).startswith("run/session.sp: ")


def test_log_clean():
    scan_log("Circuit: * session\nNo. of Data Rows : 201\nngspice-45 done\n", "run/session.sp")


def tiny_deck(element):
    return f"""* ALDRIC tiny deck
V1 a 0 DC 1
R1 a b 1k
{element}
.control
op
print v(b)
quit
.endc
.end
"""


@pytest.mark.ngspice
def test_run_deck_clean(tmp_path):
    log = run_deck(tiny_deck("C1 b 0 1p"), tmp_path, "tiny")
    assert "v(b) = 1.0" in log


@pytest.mark.ngspice
def test_run_deck_unknown_model(tmp_path):
    with pytest.raises(SimulationError, match="tiny.sp: ngspice exited with status 1: .*Error on line"):
        run_deck(tiny_deck("D1 b 0 dmissing"), tmp_path, "tiny")


@pytest.mark.ngspice
def test_run_deck_unknown_model_named(tmp_path):
    with pytest.raises(SimulationError, match="dmissing"):
        run_deck(tiny_deck("D1 b 0 dmissing"), tmp_path, "tiny")


# Start-up files
# option temp=125 in a .spiceinit moves the divider below, because R1 has a
# temperature coefficient; a run that read either file would print 0.336 V.
DIVIDER = """* ALDRIC divider with a temperature coefficient
V1 a 0 DC 1
R1 a b 1k tc1=0.01
R2 b 0 1k
.control
op
print v(b)
quit
.endc
.end
"""


@pytest.mark.parametrize("place", ["run folder", "home"])
@pytest.mark.ngspice
def test_spiceinit_not_read(tmp_path, monkeypatch, place):
    home = tmp_path / "home"
    run = tmp_path / "run"
    home.mkdir()
    run.mkdir()
    monkeypatch.setenv("HOME", str(home))
    (run if place == "run folder" else home).joinpath(".spiceinit").write_text("option temp=125\n")

    log = run_deck(DIVIDER, run, "divider")

    assert "v(b) = 5.000000e-01" in log


@pytest.mark.ngspice
def test_spiceinit_would_change_result(tmp_path):
    (tmp_path / ".spiceinit").write_text("option temp=125\n")
    (tmp_path / "divider.sp").write_text(DIVIDER)
    plain = subprocess.run([ngspice(), "-b", "divider.sp"], cwd=tmp_path, capture_output=True,
                           text=True, timeout=60)
    assert "v(b) = 3.355705e-01" in plain.stdout


# ==========================================================================
# Vector span
# ==========================================================================

def vectors(points=11, stop=1e-9):
    time = np.linspace(0.0, stop, points)
    return {"time": time, "v(out)": np.linspace(0.0, 1.8, points)}


def test_span_complete():
    check_span(vectors(), "time", 0.0, 1e-9, "run.raw")


@pytest.mark.parametrize("spoil, message", [
    (lambda v: v.update(vectors(stop=0.9e-9)), "spans 0 to 9e-10, requested 0 to 1e-09"),
    (lambda v: v.update({"v(out)": v["v(out)"][:-1]}), "'v\\(out\\)' has 10 points, 'time' has 11"),
    (lambda v: v["v(out)"].__setitem__(4, np.nan), "'v\\(out\\)' holds non-finite values"),
    (lambda v: v.pop("time"), "no 'time' vector"),
    (lambda v: v.update(time=np.array([0.0]), **{"v(out)": np.array([0.0])}), "has 1 points"),
])
def test_span_refused(spoil, message):
    data = vectors()
    spoil(data)
    with pytest.raises(SimulationError, match=message) as caught:
        check_span(data, "time", 0.0, 1e-9, "run.raw")
    assert str(caught.value).startswith("run.raw: ")


@pytest.mark.parametrize("cut", [0.5, 0.9])
@pytest.mark.ngspice
def test_raw_file_cut_short(tmp_path, cut):
    deck = ("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nset filetype=binary\n"
            "dc v1 0 1 0.01\nwrite divider.raw v(b)\nquit\n.endc\n.end\n")
    run_deck(deck, tmp_path, "divider")
    path = tmp_path / "divider.raw"
    assert len(read_raw(path)["v(b)"]) == 101
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * cut)])
    with pytest.raises(SimulationError, match="raw file unreadable"):
        read_raw(path)


LONG_DECK = """* long run
R1 a b 1k
C1 b 0 1p
V1 a 0 pulse(0 1 0 1p 1p 1n 2n)
.control
tran 1p 20u
quit
.endc
.end
"""
POLLS = 400


def _ngspice_of(deck: Path) -> list[int]:
    found = subprocess.run(["pgrep", "-f", str(deck)], capture_output=True, text=True)
    return [int(pid) for pid in found.stdout.split()]


@pytest.mark.ngspice
def test_ngspice_dies_with_its_runner(tmp_path):
    runner = tmp_path / "runner.py"
    runner.write_text(
        "import sys, threading\n"
        f"sys.path.insert(0, {str(ROOT)!r})\n"
        "from pathlib import Path\n"
        "from aldric.spice import run_deck\n"
        f"deck = {LONG_DECK!r}\n"
        f"worker = threading.Thread(target=run_deck, args=(deck, Path({str(tmp_path)!r}), "
        "'long'))\n"
        "worker.start()\n"
        "worker.join()\n")
    child = subprocess.Popen([sys.executable, str(runner)])
    deck = tmp_path / "long.sp"
    for _ in range(POLLS):
        if _ngspice_of(deck):
            break
        time.sleep(0.05)
    assert _ngspice_of(deck), "ngspice never started"
    child.kill()
    child.wait()
    for _ in range(POLLS):
        if not _ngspice_of(deck):
            break
        time.sleep(0.05)
    assert not _ngspice_of(deck), "ngspice outlived the process that started it"
