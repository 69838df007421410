# ==========================================================================
# test_outputs.py  output sets, partial runs, run folders and signals
# ==========================================================================

import json
import multiprocessing
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from aldric import audit, characterise, cli, mapping, outputs, verify
from aldric.capture import CaptureError
from aldric.cells import LIBRARIES, cell as find_cell
from aldric.corners import BUILT_CORNERS, LIMIT_CORNERS
from aldric.loads import Load
from aldric.model import model_path, write_model
from aldric.outputs import SetError

CELLS   = LIBRARIES["aldric"]
RUN     = {"commit": "0123456789ab", "command": "aldric characterise", "corners": BUILT_CORNERS,
           "seed": 1}
OTHER   = dict(RUN, commit="ba9876543210")
LIMITS  = {"tt_025C_1v80": 281.3e-15, "ss_100C_1v60": 171.0e-15,
           "ss_n40C_1v60": 190.0e-15, "ss_125C_1v60": 155.7e-15}
SLEWS   = [0.002e-9, 0.01e-9, 0.08e-9, 0.35e-9, 1.5e-9, 4e-9]
LOADS   = [0.5e-15, 2e-15, 8e-15, 30e-15, 120e-15]
POLLS   = 600
POLL    = 0.05           # s between polls of a child's progress


# ==========================================================================
# Calculator-only fakes
# ==========================================================================

def fake_model(cell, corner, captures, run, view="schematic"):
    return {"cell": cell.name, "corner": corner.name, "run": run,
            "arcs": {arc.name: {"rfix": 1000.0} for arc in cell.arcs},
            "ccomp": {"value": 1e-15},
            "input_capacitance": {pin: {"rise": 2e-15, "fall": 2.1e-15} for pin in cell.inputs},
            "fallbacks": [], "drive_fallbacks": [], "excursions": []}


def fake_capture(job, arc):
    job.run_dir.mkdir(parents=True, exist_ok=True)
    (job.run_dir / f"{arc.name}.log").write_text("captured\n")
    return {"phases": {}}


def fake_load(source, cell_name, corner_name):
    return json.loads(model_path(Path(source), cell_name, corner_name).read_text())


def fake_transition_load(model, arc, edge, target, view):
    return LIMITS[model["corner"]] + (1e-15 if edge == "rise" else 0.0)


def fake_tables():
    s, c = np.meshgrid(SLEWS, LOADS, indexing="ij")
    return {"cell_rise":       14e-12 + 0.31 * s + 4.2e3 * c,
            "rise_transition": 21e-12 + 0.05 * s + 7.5e3 * c,
            "cell_fall":       12e-12 + 0.12 * s + 2.9e3 * c,
            "fall_transition": 16e-12 + 0.04 * s + 5.1e3 * c}


def fake_entry(model, cell_name, cmax, residues, left, view):
    cell = find_cell(cell_name)
    residues.append({"cell": cell_name, "arc": cell.arcs[0].name, "corner": model["corner"],
                     "edges": ["rise", "fall"], "points": len(LOADS), "converged": True,
                     "table": "cell_rise", "residue": 0.1e-12, "value": 20e-12, "ratio": 0.2,
                     "slew_table": "cell_fall", "slew_at": 2.6e-9, "slew_load": 3e-15,
                     "slew_residue": 0.5e-12, "slew_value": 60e-12, "slew_ratio": 0.25,
                     "load_bound_residue": 0.1e-12, "load_bound_ratio": 0.05,
                     "centre_table": "cell_fall", "centre_residue": 0.6e-12,
                     "centre_ratio": 0.3})
    return {"name": cell_name, "area": cell.area,
            "inputs": [{"name": pin, "rise_capacitance": 2e-15, "fall_capacitance": 2.1e-15}
                       for pin in cell.inputs],
            "outputs": [{"name": cell.output, "function": cell.function,
                         "max_capacitance": cmax}],
            "arcs": [{"related_pin": arc.related_pin, "pin": arc.pin,
                      "timing_sense": arc.timing_sense, "timing_type": "combinational",
                      "index_1": SLEWS, "index_2": LOADS, "tables": fake_tables()}
                     for arc in cell.arcs]}


FAKES = {"capture_arc": fake_capture, "build_model": fake_model, "_load": fake_load,
         "load_for_transition": fake_transition_load, "cell_entry": fake_entry}


def use_fakes(setattr_=setattr, **more):
    for name, value in {**FAKES, **more}.items():
        setattr_(characterise, name, value)


def fake_run(build, cells=CELLS, corners=BUILT_CORNERS, run=RUN):
    return characterise.run_library("aldric", list(cells), list(corners), run, workers=2,
                                    build=build)


@pytest.fixture
def installed(tmp_path, monkeypatch):
    """A scratch build with a whole set of the fakes installed."""
    use_fakes(monkeypatch.setattr)
    build = tmp_path / "build"
    fake_run(build)
    return build


def tree(folder):
    folder = Path(folder)
    return {str(p.relative_to(folder)): (os.readlink(p) if p.is_symlink() else p.read_bytes())
            for p in sorted(folder.rglob("*")) if p.is_symlink() or p.is_file()}


# ==========================================================================
# Set install
# ==========================================================================

def test_whole_run_installs_one_set(installed):
    folder = outputs.check_set(installed)

    assert (installed / "current").resolve() == folder
    assert [p.name for p in (installed / "sets").iterdir()] == [folder.name]
    for name in outputs.LINKED:
        assert os.readlink(installed / name) == f"current/{name}"
    assert (installed / "lib/aldric/ss_125C_1v60.lib").read_text() == \
        (folder / "lib/aldric/ss_125C_1v60.lib").read_text()
    assert sorted(p.name for p in (installed / "verilog").iterdir()) == \
        sorted(f"{c}.v" for c in CELLS)
    assert json.loads((installed / "reports/characterise.json").read_text())["run"] == RUN
    manifest = json.loads((folder / outputs.MANIFEST).read_text())
    assert manifest["run"] == RUN
    assert "verilog/aldric__inv_2.v" in manifest["files"]
    assert not list((installed / "staging").iterdir())
    assert not list((installed / "runs" / "characterise").iterdir())


def test_next_install_removes_the_set_before_it(installed):
    first = outputs.check_set(installed)

    fake_run(installed, run=OTHER)

    second = outputs.check_set(installed)
    assert second != first and not first.exists()
    assert [p.name for p in (installed / "sets").iterdir()] == [second.name]
    assert f"commit {OTHER['commit']}" in \
        (installed / "lib/aldric/tt_025C_1v80.lib").read_text().splitlines()[1]


def test_first_install_replaces_folders_of_an_older_tree(tmp_path, monkeypatch):
    use_fakes(monkeypatch.setattr)
    build = tmp_path / "build"
    for name in ("models/tt_025C_1v80/old.json", "lib/aldric/old.lib", "verilog/old.v",
                 "reports/characterise.json", "reports/unseen_points.md"):
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        (build / name).write_text("older tree\n")

    fake_run(build)

    outputs.check_set(build)
    assert not (build / "models/tt_025C_1v80/old.json").exists()
    assert not (build / "lib/aldric/old.lib").exists()
    assert not (build / "verilog/old.v").exists()
    assert (build / "reports/characterise.json").is_symlink()
    assert (build / "reports/unseen_points.md").read_text() == "older tree\n"
    assert not [p for p in build.iterdir() if p.name.endswith(".old")]


def test_install_refuses_a_set_without_manifest(installed):
    before = tree(installed / "sets")
    staged = outputs.staging_folder(installed)
    (staged / "models").mkdir()

    with pytest.raises(SetError, match="has no manifest"):
        outputs.install(installed, staged)

    assert tree(installed / "sets") == before
    assert (installed / "current").resolve().parent == installed / "sets"
    assert staged.is_dir()


def test_install_refuses_a_mixed_set(installed):
    before = tree(installed / "sets")
    staged = outputs.staging_folder(installed)
    library = staged / "lib/aldric/tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    library.write_text((installed / "lib/aldric/tt_025C_1v80.lib").read_text())
    outputs.write_manifest(staged, OTHER)

    with pytest.raises(SetError, match=f"written by run commit {RUN['commit']}.* but the "
                                          f"manifest names run commit {OTHER['commit']}"):
        outputs.install(installed, staged)

    assert tree(installed / "sets") == before


# ==========================================================================
# Check of the installed set
# ==========================================================================

@pytest.mark.parametrize("line, found", [(outputs._HEADER_LINES, True),
                                         (outputs._HEADER_LINES + 1, False)])
def test_run_line_within_the_header(tmp_path, line, found):
    path = tmp_path / "nokit.lib"
    lines = ['library ("nokit") {'] + ["    /* header */"] * (line - 2) \
        + ["    /* ALDRIC run commit abc, seed 1 */", "}"]
    path.write_text("\n".join(lines) + "\n")

    if found:
        assert outputs.liberty_run(path) == "commit abc, seed 1"
    else:
        with pytest.raises(SetError, match="the Liberty header names no run"):
            outputs.liberty_run(path)

def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("edited, corner, liberty_run, model_run", [
    ("lib/aldric/ss_100C_1v60.lib", "ss_100C_1v60", OTHER, RUN),
    ("models/ss_125C_1v60/aldric__buf_16.json", "ss_125C_1v60", RUN, OTHER),
])
def test_liberty_and_model_of_two_runs_refused(installed, edited, corner, liberty_run,
                                               model_run):
    folder = outputs.check_set(installed)
    old, new = (f"commit {RUN['commit']}", f"commit {OTHER['commit']}") \
        if edited.endswith(".lib") else (f'"commit": "{RUN["commit"]}"',
                                         f'"commit": "{OTHER["commit"]}"')
    edit(folder / edited, old, new)

    with pytest.raises(SetError) as caught:
        outputs.check_set(installed)

    message = str(caught.value)
    assert f"{corner}.lib was written by run commit {liberty_run['commit']}" in message
    assert f".json by run commit {model_run['commit']}" in message


def test_whole_set_of_another_run_refused(installed):
    folder = outputs.check_set(installed)
    manifest = json.loads((folder / outputs.MANIFEST).read_text())
    manifest["run"] = OTHER
    (folder / outputs.MANIFEST).write_text(json.dumps(manifest))

    with pytest.raises(SetError, match=f"written by run commit {RUN['commit']}.*manifest "
                                          f"names run commit {OTHER['commit']}"):
        outputs.check_set(installed)


def test_edited_verilog_refused(installed):
    folder = outputs.check_set(installed)
    edit(folder / "verilog/aldric__inv_8.v", "endmodule", "endmodule ")

    with pytest.raises(SetError, match=r"aldric__inv_8\.v differs from the manifest of run "
                                          f"commit {RUN['commit']}"):
        outputs.check_set(installed)


@pytest.mark.parametrize("damage, message", [
    (lambda f: (f / "manifest.json").unlink(), "has no manifest"),
    (lambda f: (f / "manifest.json").write_text('{"run": '), "not a manifest"),
    (lambda f: (f / "manifest.json").write_text('{"run": {}, "files": {"a": "b"}}'),
     "the run identifier lacks"),
    (lambda f: (f / "verilog/aldric__inv_2.v").unlink(), "named in the manifest .* but missing"),
    (lambda f: (f / "models/tt_025C_1v80/nokit.json").write_text("{}"),
     "nokit.json: the model names no run"),
    (lambda f: (f / "verilog/nokit.v").write_text(""), "nokit.v is not in the manifest"),
    (lambda f: edit(f / "lib/aldric/tt_025C_1v80.lib", "/* ALDRIC run", "/* run"),
     "the Liberty header names no run"),
    (lambda f: (f / "lib/aldric/tt_025C_1v80.lib").write_bytes(b"\xff\xfe"),
     "Liberty file cannot be read"),
])
def test_damaged_set_refused(installed, damage, message):
    damage(outputs.check_set(installed))

    with pytest.raises(SetError, match=message):
        outputs.check_set(installed)


def test_build_without_set_refused(tmp_path):
    with pytest.raises(SetError, match="no output set is installed"):
        outputs.check_set(tmp_path)


def test_folder_beside_the_set_refused(installed):
    (installed / "lib").unlink()
    (installed / "lib/aldric").mkdir(parents=True)

    with pytest.raises(SetError, match="build/lib does not lead to the installed set"):
        outputs.check_set(installed)


def test_missing_set_refused(installed):
    folder = outputs.check_set(installed)
    os.rename(folder, folder.with_name("gone"))

    with pytest.raises(SetError, match="the installed output set is missing"):
        outputs.check_set(installed)


@pytest.mark.parametrize("arguments", [["delay"], ["delay", "--check"], ["verify"], ["audit"],
                                       ["map"], ["ccomp"], ["bench"]], ids=" ".join)
def test_commands_refuse_a_mixed_set(installed, tmp_path, arguments):
    folder = outputs.check_set(installed)
    edit(folder / "lib/aldric/tt_025C_1v80.lib", f"commit {RUN['commit']}",
         f"commit {OTHER['commit']}")
    before = tree(installed)
    log = tmp_path / "log"

    child = command_child(installed, arguments, log)
    child.start()
    child.join(POLLS * POLL)

    assert child.exitcode == 2
    (line,) = log.read_text().splitlines()
    assert line.startswith(f"aldric: error: {folder}/lib/aldric/tt_025C_1v80.lib was written "
                           f"by run commit {OTHER['commit']}")
    assert tree(installed) == before


# ==========================================================================
# Partial runs and max_capacitance
# ==========================================================================

def test_partial_run_leaves_the_library(installed):
    before = tree(installed / "sets")

    result = fake_run(installed, cells=["aldric__inv_2"], corners=["ss_125C_1v60"], run=OTHER)

    assert not result["whole"]
    assert tree(installed / "sets") == before
    outputs.check_set(installed)
    folder = result["folder"]
    assert folder.parent == installed / "partial"
    assert (folder / "README.txt").read_text().splitlines()[0] == (
        "This is a partial run of aldric__inv_2 at ss_125C_1v60. It was not installed, and "
        "the library in build/lib was not touched.")
    assert sorted(p.name for p in (folder / "lib/aldric").iterdir()) == ["ss_125C_1v60.lib"]
    assert outputs.check_folder(folder)["run"] == OTHER


@pytest.mark.parametrize("runs", [outputs.PARTIAL_SETS, outputs.PARTIAL_SETS + 1])
def test_partial_sets_kept_by_count(installed, runs):
    kept = [fake_run(installed, cells=["aldric__inv_2"], corners=["tt_025C_1v80"],
                     run=OTHER)["folder"] for _ in range(runs)]

    assert sorted(p.name for p in (installed / "partial").iterdir()) == \
        sorted(folder.name for folder in kept[-outputs.PARTIAL_SETS:])
    assert kept[-1].is_dir() and (runs == outputs.PARTIAL_SETS) is kept[0].is_dir()


def test_oldest_partial_set_removed_whatever_its_name(tmp_path):
    partial = tmp_path / "build" / "partial"
    ages = {"a": 3, "b": 1, "c": 2}
    for name, age in ages.items():
        manifest = partial / name / outputs.MANIFEST
        manifest.parent.mkdir(parents=True)
        manifest.write_text("{}")
        os.utime(manifest, ns=(age * 10**9, age * 10**9))
    staged = outputs.staging_folder(tmp_path / "build")
    (staged / outputs.MANIFEST).write_text("{}")
    os.utime(staged / outputs.MANIFEST, ns=(0, 0))

    folder = outputs.keep_partial(tmp_path / "build", staged)

    assert sorted(p.name for p in partial.iterdir()) == sorted(["a", "c", folder.name])


@pytest.mark.parametrize("cells, corners, whole", [
    (CELLS, BUILT_CORNERS[:3], False),
    (CELLS[1:], BUILT_CORNERS, False),
    (CELLS + ["nokit__inv_1"], BUILT_CORNERS, False),
    (list(reversed(CELLS)), list(reversed(BUILT_CORNERS)), True),
])
def test_whole_library_by_cells_and_corners(cells, corners, whole):
    assert characterise.whole_library("aldric", cells, corners) is whole


@pytest.mark.parametrize("cells, corners, message", [
    ([], BUILT_CORNERS, "the run names no cell"),
    (["aldric__inv_2", "aldric__inv_8", "aldric__inv_2"], BUILT_CORNERS,
     "the run names cell aldric__inv_2 twice"),
    (CELLS, [], "the run names no corner"),
    (CELLS, ["ss_125C_1v60", "ss_125C_1v60"], "the run names corner ss_125C_1v60 twice"),
])
def test_repeated_or_missing_name_refused_before_capture(tmp_path, monkeypatch, cells, corners,
                                                         message):
    def refused(*arguments):
        raise AssertionError("a capture was started")
    use_fakes(monkeypatch.setattr, capture_job=refused)
    build = tmp_path / "build"

    with pytest.raises(characterise.CharacteriseError, match=message):
        fake_run(build, cells=cells, corners=corners)

    assert not build.exists()


def test_max_capacitance_of_one_corner_and_of_all(tmp_path, monkeypatch):
    use_fakes(monkeypatch.setattr)

    one = fake_run(tmp_path / "one", cells=["aldric__inv_2"], corners=["tt_025C_1v80"])
    every = fake_run(tmp_path / "every", cells=["aldric__inv_2"], corners=BUILT_CORNERS)

    assert one["max_capacitance"] == every["max_capacitance"] == \
        {"aldric__inv_2": (LIMITS["ss_125C_1v60"], "ss_125C_1v60")}
    assert one["limit_only"] == [k for k in LIMIT_CORNERS if k != "tt_025C_1v80"]
    assert every["limit_only"] == []
    folder = one["folder"]
    assert sorted(p.name for p in (folder / "lib/aldric").iterdir()) == ["tt_025C_1v80.lib"]
    assert sorted(p.name for p in (folder / "models").iterdir()) == sorted(LIMIT_CORNERS)
    for result in (one, every):
        text = (result["folder"] / "lib/aldric/tt_025C_1v80.lib").read_text()
        assert re.search(r"max_capacitance +: 0\.15570+;", text)


def test_failed_run_leaves_the_set_in_place(installed, monkeypatch):
    def failing(job, arc):
        if job.cell.name == "aldric__nand2_4" and job.corner.name == "ss_n40C_1v60":
            raise CaptureError("steady-state criterion missed")
        return fake_capture(job, arc)
    monkeypatch.setattr(characterise, "capture_arc", failing)
    before = tree(installed)

    with pytest.raises(characterise.CharacteriseError,
                       match="aldric__nand2_4 at ss_n40C_1v60: steady-state criterion"):
        fake_run(installed, run=OTHER)

    after = tree(installed)
    assert {k: v for k, v in after.items() if not k.startswith("runs/")} == before
    assert not list((installed / "staging").iterdir())


# ==========================================================================
# Phase times
# ==========================================================================

FIRST_JOB  = {"vt": {"seconds": 2.5, "runs": 68}, "iv": {"seconds": 0.25, "runs": 2},
              "model": {"seconds": 0.125, "runs": 1}}
SECOND_JOB = {"ac": {"seconds": 9.0, "runs": 1080}, "iv": {"seconds": 0.5, "runs": 2},
              "vt": {"seconds": 1.0, "runs": 70}}


def test_phases_summed_in_either_order():
    forward = characterise.add_phases(FIRST_JOB, SECOND_JOB)
    backward = characterise.add_phases(SECOND_JOB, FIRST_JOB)

    assert list(forward.items()) == list(backward.items()) == [
        ("iv", {"seconds": 0.75, "runs": 4}), ("vt", {"seconds": 3.5, "runs": 138}),
        ("ac", {"seconds": 9.0, "runs": 1080}), ("model", {"seconds": 0.125, "runs": 1})]


@pytest.mark.parametrize("record, message", [
    ({"tables ": {"seconds": 1.0, "runs": 1}}, "unknown phase 'tables '"),
    ({"ac": {"seconds": -0.001, "runs": 1}}, "phase ac: -0.001 s over 1 runs"),
    ({"ac": {"seconds": float("nan"), "runs": 1}}, "phase ac: nan s over 1 runs"),
    ({"ac": {"seconds": 1.0, "runs": -1}}, "phase ac: 1.0 s over -1 runs"),
])
def test_phase_record_refused(record, message):
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.add_phases(FIRST_JOB, record)


def untimed_capture(job, arc):
    fake_capture(job, arc)
    return {}


def test_capture_without_phase_times_fails(tmp_path, monkeypatch):
    use_fakes(monkeypatch.setattr, capture_arc=untimed_capture)

    with pytest.raises(characterise.CharacteriseError,
                       match="aldric__inv_2 at tt_025C_1v80: aldric__inv_2 A-Y tt_025C_1v80: "
                             "the capture returned no phase times"):
        fake_run(tmp_path / "build", cells=["aldric__inv_2"], corners=["tt_025C_1v80"])


def timed_capture(job, arc):
    fake_capture(job, arc)
    return {"phases": {"start": {"seconds": 8.5, "runs": 1},
                       "ac": {"seconds": 0.25 if job.corner.name == "tt_025C_1v80" else 0.5,
                              "runs": 1080}}}


def test_phases_of_a_run_summed_and_reported(tmp_path, monkeypatch):
    use_fakes(monkeypatch.setattr, capture_arc=timed_capture)
    cells = ["aldric__inv_2", "aldric__nand2_4"]
    sessions = 3 * len(LIMIT_CORNERS)

    result = fake_run(tmp_path / "build", cells=cells, corners=BUILT_CORNERS)

    phases = result["phases"]
    assert list(phases) == ["start", "ac", "model", "limits", "tables", "reports"]
    assert phases["start"] == {"seconds": 8.5 * sessions, "runs": sessions}
    assert phases["ac"] == {"seconds": 0.25 * 3 + 0.5 * (sessions - 3), "runs": 1080 * sessions}
    assert phases["model"]["runs"] == 2 * len(LIMIT_CORNERS)
    assert phases["limits"]["runs"] == phases["tables"]["runs"] == 0
    assert phases["reports"]["runs"] == len(cells) + len(outputs.REPORTS)
    report = json.loads((result["folder"] / "reports/characterise.json").read_text())
    assert report["phases"] == characterise.phase_rows(phases)
    assert report["phases"][0] == {"phase": "ngspice start", "clock": "ngspice",
                                   "seconds": 8.5 * sessions, "runs": sessions,
                                   "counted": "sessions (deck and device models read)"}


def test_kernel_calls_of_a_limit_counted(monkeypatch):
    calls = []

    def lumped_delay(model, arc, edge, slew, load, view):
        calls.append(load)
        characterise.calculator.kernel_calls += 1
        return SimpleNamespace(slew=1e-9 + load / 100e-15 * 1e-9)
    monkeypatch.setattr(characterise.calculator, "lumped_delay", lumped_delay)

    load, phase = characterise.timed_calls(lambda: characterise.load_for_transition(
        {"cell": "aldric__inv_2"}, "A-Y", "rise", characterise.MAX_TRANSITION, "drive"))

    assert load == pytest.approx(50e-15, rel=1e-3)
    assert phase["runs"] == len(calls) > characterise.LIMIT_HALVINGS
    assert phase["seconds"] >= 0
    _, again = characterise.timed_calls(lambda: None)
    assert again["runs"] == 0


# ==========================================================================
# Command line
# ==========================================================================

def command_child(build, arguments, log):
    """Run the command line in a forked child with the fakes and a scratch build."""
    def target():
        stream = open(log, "w", buffering=1)
        os.dup2(stream.fileno(), 1)
        os.dup2(stream.fileno(), 2)
        sys.stdout = sys.stderr = stream
        use_fakes()
        characterise.BUILD = audit.BUILD = mapping.BUILD = build
        sys.exit(cli.main(arguments))
    return multiprocessing.get_context("fork").Process(target=target)


def test_partial_run_and_its_phases_are_printed(tmp_path):
    log = tmp_path / "log"
    child = command_child(tmp_path / "build", ["characterise", "--quiet", "--workers", "2",
                                               "--cells", "aldric__inv_2",
                                               "--corners", "tt_025C_1v80"], log)
    child.start()
    child.join(POLLS * POLL)

    lines = log.read_text().splitlines()
    assert child.exitcode == 0, lines
    assert "limit: ss_100C_1v60, ss_n40C_1v60, ss_125C_1v60 captured for max_capacitance " \
           "only, no Liberty written for them" in lines
    (line,) = [line for line in lines if line.startswith("partial: ")]
    assert line.startswith("partial: This is a partial run of aldric__inv_2 at tt_025C_1v80. "
                           "It was not installed, and the library in build/lib was not "
                           "touched. Its set is ")
    assert not (tmp_path / "build" / "current").exists()

    # The phase table, printed under --quiet
    start = lines.index("phases: seconds summed over every job, ngspice phases by the "
                        "session's own clock (wall time), the others CPU time")
    assert lines[start + 1].split() == ["phase", "clock", "seconds", "runs", "counted"]
    rows = [line.split(maxsplit=4) for line in lines[start + 2:start + 6]]
    assert [row[0] for row in rows] == ["model", "limits", "tables", "reports"]
    assert [(row[1], row[3]) for row in rows] == [
        ("CPU", "4"), ("CPU", "0"), ("CPU", "0"), ("CPU", str(1 + len(outputs.REPORTS)))]
    assert rows[3][4] == "files written (Verilog and reports)"
    assert float(rows[0][2]) >= 0


@pytest.mark.parametrize("cells, message", [
    (" , ", "--cells ' , ' names no cell"),
    ("aldric__inv_2,aldric__inv_2", "--cells names cell 'aldric__inv_2' 2 times"),
])
def test_command_refuses_cells(tmp_path, cells, message):
    log = tmp_path / "log"
    child = command_child(tmp_path / "build", ["characterise", "--quiet", "--cells", cells], log)
    child.start()
    child.join(POLLS * POLL)

    assert child.exitcode == 2
    assert f"aldric: error: {message}" in log.read_text()
    assert not (tmp_path / "build").exists()


# ==========================================================================
# Run folders and temporary files
# ==========================================================================

def gated_capture(job, arc):
    """Wait until a second run has a folder of its own, then look for the own one."""
    job.run_dir.mkdir(parents=True, exist_ok=True)
    marker = job.run_dir / "started"
    marker.write_text(str(os.getpid()))
    runs = job.run_dir.parents[2]
    for _ in range(POLLS):
        if len({path.parents[2] for path in runs.glob("*/*/*/started")}) >= 2:
            break
        time.sleep(POLL)
    else:
        raise CaptureError("the second run never started")
    time.sleep(10 * POLL)
    if not marker.exists():
        raise CaptureError(f"{job.run_dir} was removed by another run")
    return {"phases": {}}


def test_two_runs_of_one_cell_and_corner_keep_their_folders(tmp_path):
    build = tmp_path / "build"

    def target():
        use_fakes(capture_arc=gated_capture)
        try:
            fake_run(build, cells=["aldric__inv_2"], corners=["tt_025C_1v80"])
        except characterise.CharacteriseError as exc:
            print(exc, file=sys.stderr)
            sys.exit(1)

    context = multiprocessing.get_context("fork")
    children = [context.Process(target=target) for _ in range(2)]
    for child in children:
        child.start()
    for child in children:
        child.join(POLLS * POLL)

    assert [child.exitcode for child in children] == [0, 0]
    assert len(list((build / "partial").iterdir())) == 2
    assert not list((build / "runs" / "characterise").iterdir())


def test_direct_runs_have_folders_of_their_own(tmp_path, monkeypatch):
    seen = []

    def fake_deck(deck, folder, name):
        seen.append(folder)
        assert folder.parent.parent == tmp_path / "unseen"
        return "log"
    monkeypatch.setattr(verify, "run_deck", fake_deck)
    monkeypatch.setattr(verify, "parse_direct", lambda log, points, vdd: None)
    other = outputs.own_folder(tmp_path / "unseen")
    (other / "direct.sp").write_text("another run\n")
    points = [verify.Point("aldric__inv_2", "A-Y", "rise", "tt_025C_1v80", 60e-12,
                           Load("c", c_near=5e-15), label="p001")]

    verify.run_direct(points, tmp_path / "unseen")
    verify.run_direct(points, tmp_path / "unseen")

    assert len(seen) == 2 and seen[0].parent != seen[1].parent
    assert (other / "direct.sp").read_text() == "another run\n"
    assert list((tmp_path / "unseen").iterdir()) == [other]


def test_model_write_beside_a_temporary_of_the_old_name(tmp_path):
    path = tmp_path / "models" / "tt_025C_1v80" / "aldric__inv_2.json"
    path.with_suffix(".json.tmp").mkdir(parents=True)

    write_model({"cell": "aldric__inv_2"}, path)

    assert json.loads(path.read_text()) == {"cell": "aldric__inv_2"}
    assert sorted(p.name for p in path.parent.iterdir()) == \
        ["aldric__inv_2.json", "aldric__inv_2.json.tmp"]


def test_histogram_beside_a_temporary_of_the_old_name(tmp_path):
    path = tmp_path / "histogram.png"
    (tmp_path / "histogram.png.tmp.png").mkdir()

    verify.histogram_png(path, "title", {"delay": [0.5, -1.0, 2.0]})

    assert path.read_bytes().startswith(b"\x89PNG")
    assert sorted(p.name for p in tmp_path.iterdir()) == \
        ["histogram.png", "histogram.png.tmp.png"]


# ==========================================================================
# Signals and parent death
# ==========================================================================

def status(pid: int) -> list[str]:
    """State, parent and process group of a process, or nothing once it is gone."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[:3]
    except (FileNotFoundError, ProcessLookupError):
        return []


def alive(pid: int) -> bool:
    return status(pid)[:1] not in ([], ["Z"])


def wait_until(predicate, polls=POLLS) -> bool:
    for _ in range(polls):
        if predicate():
            return True
        time.sleep(POLL)
    return False


def spawning_capture(pids):
    """A capture that starts a child process, as spicelib starts ngspice, and waits on it."""
    def capture(job, arc):
        job.run_dir.mkdir(parents=True, exist_ok=True)
        simulator = subprocess.Popen(["sleep", "300"])
        (pids / f"{os.getpid()}-{simulator.pid}").write_text("")
        simulator.wait()
        return {"phases": {}}
    return capture


def started(pids) -> list[int]:
    return [int(number) for path in pids.iterdir() for number in path.name.split("-")]


def workers_of(pids) -> list[int]:
    return [int(path.name.split("-")[0]) for path in pids.iterdir()]


def kill_left(workers):
    """Kill what is left of the process groups of the fake workers."""
    for group in workers:
        try:
            os.killpg(group, signal.SIGKILL)
        except ProcessLookupError:
            pass


@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT])
def test_signal_stops_every_worker_and_installs_nothing(installed, tmp_path, signum):
    pids = tmp_path / "pids"
    pids.mkdir()
    log = tmp_path / "log"
    before = tree(installed)

    def target():
        stream = open(log, "w", buffering=1)
        os.dup2(stream.fileno(), 2)
        sys.stderr = stream
        use_fakes(capture_arc=spawning_capture(pids))
        characterise.BUILD = installed
        sys.exit(cli.main(["characterise", "--quiet", "--workers", "2"]))

    child = multiprocessing.get_context("fork").Process(target=target)
    child.start()
    try:
        assert wait_until(lambda: len(list(pids.iterdir())) == 2)
        os.kill(child.pid, signum)
        child.join(POLLS * POLL)

        assert child.exitcode == 2
        name = signal.Signals(signum).name
        assert log.read_text() == (f"aldric: error: characterise stopped by {name}; nothing "
                                   "was installed and its run folders were removed\n")
        assert wait_until(lambda: not any(alive(pid) for pid in started(pids)))
        assert tree(installed) == before
        assert not list((installed / "staging").iterdir())
        assert not list((installed / "runs" / "characterise").iterdir())
    finally:
        if child.is_alive():
            child.kill()
        kill_left(workers_of(pids))


def orphan_child(target_folder, runs, pids, go, death_signal):
    def capture(job, arc):
        job.run_dir.mkdir(parents=True, exist_ok=True)
        simulator = subprocess.Popen(["sleep", "300"])
        (pids / f"{os.getpid()}-{simulator.pid}").write_text("")
        wait_until(go.exists, 10 * POLLS)
        simulator.kill()
        simulator.wait()
        return {"phases": {}}

    def target():
        use_fakes(capture_arc=capture)
        if not death_signal:
            characterise.set_death_signal = lambda signum: False
        characterise.capture_all(["aldric__inv_2"], ["tt_025C_1v80"], RUN, target_folder, runs,
                                 workers=1)
    return multiprocessing.get_context("fork").Process(target=target)


@pytest.mark.parametrize("death_signal", [True, False])
@pytest.mark.parametrize("parent_dies", [True, False])
def test_worker_of_a_dead_parent_writes_no_model(tmp_path, death_signal, parent_dies):
    pids, go = tmp_path / "pids", tmp_path / "go"
    pids.mkdir()
    model = model_path(tmp_path / "set", "aldric__inv_2", "tt_025C_1v80")
    child = orphan_child(tmp_path / "set", tmp_path / "runs", pids, go, death_signal)
    child.start()
    try:
        assert wait_until(lambda: len(list(pids.iterdir())) == 1)
        worker, simulator = started(pids)
        if parent_dies:
            os.kill(child.pid, signal.SIGKILL)

            # The worker is handed to a new parent only once every thread of the old one has gone
            assert wait_until(lambda: status(worker)[1:2] != [str(child.pid)])
        if death_signal and parent_dies:
            assert wait_until(lambda: not alive(worker) and not alive(simulator))
        else:
            assert alive(worker) and alive(simulator)
        go.write_text("")

        assert wait_until(lambda: not alive(worker) and not alive(simulator))
        child.join(POLLS * POLL)
        assert child.exitcode == (-signal.SIGKILL if parent_dies else 0)
        assert model.exists() is not parent_dies
    finally:
        if child.is_alive():
            child.kill()
        kill_left(workers_of(pids))
