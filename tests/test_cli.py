# ==========================================================================
# test_cli.py  command line input checks and quantities
# ==========================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aldric import cli, outputs
from aldric.cli import UsageError
from aldric.pending import rows

ROOT = Path(__file__).resolve().parent.parent


# ==========================================================================
# Quantities and loads
# ==========================================================================

def test_quantity():
    assert cli.quantity("60p", "slew") == 60e-12
    assert cli.quantity("0.06n", "slew") == pytest.approx(60e-12, rel=1e-12)
    assert cli.quantity("60ps", "slew") == pytest.approx(60e-12, rel=1e-12)
    assert cli.quantity("1.5e-11", "slew") == pytest.approx(15e-12, rel=1e-12)


def test_parse_load():
    assert cli.parse_load("c:17f").c_near == 17e-15
    assert cli.parse_load("17f").c_near == pytest.approx(17e-15, rel=1e-12)
    assert cli.parse_load("17fF").c_near == pytest.approx(17e-15, rel=1e-12)
    assert cli.parse_load("0.017p").c_near == pytest.approx(17e-15, rel=1e-12)
    assert cli.parse_load("100p").c_near == pytest.approx(100e-12, rel=1e-12)
    assert cli.parse_load("1e-13F").c_near == pytest.approx(100e-15, rel=1e-12)
    ladder = cli.parse_load("rc:20,1k,200f,5f")
    assert (ladder.kind, ladder.segments, ladder.resistance) == ("rc", 20, 1e3)
    assert (ladder.c_wire, ladder.c_receiver) == pytest.approx((200e-15, 5e-15), rel=1e-12)


@pytest.mark.parametrize("spec, message", [
    ("abc", "C 'abc' is not a capacitance with a unit"),
    ("-3f", "C '-3f' is not a capacitance with a unit"),
    ("17", "C '17' is not a capacitance with a unit"),
    ("17s", "C '17s' is not a capacitance with a unit"),
    ("0f", "C must lie above 0"),
    ("100.001p", "the whole load must be at most 100 pF"),
    ("1e9f", "the whole load must be at most 100 pF"),
    ("17F", "the whole load must be at most 100 pF"),
    ("pi:1,2", "a pi load takes C_NEAR,R,C_FAR"),
    ("rc:0,1k,10f", "segment count 0 must lie between 1 and 200"),
    ("nokit:5f", "unknown kind 'nokit'"),
])
def test_parse_load_refused(spec, message):
    with pytest.raises(UsageError, match=re.escape(message)):
        cli.parse_load(spec)


# ==========================================================================
# Refused commands
# ==========================================================================

@pytest.fixture(scope="module")
def copy_root(tmp_path_factory):
    """The package, decks, cells and sign-off files in a scratch tree with its own build."""
    root = tmp_path_factory.mktemp("aldric")
    for folder in ("aldric", "decks", "cells", "signoff"):
        shutil.copytree(ROOT / folder, root / folder,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    for name in ("models/ss_125C_1v60/aldric__inv_2.json", "reports/unseen_points.md",
                 "lib/aldric/ss_125C_1v60.lib"):
        path = root / "build" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("placeholder\n")
    return root


def snapshot(root):
    return {str(p.relative_to(root)): (p.stat().st_mtime_ns, p.stat().st_size)
            for p in root.rglob("*")}


def aldric(root, *arguments, **variables):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", **variables)
    environment.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "aldric", *arguments], cwd=root,
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("arguments, message", [
    (["delay", "--cell", "nokit__inv_1"], "unknown cell 'nokit__inv_1'"),
    (["delay", "--corner", "nokit_025C_1v80"], "unknown corner 'nokit_025C_1v80'"),
    (["delay", "--slew", "1p"], "input slew 1 ps is outside the capture range 2 ps to 4000 ps"),
    (["delay", "--slew", "5n"], "input slew 5000 ps is outside the capture range"),
    (["delay", "--load", "abc"], "load 'abc': C 'abc' is not a capacitance with a unit"),
    (["delay", "--load=-3f"], "load '-3f': C '-3f' is not a capacitance with a unit"),
    (["delay", "--load", "17"], "load '17': C '17' is not a capacitance with a unit"),
    (["delay", "--load", "1e9f"], "load '1e9f': the whole load must be at most 100 pF"),
    (["delay", "--load", "pi:1,2"], "load 'pi:1,2': a pi load takes C_NEAR,R,C_FAR"),
    (["delay", "--load", "rc:20,1k,-200f"], "load 'rc:20,1k,-200f': C '-200f' is not a "
                                            "capacitance"),
    (["delay", "--load", "rc:0,1k,200f"], "load 'rc:0,1k,200f': segment count 0 must lie"),
    (["characterise", "--corners", ""], "--corners '' names no corner"),
    (["characterise", "--corners", " , "], "--corners ' , ' names no corner"),
    (["characterise", "--corners", "nokit_025C_1v80"], "unknown corner 'nokit_025C_1v80'"),
])
def test_refused_command(copy_root, arguments, message):
    before = snapshot(copy_root)

    run = aldric(copy_root, *arguments)

    assert run.returncode == 2, run.stderr
    assert f"aldric: error: {message}" in run.stderr
    assert "Traceback" not in run.stderr
    assert run.stdout == ""
    assert snapshot(copy_root) == before


@pytest.mark.parametrize("arguments", [["delay"], ["characterise", "--quiet"], ["bench"]])
def test_refused_without_device_models(copy_root, tmp_path, arguments):
    before = snapshot(copy_root)

    run = aldric(copy_root, *arguments, PDK_ROOT=str(tmp_path / "nokit"))

    assert run.returncode == 2, run.stderr
    assert "aldric: error: sky130 device models not found at " in run.stderr
    assert "Traceback" not in run.stderr
    assert snapshot(copy_root) == before


# ==========================================================================
# Left-out edges
# ==========================================================================

@pytest.fixture
def served_root(tmp_path):
    """A scratch tree whose installed set holds the built models of aldric__inv_2."""
    root = tmp_path / "aldric"
    for folder in ("aldric", "decks", "cells", "signoff"):
        shutil.copytree(ROOT / folder, root / folder,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    staged = outputs.staging_folder(root / "build")
    for corner in ("tt_025C_1v80", "ss_125C_1v60"):
        name = f"models/{corner}/aldric__inv_2.json"
        (staged / name).parent.mkdir(parents=True)
        shutil.copy(ROOT / "build" / name, staged / name)
    outputs.write_manifest(staged, json.loads((staged / name).read_text())["run"])
    outputs.install(root / "build", staged)
    (root / "signoff" / "pending").write_text(
        "left:arc:aldric__inv_2/A-Y/fall/tt_025C_1v80   left out, worst unseen error -9.9 %\n")
    return root


@pytest.mark.parametrize("edge, left", [("fall", True), ("rise", False)])
@pytest.mark.build
def test_delay_names_left_out_edge(served_root, edge, left):
    run = aldric(served_root, "delay", "--corner", "tt_025C_1v80", "--edge", edge)

    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    figures = next(k for k, line in enumerate(lines) if line.strip().startswith("aldric "))
    row = [k for k, line in enumerate(lines)
           if "left:arc:aldric__inv_2/A-Y/fall/tt_025C_1v80   left out, worst unseen error -9.9 %"
           in line]
    assert bool(row) is left
    if left:
        assert row[0] < figures


def test_default_point_is_held():
    point = cli.DEFAULT_POINT
    key = f"left:arc:{point['cell']}/{point['arc']}/{point['edge']}/{point['corner']}"
    assert key not in rows()


# ==========================================================================
# Delay into an RC ladder
# ==========================================================================

@pytest.mark.build
def test_delay_into_ladder_with_slowdown(served_root):
    from aldric import calculator
    from aldric.loads import parse_load

    run = aldric(served_root, "delay", "--edge", "rise", "--load", "rc:20,1k,200f,5f",
                 "--corner", "ss_125C_1v60")

    assert run.returncode == 0, run.stderr
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["aldric"]:
            node = " ".join(words[1:words.index("delay")])
            found[node] = float(words[words.index("delay") + 1]) * 1e-12
    assert set(found) == {"pin", "far end"}
    models = {corner: json.loads((ROOT / "build" / "models" / corner / "aldric__inv_2.json")
                                 .read_text()) for corner in ("ss_125C_1v60", "tt_025C_1v80")}
    load = parse_load("rc:20,1k,200f,5f")
    ours = {corner: calculator.load_delay(model, "A-Y", "rise", 60e-12, load)
            for corner, model in models.items()}
    assert found["far end"] == pytest.approx(ours["ss_125C_1v60"].far.delay, abs=1e-15)
    assert found["pin"] == pytest.approx(ours["ss_125C_1v60"].pin.delay, abs=1e-15)
    slowdown = ours["ss_125C_1v60"].far.delay / ours["tt_025C_1v80"].far.delay
    assert f"far end delay {slowdown:.3f}x" in run.stdout
    assert found["far end"] > found["pin"]


@pytest.mark.parametrize("ratio, verdict", [(999.9, "MISSED"), (1000.0, "met"), (1000.1, "met")])
def test_bench_target_just_past_the_limit(ratio, verdict):
    from aldric import cli
    line = cli._target("ibis view, batch of 100 per load", ratio, cli.BENCH_BATCH_TARGET)
    assert line.endswith(f"target 1000x: {verdict}")
