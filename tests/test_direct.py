# ==========================================================================
# test_direct.py  steps, windows and runs of the direct references
# ==========================================================================

import math
import re

import pytest

from aldric import verify
from aldric.capture import INPUT_DELAY, max_step, ramp_time
from aldric.loads import Load, parse_load
from aldric.spice import SimulationError
from aldric.verify import Point

CORNER = "ss_125C_1v60"
SLEW   = 2e-12
OLD_WINDOW_POINTS = 5000         # the floor of window / 5000 that direct runs no longer take

# A capacitance of 2**-40 F (0.909 pF) scales a resistance exactly, so a wire
# can be built whose time constant equals the split limit to the last bit.
EXACT_FARADS = 2.0 ** -40


def buffer_point(load, label="p001", slew=SLEW):
    load = parse_load(load) if isinstance(load, str) else load
    return Point("aldric__buf_16", "A-X", "fall", CORNER, slew, load, label=label)


def runs_of(deck, label):
    """Nodes, maximum step and stops of every run of one point, in deck order."""
    found = []
    for block in re.split(r"^\* ---- point ", deck, flags=re.MULTILINE)[1:]:
        if block.split()[0] != label:
            continue
        stops = re.search(r"^foreach stop (.+)$", block, re.MULTILINE).group(1).split()
        tran = re.search(r"^  tran (\S+) \$stop 0 (\S+)$", block, re.MULTILINE)
        assert tran.group(1) == tran.group(2)
        nodes = tuple(re.findall(r" node=(pin|far) ", block))
        found.append((nodes, float(tran.group(1)), [float(stop) for stop in stops]))
    return found


def wire_at_limit(scale=1.0, slew=SLEW):
    limit = verify.SPLIT_TAU * verify.pin_window(slew)
    load = Load("pi", c_near=1e-15, resistance=limit / EXACT_FARADS * scale,
                c_wire=EXACT_FARADS, segments=1)
    assert (verify.wire_tau(load) == limit) == (scale == 1.0)
    return load


# ==========================================================================
# Step of the pin run
# ==========================================================================

@pytest.mark.parametrize("load", [
    "c:1f",                     # 223 ps at 0.04 ps, already past window / 5000
    "c:100p",
    "rc:10,1k,300f,5f",         # far end in the pin run
    "pi:1f,1meg,1p",            # far end in a run of its own
])
def test_pin_step_is_the_rule_whatever_the_window(load):
    point = buffer_point(load)
    rule = max_step(SLEW, True)
    pin_run = runs_of(verify.direct_deck([point]), "p001")[0]
    assert pin_run[0][0] == "pin"
    assert pin_run[1] == pytest.approx(rule, rel=1e-11)
    assert len(pin_run[2]) == verify.DIRECT_DOUBLINGS + 1
    assert pin_run[2][0] / OLD_WINDOW_POINTS > rule


def test_fine_step_keeps_its_own_step():
    point = buffer_point("pi:1f,1meg,1p", slew=1500e-12)
    deck = verify.direct_deck([point], step=lambda slew, multi_stage: 0.5e-12)
    assert [run[1] for run in runs_of(deck, "p001")] == [0.5e-12, 0.5e-12]


# ==========================================================================
# Split of pin and far end
# ==========================================================================

def test_far_end_in_pin_run_at_limit():
    point = buffer_point(wire_at_limit())
    assert not verify.split(point)
    ((nodes, step, stops),) = runs_of(verify.direct_deck([point]), "p001")
    assert nodes == ("pin", "far")
    assert step == pytest.approx(max_step(SLEW, True), rel=1e-11)
    assert stops[0] >= verify.pin_window(SLEW) + verify.SETTLE_TAU * verify.wire_tau(point.load)


def test_far_end_run_apart_past_limit():
    point = buffer_point(wire_at_limit(1 + 1e-9))
    assert verify.split(point)
    (pin, far) = runs_of(verify.direct_deck([point]), "p001")
    assert pin[0] == ("pin",) and far[0] == ("far",)
    assert pin[1] == pytest.approx(max_step(SLEW, True), rel=1e-11)
    assert far[1] == pytest.approx(max_step(0.5 * verify.wire_tau(point.load)), rel=1e-11)
    assert pin[2][0] < verify.pin_window(SLEW) + pin[1]
    assert far[2][0] >= verify.pin_window(SLEW) + verify.SETTLE_TAU * verify.wire_tau(point.load)


@pytest.mark.parametrize("load", ["c:1f", "pi:1f,1k,30f", "rc:20,1k,200f,5f"])
def test_no_split_below_limit(load):
    point = buffer_point(load)
    assert not verify.split(point)
    assert len(runs_of(verify.direct_deck([point]), "p001")) == 1


def test_far_edge_is_half_the_wire_time_constant():
    assert verify.far_edge(parse_load("rc:20,1k,200f,5f")) == pytest.approx(102.5e-12)
    assert verify.far_edge(parse_load("pi:1f,1meg,1p")) == pytest.approx(0.5e-6)


# ==========================================================================
# Stops of the windows
# ==========================================================================

@pytest.mark.parametrize("cell, arc, edge, slew, load", [
    ("aldric__nand2_4", "B-Y", "fall", 12e-12, "rc:9,350,120f,4f"),
    ("aldric__buf_16", "A-X", "fall", 2e-12, "pi:1f,1meg,1p"),
    ("aldric__inv_2", "A-Y", "rise", 700e-12, "c:30f"),
])
def test_stops_lie_whole_steps_after_ramp(cell, arc, edge, slew, load):
    point = Point(cell, arc, edge, CORNER, slew, parse_load(load), label="p001")
    ramp_end = INPUT_DELAY + float(f"{ramp_time(slew):.6g}")
    for _, step, stops in runs_of(verify.direct_deck([point]), "p001"):
        first = round((stops[0] - ramp_end) / step)
        for doubling, stop in enumerate(stops):
            count = (stop - ramp_end) / step
            assert count == pytest.approx(first * 2 ** doubling, abs=1e-3)


# ==========================================================================
# Runs in ngspice
# ==========================================================================

@pytest.mark.ngspice
def test_pin_into_far_load_matches_lumped_pin(tmp_path):
    wire, lumped = buffer_point("pi:1f,1meg,1p"), buffer_point("c:1f", "p002")
    verify.run_direct([wire, lumped], tmp_path, workers=2)
    for figure in ("delay", "slew"):
        assert wire.direct[("pin", figure)] == pytest.approx(lumped.direct[("pin", figure)],
                                                             rel=0.01)
    assert wire.direct[("far", "delay")] == pytest.approx(math.log(2) * 1e-6, rel=0.01)


@pytest.mark.ngspice
def test_left_out_edge_point_runs(tmp_path):
    listed = {(p.cell, p.arc, p.edge, p.corner, round(p.slew * 1e12, 6), p.load.spec()): p
              for p in verify.load_points()}
    point = listed[("aldric__nand2_4", "B-Y", "fall", CORNER, 12, "rc:9,350,120f,4f")]
    verify.run_direct([point], tmp_path, workers=1)
    assert set(point.direct) == {(node, figure) for node in ("pin", "far")
                                 for figure in ("delay", "slew")}
    assert point.direct[("far", "delay")] > point.direct[("pin", "delay")] > 0


@pytest.mark.ngspice
def test_failed_run_fails_with_ngspice_message(tmp_path, monkeypatch):
    # A stop on ngspice's own step grid, 1.5 steps past the ramp's last corner
    # and then whole steps, is the window that once ended on a sliver.
    point = Point("aldric__nand2_4", "B-Y", "fall", CORNER, 12e-12,
                  parse_load("rc:9,350,120f,4f"), label="p001")
    monkeypatch.setattr(verify, "stops", lambda ramp_end, window, step: (4.57e-10,))
    decks = []
    real = verify.run_deck

    def counted(deck, folder, name):
        decks.append(deck)
        return real(deck, folder, name)
    monkeypatch.setattr(verify, "run_deck", counted)
    with pytest.raises(SimulationError, match="Timestep too small; time = 4.57e-10"):
        verify.run_direct([point], tmp_path, workers=1)
    assert len(decks) == 1
    assert point.direct == {}
