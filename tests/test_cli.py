# ==========================================================================
# test_cli.py  command line input checks and quantities
# ==========================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aldric import cli
from aldric.cli import UsageError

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
    assert cli.parse_load("c:17f") == 17e-15
    assert cli.parse_load("17f") == pytest.approx(17e-15, rel=1e-12)
    assert cli.parse_load("0.017p") == pytest.approx(17e-15, rel=1e-12)


@pytest.mark.parametrize("spec, message", [
    ("abc", "load 'abc' is not a number"),
    ("-3f", "load '-3f' is not a number"),
    ("0f", "must be positive"),
    ("pi:1,2", "load kind 'pi' is not built yet"),
])
def test_parse_load_refused(spec, message):
    with pytest.raises(UsageError, match=message):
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


def aldric(root, *arguments):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    environment.pop("PYTHONPATH", None)
    return subprocess.run([sys.executable, "-m", "aldric", *arguments], cwd=root,
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("arguments, message", [
    (["delay", "--cell", "nokit__inv_1"], "unknown cell 'nokit__inv_1'"),
    (["delay", "--corner", "nokit_025C_1v80"], "unknown corner 'nokit_025C_1v80'"),
    (["delay", "--slew", "1p"], "input slew 1 ps is outside the capture range 2 ps to 4000 ps"),
    (["delay", "--slew", "5n"], "input slew 5000 ps is outside the capture range"),
    (["delay", "--load", "abc"], "load 'abc' is not a number"),
    (["delay", "--load=-3f"], "load '-3f' is not a number"),
    (["delay", "--load", "pi:1,2"], "load kind 'pi' is not built yet"),
])
def test_refused_command(copy_root, arguments, message):
    before = snapshot(copy_root)

    run = aldric(copy_root, *arguments)

    assert run.returncode == 2, run.stderr
    assert f"aldric: error: {message}" in run.stderr
    assert "Traceback" not in run.stderr
    assert run.stdout == ""
    assert snapshot(copy_root) == before
