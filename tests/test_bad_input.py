# ==========================================================================
# test_bad_input.py  refused commands, run checks and the one ngspice
# ==========================================================================

import errno
import importlib
import inspect
import os
import pkgutil
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

import aldric
from aldric import calculator, characterise, cli, model, output, outputs, spice, verify
from aldric.capture import CAPTURE_SLEWS
from aldric.cells import cell as find_cell
from aldric.corners import corner as find_corner
from aldric.errors import AldricError
from aldric.loads import LoadError, MIN_SEGMENT, parse_load
from aldric.verify import VerifyError

ROOT = Path(__file__).resolve().parent.parent
RUN = {"commit": "0123456789ab", "command": "aldric characterise", "corners": ["tt_025C_1v80"],
       "seed": 1}
RESISTANCE = 2e3
POINT = """[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "ss_100C_1v60"
slew_ps = 41
load    = "c:7.3f"
"""


# ==========================================================================
# Served model
# ==========================================================================

def switched_model() -> dict:
    """aldric__inv_2 at tt_025C_1v80 as a 2 kohm pullup and pulldown switched at the input 50 %.

    Every capture slew holds the same curves, and C_out equals C_comp, so both
    views reduce to the switched resistor at any slew of the capture range.
    """
    cell, corner = find_cell("aldric__inv_2"), find_corner("tt_025C_1v80")
    vdd = corner.vdd
    volts = -vdd + 0.01 * np.arange(round(3 * vdd / 0.01) + 1)
    gates = -0.5 + 0.05 * np.arange(57)
    pullup = np.where(gates[:, None] < vdd / 2, (vdd - volts) / RESISTANCE, 0.0)
    pulldown = np.where(gates[:, None] > vdd / 2, -volts / RESISTANCE, 0.0)
    ccomp = 2e-15

    # Curves of each edge
    t0, dt, count = -10e-12, 0.1e-12, 201
    on = (t0 + dt * np.arange(count) > -0.5 * dt).astype(float)
    edges = {}
    for edge in ("rise", "fall"):
        ku, kd = (on, 1 - on) if edge == "rise" else (1 - on, on)
        level = (vdd * kd).tolist()
        curves = [{"slew": slew, "t0": t0, "dt": dt, "n": count, "ku": ku.tolist(),
                   "kd": kd.tolist(), "gpu": level, "gpd": level, "gate": level}
                  for slew in CAPTURE_SLEWS]
        edges[edge] = {"slews": list(CAPTURE_SLEWS), "curves": curves}

    arc = {"rfix": 1000.0,
           "iv": {"v0": float(volts[0]), "dv": 0.01, "n": len(volts),
                  "pullup": ((vdd - volts) / RESISTANCE).tolist(),
                  "pulldown": (-volts / RESISTANCE).tolist()},
           "drive": {"g0": -0.5, "dg": 0.05, "ng": len(gates), "v0": float(volts[0]), "dv": 0.01,
                     "nv": len(volts), "pullup": pullup.tolist(), "pulldown": pulldown.tolist()},
           "capacitance": {"g0": -0.2, "dg": 0.1, "n": 23, "v0": -0.2, "dv": 0.1,
                           "c_out": np.full((23, 23), ccomp).tolist(),
                           "c_m": np.zeros((23, 23)).tolist()},
           "edges": edges}
    return {"schema": model.SCHEMA_VERSION, "cell": cell.name, "corner": corner.name,
            "process": corner.process, "temp": corner.temp, "vdd": vdd, "view": "schematic",
            "hashes": model.current_hashes(cell, corner), "run": RUN,
            "capture_slews": list(CAPTURE_SLEWS),
            "ccomp": {"rule": "once", "method": "ramp", "value": ccomp, "curves": {}},
            "input_capacitance": {"A": {"rise": 2e-15, "fall": 2e-15}},
            "arcs": {"A-Y": arc}, "fallbacks": [], "drive_fallbacks": [], "excursions": []}


def install_model(build: Path, data: dict) -> Path:
    """Install a set holding the one model as given, and return its path in the set."""
    staged = outputs.staging_folder(build)
    model.write_model(data, model.model_path(staged, data["cell"], data["corner"]))
    outputs.write_manifest(staged, RUN)
    folder = outputs.install(build, staged)
    return model.model_path(folder, data["cell"], data["corner"])


# ==========================================================================
# Scratch build and command runs
# ==========================================================================

@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A scratch build with an installed set of one model, and the working folder beside it."""
    build = tmp_path / "build"
    install_model(build, switched_model())
    (build / "reports" / "unseen_points.md").write_text("placeholder\n")
    (tmp_path / "points.toml").write_text(POINT)
    monkeypatch.setattr(characterise, "BUILD", build)
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def guarded(tree, monkeypatch):
    """The scratch tree, where any capture or ngspice run fails the test."""
    def started(*arguments, **options):
        raise AssertionError("work started before the input was refused")

    for owner, name in ((characterise, "capture_all"), (verify, "run_direct"),
                        (cli, "capture_arc"), (cli, "_ngspice_times")):
        monkeypatch.setattr(owner, name, started)
    monkeypatch.setattr("aldric.audit.main", started)
    monkeypatch.setattr("aldric.mapping.main", started)
    return tree


def snapshot(root):
    return {str(p.relative_to(root)): (p.stat().st_mtime_ns, p.stat().st_size)
            for p in root.rglob("*")}


def run(capsys, *arguments):
    status = cli.main(list(arguments))
    out, err = capsys.readouterr()
    return status, out, err


def refused(capsys, root, arguments, message):
    before = snapshot(root)

    status, out, err = run(capsys, *arguments)

    assert status == 2, err
    assert f"aldric: error: {message}" in err
    assert out == ""
    assert snapshot(root) == before


def fake_ngspice(folder: Path, text: str, status: int = 0) -> Path:
    """A script that answers --version with the given text."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {status}\n")
    path.chmod(0o755)
    return path


# ==========================================================================
# Own errors
# ==========================================================================

def test_own_errors_share_one_base():
    found = []
    for module in pkgutil.iter_modules(aldric.__path__):
        if module.name == "__main__":
            continue
        loaded = importlib.import_module(f"aldric.{module.name}")
        for _, value in inspect.getmembers(loaded, inspect.isclass):
            if issubclass(value, Exception) and value.__module__ == loaded.__name__:
                found.append(value)
    assert len(found) >= 18
    for error in found:
        assert issubclass(error, AldricError), error
        assert not issubclass(error, (ValueError, RuntimeError)), error


def test_planted_value_error_is_not_bad_input(tree, capsys, monkeypatch):
    def planted(*arguments, **options):
        raise ValueError("planted inside the calculator")

    monkeypatch.setattr(calculator, "load_delay", planted)

    with pytest.raises(ValueError, match="planted inside the calculator"):
        cli.main(["delay", "--corner", "tt_025C_1v80"])
    assert "aldric: error" not in capsys.readouterr().err


# ==========================================================================
# Arguments refused before any capture
# ==========================================================================

@pytest.mark.parametrize("arguments, message", [
    (["characterise", "--cells", ","], "--cells ',' names no cell"),
    (["characterise", "--cells", " , ,"], "--cells ' , ,' names no cell"),
    (["ccomp", "--cells", ","], "--cells ',' names no cell"),
    (["characterise", "--cells", "aldric__inv_2,aldric__inv_2"],
     "--cells names cell 'aldric__inv_2' 2 times"),
    (["characterise", "--cells", "aldric__inv_2, aldric__inv_8 ,aldric__inv_2"],
     "--cells names cell 'aldric__inv_2' 2 times"),
    (["ccomp", "--cells", "aldric__inv_2,aldric__inv_2"],
     "--cells names cell 'aldric__inv_2' 2 times"),
    (["characterise", "--corners", "tt_025C_1v80,tt_025C_1v80"],
     "--corners names corner 'tt_025C_1v80' 2 times"),
    (["ccomp", "--corners", ",,"], "--corners ',,' names no corner"),
    (["characterise", "--workers", "0"], "--workers 0 must be at least 1"),
    (["delay", "--slew", "60pF"], "slew '60pF' is not a time in seconds"),
    (["bench", "--slew", "60f F"], "slew '60f F' is not a time in seconds"),
    (["characterise", "--report", "r\u00e9sum\u00e9.md"], "--report 'r\u00e9sum\u00e9.md' is not an ASCII"),
    (["characterise", "--report", "build"], "--report build is a folder, not a file"),
    (["characterise", "--report", "points.toml/summary.md"],
     "--report points.toml/summary.md cannot be written: "),
    (["characterise", "--report", "points.toml/new/summary.md"],
     "--report points.toml/new/summary.md cannot be written: "),
    (["audit", "--report", "build/reports"], "--report build/reports is a folder"),
    (["verify", "--points", "points.toml", "--report", "\u00fcber.md"],
     "--report '\u00fcber.md' is not an ASCII file name"),
    (["verify", "--points", "points.toml", "--summary", "build"],
     "--summary build is a folder, not a file"),
    (["verify", "--points", "points.toml", "--separability", "."],
     "--separability . is a folder, not a file"),
])
def test_refused_before_capture(guarded, capsys, arguments, message):
    refused(capsys, guarded, arguments, message)


# A name is taken exactly as given by every option that names cells or corners
@pytest.mark.parametrize("arguments, message", [
    (["characterise", "--cells", " aldric__inv_2 "], "unknown cell ' aldric__inv_2 '"),
    (["characterise", "--cells", "aldric__inv_2, aldric__inv_8"], "unknown cell ' aldric__inv_8'"),
    (["characterise", "--corners", "tt_025C_1v80 "], "unknown corner 'tt_025C_1v80 '"),
    (["ccomp", "--cells", " aldric__inv_2 "], "unknown cell ' aldric__inv_2 '"),
    (["delay", "--cell", " aldric__inv_2 "], "unknown cell ' aldric__inv_2 '"),
    (["capture", "--cell", " aldric__inv_2 ", "--corner", "tt_025C_1v80"],
     "unknown cell ' aldric__inv_2 '"),
    (["bench", "--cell", " aldric__inv_2 "], "unknown cell ' aldric__inv_2 '"),
    (["bench", "--corner", " tt_025C_1v80"], "unknown corner ' tt_025C_1v80'"),
])
def test_names_with_spaces_refused(guarded, capsys, arguments, message):
    refused(capsys, guarded, arguments, message)


@pytest.mark.parametrize("arguments, message", [
    (["delay", "--slew", "1.99999999p"],
     "input slew 1.99999999 ps is outside the capture range 2 ps to 4000 ps"),
    (["bench", "--slew", "4000.00001p"],
     "input slew 4000.00001 ps is outside the capture range 2 ps to 4000 ps"),
    (["delay", "--slew", "1p"], "input slew 1 ps is outside the capture range 2 ps to 4000 ps"),
])
def test_slew_just_outside_shown_to_its_digits(guarded, capsys, arguments, message):
    refused(capsys, guarded, arguments, message)


@pytest.mark.parametrize("slew", [2e-12 * (1 - 0.5e-9), 4e-9 * (1 + 0.5e-9)])
def test_slew_at_the_ends_accepted(slew):
    calculator.check_slew(slew)


# ==========================================================================
# Tampered sets
# ==========================================================================

SET_COMMANDS = [
    ["delay", "--corner", "tt_025C_1v80"],
    ["delay", "--corner", "tt_025C_1v80", "--check"],
    ["verify", "--points", "points.toml"],
    ["audit"],
    ["map"],
    ["ccomp", "--cells", "aldric__inv_2", "--corners", "tt_025C_1v80"],
    ["bench", "--corner", "tt_025C_1v80"],
]


@pytest.mark.parametrize("arguments", SET_COMMANDS, ids=" ".join)
def test_tampered_set_refused(guarded, capsys, monkeypatch, arguments):
    from aldric import audit, mapping
    build = guarded / "build"
    monkeypatch.setattr(audit, "BUILD", build)
    monkeypatch.setattr(mapping, "BUILD", build)
    path = model.model_path((build / "current").resolve(), "aldric__inv_2", "tt_025C_1v80")
    path.write_text(path.read_text() + " ")

    refused(capsys, guarded, arguments,
            f"{path} differs from the manifest of run commit {RUN['commit']}")


def test_duplicate_cell_refused_before_models_are_rewritten(guarded, capsys):
    served = model.model_path(guarded / "build", "aldric__inv_2", "tt_025C_1v80")
    before = served.read_bytes()

    status, _, err = run(capsys, "characterise", "--corners", "tt_025C_1v80",
                         "--cells", "aldric__inv_2,aldric__inv_8,aldric__inv_2", "--quiet")

    assert status == 2 and "names cell 'aldric__inv_2' 2 times" in err
    assert served.read_bytes() == before


# ==========================================================================
# Run checks: ngspice, build folder, full disk
# ==========================================================================

NGSPICE_COMMANDS = [
    ["characterise", "--quiet", "--corners", "tt_025C_1v80", "--cells", "aldric__inv_2"],
    ["delay", "--corner", "tt_025C_1v80", "--check"],
    ["verify", "--points", "points.toml"],
    ["audit"],
    ["capture", "--cell", "aldric__inv_2", "--corner", "tt_025C_1v80"],
    ["bench", "--corner", "tt_025C_1v80"],
]


@pytest.mark.parametrize("arguments", NGSPICE_COMMANDS, ids=lambda a: a[0])
def test_ngspice_absent(guarded, capsys, monkeypatch, arguments):
    monkeypatch.setattr(spice, "NGSPICE", None)

    refused(capsys, guarded, arguments, "ngspice is not on PATH; ngspice-45 is needed")


@pytest.mark.parametrize("arguments", NGSPICE_COMMANDS, ids=lambda a: a[0])
def test_ngspice_other_version(guarded, capsys, monkeypatch, arguments):
    fake = fake_ngspice(guarded / "bin", "** ngspice-44 : Circuit level simulation program")
    monkeypatch.setattr(spice, "NGSPICE", str(fake))

    refused(capsys, guarded, arguments, f"ngspice at {fake} is version 44; ngspice-45 is needed")


@pytest.mark.parametrize("text, status, message", [
    ("** ngspice-44 : Circuit level simulation program", 0, "is version 44;"),
    ("** ngspice-46 : Circuit level simulation program", 0, "is version 46;"),
    ("** ngspice-45 : Circuit level simulation program", 1, "gives no version (exit status 1)"),
    ("** ngspice : Circuit level simulation program", 0, "gives no version (exit status 0)"),
    ("** ngspice-450 : Circuit level simulation program", 0, "is version 450;"),
])
def test_ngspice_version_refused(tmp_path, monkeypatch, text, status, message):
    monkeypatch.setattr(spice, "NGSPICE", str(fake_ngspice(tmp_path, text, status)))

    with pytest.raises(spice.SimulationError, match=re.escape(message)):
        spice.ngspice()


def test_ngspice_unrunnable(tmp_path, monkeypatch):
    path = tmp_path / "ngspice"
    path.write_text("not a program\n")
    path.chmod(0o644)
    monkeypatch.setattr(spice, "NGSPICE", str(path))

    with pytest.raises(spice.SimulationError, match="cannot be run"):
        spice.ngspice()


def test_ngspice_on_path_refused(tmp_path):
    """The whole program in its own process, with a version 44 first on PATH."""
    for folder in ("aldric", "decks", "cells", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    fake = fake_ngspice(tmp_path / "bin", "** ngspice-44 : Circuit level simulation program")
    environment = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}",
                       PYTHONDONTWRITEBYTECODE="1")
    environment.pop("PYTHONPATH", None)
    before = snapshot(tmp_path)

    done = subprocess.run([sys.executable, "-m", "aldric", "capture", "--cell", "aldric__inv_2",
                           "--corner", "tt_025C_1v80"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)

    assert done.returncode == 2, done.stderr
    assert f"aldric: error: ngspice at {fake} is version 44" in done.stderr
    assert "Traceback" not in done.stderr
    assert snapshot(tmp_path) == before


def test_run_deck_uses_the_checked_ngspice(tmp_path, monkeypatch):
    """spicelib runs exactly NGSPICE, not its own first choice, and reads the version once."""
    calls = tmp_path / "calls"
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(
        "#!/bin/sh\n"
        f"echo \"$*\" >> {calls}\n"
        "if [ \"$1\" = --version ]; then echo '** ngspice-45 : fake'; exit 0; fi\n"
        "while [ $# -gt 1 ]; do [ \"$1\" = -o ] && log=$2; shift; done\n"
        "printf 'Circuit: fake\\n' > \"$log\"\n")
    fake.chmod(0o755)
    monkeypatch.setattr(spice, "NGSPICE", str(fake))

    spice.ngspice()
    log = spice.run_deck("* fake\n.end\n", tmp_path / "run", "fake")

    assert "Circuit: fake" in log
    lines = calls.read_text().splitlines()
    assert lines[0] == "--version"
    assert len(lines) == 2 and lines[1].startswith("-n ")


def test_ngspice_of_this_machine():
    assert spice.NGSPICE == shutil.which("ngspice")
    assert spice.ngspice() == spice.NGSPICE


@pytest.fixture
def read_only(guarded):
    """The scratch build folder made read-only, for root as well (immutable)."""
    build = guarded / "build"
    root = os.geteuid() == 0
    if root:
        subprocess.run(["chattr", "+i", str(build)], check=True)
    else:
        build.chmod(0o555)
    try:
        with pytest.raises(OSError):
            with tempfile.TemporaryFile(dir=build):
                pass
        yield guarded
    finally:
        if root:
            subprocess.run(["chattr", "-i", str(build)], check=True)
        else:
            build.chmod(0o755)


@pytest.mark.parametrize("arguments", NGSPICE_COMMANDS + [["map"]], ids=lambda a: a[0])
def test_read_only_build(read_only, capsys, arguments):
    build = read_only / "build"
    refused(capsys, read_only, arguments,
            f"build folder {build} cannot be written: {build}: Operation not permitted")


def test_probe_leaves_nothing(tree):
    before = snapshot(tree)

    cli.writable(tree / "build" / "runs" / "new", "runs")
    cli.report_path("summary.md", "--report")

    assert snapshot(tree) == before


def test_delay_without_check_reads_a_read_only_build(read_only, capsys):
    status, out, err = run(capsys, "delay", "--corner", "tt_025C_1v80")

    assert status == 0, err
    assert "aldric   pin" in out


def full_disk(*arguments):
    raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))


def test_full_disk_model_write(tmp_path, monkeypatch):
    path = model.model_path(tmp_path, "aldric__inv_2", "tt_025C_1v80")
    model.write_model(switched_model(), path)
    before = path.read_bytes()
    monkeypatch.setattr(output.os, "fsync", full_disk)

    with pytest.raises(model.ModelError, match="No space left on device"):
        model.write_model({"cell": "aldric__inv_2", "corner": "tt_025C_1v80"}, path)

    assert sorted(p.name for p in path.parent.iterdir()) == [path.name]
    assert path.read_bytes() == before


def _fake_capture(monkeypatch):
    monkeypatch.setattr(characterise, "capture_arc", lambda job, arc: {"phases": {}})
    monkeypatch.setattr(characterise, "build_model",
                        lambda cell, corner, captures, run: {"cell": cell.name,
                                                             "corner": corner.name})
    monkeypatch.setattr(output.os, "fsync", full_disk)


def test_full_disk_during_characterise(tree, capsys, monkeypatch):
    _fake_capture(monkeypatch)

    status, out, err = run(capsys, "characterise", "--quiet", "--workers", "1",
                           "--corners", "tt_025C_1v80", "--cells", "aldric__inv_2")

    assert status == 2, err
    assert "aldric: error: characterisation failed" in err
    assert "No space left on device" in err
    assert "Traceback" not in err
    assert not list((tree / "build").rglob("*.tmp"))
    assert not (tree / "build" / "reports" / "characterisation.md").exists()


def test_full_disk_during_characterise_keeps_model(tree, capsys, monkeypatch):
    served = model.model_path(tree / "build", "aldric__inv_2", "tt_025C_1v80")
    before = served.read_bytes()
    installed = os.readlink(tree / "build" / "current")
    _fake_capture(monkeypatch)

    status, _, _ = run(capsys, "characterise", "--quiet", "--workers", "1",
                       "--corners", "tt_025C_1v80", "--cells", "aldric__inv_2")

    assert status == 2
    assert os.readlink(tree / "build" / "current") == installed
    assert served.exists() and served.read_bytes() == before


def test_full_disk_report(tree, capsys, monkeypatch):
    monkeypatch.setattr(output.os, "fsync", full_disk)

    with pytest.raises(AldricError, match="cannot write .*summary.md: No space left on device"):
        output.write_text(tree / "summary.md", "text")
    assert sorted(p.name for p in tree.iterdir()) == ["build", "points.toml"]


# ==========================================================================
# Model files
# ==========================================================================

def test_model_path_is_a_folder(tree, capsys):
    path = model.model_path((tree / "build" / "current").resolve(), "aldric__inv_2",
                            "tt_025C_1v80")
    path.unlink()
    path.mkdir()

    refused(capsys, tree, ["delay", "--corner", "tt_025C_1v80"],
            f"{path}: not a model file: not a regular file")


def test_model_lacks_an_edge(tree, capsys):
    data = switched_model()
    del data["arcs"]["A-Y"]["edges"]["fall"]
    path = install_model(tree / "build", data)

    refused(capsys, tree, ["delay", "--corner", "tt_025C_1v80", "--edge", "rise"],
            f"{path} arc A-Y has no edge 'fall'")


def test_model_lacks_an_arc(tree, capsys):
    data = switched_model()
    data["arcs"]["B-Y"] = data["arcs"].pop("A-Y")
    path = install_model(tree / "build", data)

    refused(capsys, tree, ["delay", "--corner", "tt_025C_1v80"],
            f"{path} has no arc 'A-Y' of aldric__inv_2")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("key", ["ku", "gpu"])
def test_model_curve_shorter_than_stated(tree, capsys, edge, key):
    data = switched_model()
    curve = data["arcs"]["A-Y"]["edges"][edge]["curves"][4]
    curve[key] = curve[key][:40]
    path = install_model(tree / "build", data)

    refused(capsys, tree, ["delay", "--corner", "tt_025C_1v80", "--edge", edge],
            f"{path} arc A-Y edge {edge} curve 5 '{key}' holds 40 values, its stated size is "
            f"{curve['n']}")


# ==========================================================================
# Points files
# ==========================================================================

@pytest.mark.parametrize("text, message", [
    ("point = 5\n", "'point' is 5, not a list of [[point]] tables"),
    ("point = [1, 2]\n", "point 1 is 1, not a [[point]] table"),
    ("point = []\n", "no [[point]] entries"),
    (POINT + "slew    = 40\n", "point 1 is malformed: unknown 'slew'"),
    (POINT.replace('load    = "c:7.3f"', "load    = 7.3"),
     "point 1 is malformed: 'load' is 7.3, not a string"),
    (POINT.replace("slew_ps = 41", "slew_ps = true"),
     "point 1 is malformed: 'slew_ps' is True, not a number"),
    (POINT.replace("slew_ps = 41", "slew_ps = nan"), "point 1 is malformed: input slew nan"),
    (POINT.replace("slew_ps = 41", "slew_ps = 1.99"),
     "point 1 is malformed: input slew 1.99 ps is outside the capture range"),
    (POINT.replace("aldric__nand2_4", "nokit__nand2_1"),
     "point 1 is malformed: unknown cell 'nokit__nand2_1'"),
    (POINT.replace('"B-Y"', '"C-Y"'), "point 1 is malformed: cell aldric__nand2_4 has no arc 'C-Y'"),
    (POINT + "\n" + POINT, "points p001 and p002 are the same point"),
    (POINT + "\n" + POINT.replace('"c:7.3f"', '"7.3fF"').replace("= 41", "= 41.0"),
     "points p001 and p002 are the same point"),
    (POINT + "\n" + POINT.replace("rise", "fall") + "\n" + POINT,
     "points p001 and p003 are the same point"),
])
def test_points_refused(tmp_path, text, message):
    path = tmp_path / "points.toml"
    path.write_text(text)

    with pytest.raises(VerifyError, match=re.escape(message)):
        verify.load_points(path)


@pytest.mark.parametrize("change", [
    ("rise", "fall"), ("41", "42"), ("c:7.3f", "c:7.4f"), ("ss_100C_1v60", "ss_125C_1v60"),
    ('"B-Y"', '"A-Y"'),
])
def test_points_that_differ_in_one_field(tmp_path, change):
    path = tmp_path / "points.toml"
    path.write_text(POINT + "\n" + POINT.replace(*change))

    points = verify.load_points(path)

    assert [p.label for p in points] == ["p001", "p002"]


def test_points_file_of_eight_copies(guarded, capsys):
    copies = "\n".join([POINT, POINT.replace("rise", "fall"),
                        POINT.replace("c:7.3f", "c:9f")] * 8)
    (guarded / "points.toml").write_text(copies)

    refused(capsys, guarded, ["verify", "--points", "points.toml"],
            "points.toml: points p001 and p004 are the same point")


# ==========================================================================
# Loads
# ==========================================================================

@pytest.mark.parametrize("spec", ["17f", "17Ff", "17ff", "17fF", "17FF", "0.017p", "0.017P",
                                  "0.017pF", "0.017PF", "0.017pf", "0.017Pf", "1.7e-5n",
                                  "1.7e-5N", "1.7e-14F"])
def test_capacitance_spellings(spec):
    assert parse_load(spec).c_near == pytest.approx(17e-15, rel=1e-12)


@pytest.mark.parametrize("spec", ["100p", "0.1n", "0.1N", "1e-10F", "rc:2,1k,99.9p,0.1p"])
def test_whole_load_at_its_limit(spec):
    assert parse_load(spec).total_capacitance == pytest.approx(100e-12, rel=1e-9)


@pytest.mark.parametrize("spec", ["100.001p", "0.100001n", "rc:2,1k,99.9p,0.101p"])
def test_whole_load_past_its_limit(spec):
    with pytest.raises(LoadError, match="the whole load must be at most 100 pF"):
        parse_load(spec)


@pytest.mark.parametrize("spec, message", [
    ("17pFF", "C '17pFF' is not a capacitance with a unit; the forms are 17f, 17fF, 17PF or "
              "0.017p"),
    ("17 pF", "C '17 pF' is not a capacitance with a unit"),
    ("17x", "C '17x' is not a capacitance with a unit"),
    ("17F", "the whole load must be at most 100 pF"),
])
def test_capacitance_spellings_refused(spec, message):
    with pytest.raises(LoadError, match=re.escape(message)):
        parse_load(spec)


@pytest.mark.parametrize("text", ["60p", "60ps", "60PS", "0.06n", "0.06nS", "60e-12", "6e-11s"])
def test_slew_spellings(text):
    assert cli.quantity(text, "slew") == pytest.approx(60e-12, rel=1e-12)


@pytest.mark.parametrize("spec, segment", [
    ("pi:5f,0.001,20f", 1e-3),
    ("rc:200,0.2,200f", 1e-3),
    ("rc:20,0.02,200f,5f", 1e-3),
])
def test_least_segment_resistance_accepted(spec, segment):
    load = parse_load(spec)
    assert load.resistance / load.segments == pytest.approx(segment, rel=1e-9)
    assert MIN_SEGMENT == 1e-3


@pytest.mark.parametrize("spec", ["pi:5f,0.000999,20f", "rc:200,0.1998,200f",
                                  "rc:20,0.01998,200f,5f", "rc:20,1e-300,200f"])
def test_least_segment_resistance_refused(spec):
    with pytest.raises(LoadError, match="each segment must be at least 1 mohm"):
        parse_load(spec)


@pytest.mark.parametrize("spec", ["pi:5f,0.001,200f", "rc:20,0.02,200f,5f"])
def test_delay_at_least_segment_resistance(spec):
    """At the least resistance the wire adds next to nothing to a lumped load."""
    load = parse_load(spec)
    lumped = parse_load(f"{load.total_capacitance * 1e15:.6g}f")

    wire = calculator.load_delay(switched_model(), "A-Y", "rise", 60e-12, load)
    alone = calculator.load_delay(switched_model(), "A-Y", "rise", 60e-12, lumped)

    assert wire.pin.delay == pytest.approx(alone.pin.delay, rel=1e-3)
    assert wire.far.delay == pytest.approx(alone.pin.delay, rel=1e-3)


def test_ladder_of_negligible_resistance_refused(guarded, capsys):
    refused(capsys, guarded, ["delay", "--load", "rc:20,1e-300,200f"],
            "load 'rc:20,1e-300,200f': R / N is 5e-302 ohm, each segment must be at least "
            "1 mohm")


# ==========================================================================
# Install script
# ==========================================================================

def test_install_refuses_other_ngspice(tmp_path):
    (tmp_path / "scripts").mkdir()
    shutil.copy(ROOT / "scripts" / "install.sh", tmp_path / "scripts" / "install.sh")
    fake = fake_ngspice(tmp_path / "bin", "** ngspice-44 : Circuit level simulation program")
    environment = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}")

    done = subprocess.run(["bash", str(tmp_path / "scripts" / "install.sh")], env=environment,
                          capture_output=True, text=True)

    assert done.returncode == 1
    assert f"install: ngspice at {fake} is version 44; ngspice-45 is needed" in done.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bin", "scripts"]
