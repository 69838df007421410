# ==========================================================================
# test_signals.py  SIGINT and SIGTERM stop of every verb
# ==========================================================================

import multiprocessing
import os
import re
import shutil
import signal
import sys
import threading
import time
from pathlib import Path

import pytest

from aldric import (audit, calculator, capture, ccomp, characterise, cli, liberty, mapping,
                    outputs, spice, stop)
from aldric.cells import CELLS
from aldric.corners import corner as find_corner
from aldric.stop import Interrupted
from test_bad_input import switched_model
from test_outputs import POLL, POLLS, alive, fake_run, tree as files, use_fakes, wait_until

CORNERS = ("tt_025C_1v80", "ss_125C_1v60")
STAMP   = re.compile(r"^\d{8}T\d{6}-\d+-")
TOOL    = """#!/bin/sh
if [ "$1" = --version ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi
touch {starts}/tool-$$
exec sleep 60
"""


# ==========================================================================
# Verb in a child, signal from the test
# ==========================================================================

@pytest.fixture(scope="module")
def template(tmp_path_factory):
    """A whole set of the calculator-only fakes, installed once for the module."""
    build = tmp_path_factory.mktemp("template") / "build"
    with pytest.MonkeyPatch.context() as patch:
        use_fakes(patch.setattr)
        fake_run(build)
    return build


@pytest.fixture
def installed(template, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(template, build, symlinks=True)
    return build


def fake_tools(folder: Path, starts: Path) -> Path:
    """ngspice and yosys that note their start and wait, as a long run does."""
    folder.mkdir()
    for name in ("ngspice", "yosys"):
        path = folder / name
        path.write_text(TOOL.format(starts=starts))
        path.chmod(0o755)
    return folder


def slow(starts: Path):
    """A step that notes its start and waits for the signal."""
    def step(*arguments, **options):
        (starts / f"step-{os.getpid()}").write_text("")
        time.sleep(60)
    return step


def started(starts: Path, kind: str) -> list[str]:
    return sorted(p.name for p in starts.iterdir() if p.name.startswith(kind))


def tool_pids(starts: Path) -> list[int]:
    return [int(name.split("-")[1]) for name in started(starts, "tool-")]


def kill_tool(pid: int) -> None:
    """Kill a fake tool left by a failed test, only while its number still names it."""
    try:
        if Path(f"/proc/{pid}/cmdline").read_bytes() == b"sleep\x0060\x00":
            os.kill(pid, signal.SIGKILL)
    except (FileNotFoundError, ProcessLookupError):
        pass


def stop_verb(build: Path, arguments: list, setup, signum: int, kind: str, count: int) -> dict:
    """Run a verb in a forked child, send signum once count starts of kind are noted."""
    folder = build.parent
    starts = folder / "starts"
    starts.mkdir(exist_ok=True)
    tools = fake_tools(folder / "tools", starts)
    out, err = folder / "out", folder / "err"

    def target():
        streams = []
        for number, path in ((1, out), (2, err)):
            stream = open(path, "w", buffering=1)
            os.dup2(stream.fileno(), number)
            streams.append(stream)
        sys.stdout, sys.stderr = streams

        # Python's own hooks, as a command run from the shell has them
        sys.unraisablehook = sys.__unraisablehook__
        threading.excepthook = threading.__excepthook__
        characterise.BUILD = audit.BUILD = mapping.BUILD = build
        spice.NGSPICE = str(tools / "ngspice")
        os.environ["PATH"] = f"{tools}:{os.environ['PATH']}"
        setup(starts)
        sys.exit(cli.main(arguments))

    child = multiprocessing.get_context("fork").Process(target=target)
    child.start()
    try:
        assert wait_until(lambda: len(started(starts, kind)) >= count), \
            err.read_text() if err.exists() else "no start"
        at_signal = started(starts, "")
        os.kill(child.pid, signum)
        child.join(POLLS * POLL)
        assert wait_until(lambda: not any(alive(pid) for pid in tool_pids(starts)))
        return {"status": child.exitcode, "err": err.read_text(), "at_signal": at_signal,
                "after": started(starts, "")}
    finally:
        if child.is_alive():
            child.kill()
        for pid in tool_pids(starts):
            kill_tool(pid)


def own_folders(build: Path) -> list[Path]:
    """Run and staging folders of a run, by their stamped names."""
    return [p for part in ("runs", "staging") for p in (build / part).rglob("*")
            if STAMP.match(p.name)]


def installed_files(build: Path) -> dict:
    return {name: value for name, value in files(build).items()
            if not name.startswith(("runs/", "staging/"))}


def line(verb: str, signum: int) -> str:
    return (f"aldric: error: {verb} stopped by {signal.Signals(signum).name}; nothing was "
            "installed and its run folders were removed\n")


# ==========================================================================
# Set-ups in the child
# ==========================================================================

def served(path, cell, corner):
    return switched_model()


def models_served():
    cli.load_model = served


def one_cpu():
    os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[:1])


def two_cpus():
    os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[:2])


def points_file(folder: Path) -> Path:
    """One point in each of 2 x 5 sessions, so that most of them wait in the queue."""
    entries = []
    for corner in CORNERS:
        for cell in CELLS.values():
            for arc in cell.arcs:
                entries.append(f'[[point]]\ncell    = "{cell.name}"\narc     = "{arc.name}"\n'
                               f'edge    = "rise"\ncorner  = "{corner}"\nslew_ps = 60\n'
                               f'load    = "c:5f"\n')
    path = folder / "points.toml"
    path.write_text("\n".join(entries))
    return path


def audited(build):
    """An audit whose entries fill 2 x 5 decks, run two at a time."""
    def run_only(*arguments, **options):
        entries = [audit.Entry(cell.name, arc.name, "rise", corner, 200e-12, 5e-15)
                   for corner in CORNERS for cell in CELLS.values() for arc in cell.arcs]
        audit.run(entries, build / "runs" / "audit", workers=2)
        raise AssertionError("the direct runs of the audit ended")
    audit.audit = run_only


def setups(build: Path) -> dict:
    """Arguments, set-up, kind of start and count before the signal, by verb."""
    points = points_file(build.parent)
    return {
        "characterise": (["characterise", "--quiet", "--workers", "2",
                          "--cells", "aldric__inv_2,aldric__inv_8", "--corners", CORNERS[0]],
                         lambda starts: use_fakes(capture_arc=capture.capture_arc),
                         "tool-", 2),
        "delay": (["delay", "--corner", CORNERS[0]],
                  lambda starts: (models_served(),
                                  setattr(calculator, "load_delay", slow(starts))),
                  "step-", 1),
        "delay --check": (["delay", "--corner", CORNERS[1], "--check"],
                          lambda starts: (models_served(), one_cpu()), "tool-", 1),
        "verify": (["verify", "--points", str(points), "--library", "none"],
                   lambda starts: (models_served(), two_cpus()), "tool-", 2),
        "audit": (["audit"], lambda starts: audited(build), "tool-", 2),
        "map": (["map"], lambda starts: None, "tool-", 1),
        "ccomp": (["ccomp", "--cells", "aldric__inv_2", "--corners", CORNERS[0]],
                  lambda starts: (models_served(), setattr(ccomp, "report", slow(starts))),
                  "step-", 1),
        "capture": (["capture", "--cell", "aldric__inv_2", "--corner", CORNERS[0]],
                    lambda starts: None, "tool-", 1),
        "bench": (["bench", "--corner", CORNERS[0]], lambda starts: None, "tool-", 1),
    }


# ==========================================================================
# Every verb
# ==========================================================================

VERBS = ["characterise", "delay", "delay --check", "verify", "audit", "map", "ccomp", "capture",
         "bench"]


@pytest.mark.parametrize("signum", [signal.SIGINT, signal.SIGTERM], ids=lambda s: s.name)
@pytest.mark.parametrize("verb", VERBS)
def test_signal_stops_the_verb(installed, verb, signum):
    arguments, setup, kind, count = setups(installed)[verb]
    before = installed_files(installed)

    found = stop_verb(installed, arguments, setup, signum, kind, count)

    assert found["status"] == 2, found["err"]
    assert found["err"] == line(arguments[0], signum)
    assert len(found["at_signal"]) == count
    assert found["after"] == found["at_signal"]
    assert own_folders(installed) == []
    assert installed_files(installed) == before
    assert not (installed / "partial").exists()


# ==========================================================================
# Characterise between its pools and in the kit header
# ==========================================================================

class Finaliser:
    """An object whose finaliser waits for the signal, as the pools' own finalisers can."""

    def __init__(self, starts):
        self.starts = starts

    def __del__(self):
        (self.starts / "step-gap").write_text("")
        time.sleep(60)


def between_pools(starts: Path, landing: str):
    use_fakes()
    capture_all = characterise.capture_all
    load = characterise._load

    def captured(*arguments, **options):
        capture_all(*arguments, **options)
        if landing == "finaliser":
            Finaliser(starts)
        else:
            slow(starts)()

    def table_load(source, cell_name, corner_name):
        (starts / f"table-{os.getpid()}-{cell_name}-{corner_name}").write_text("")
        return load(source, cell_name, corner_name)

    characterise.capture_all = captured
    characterise._load = table_load


@pytest.mark.parametrize("landing", ["plain", "finaliser"])
@pytest.mark.parametrize("signum", [signal.SIGINT, signal.SIGTERM], ids=lambda s: s.name)
def test_signal_between_capture_and_table_pools(installed, signum, landing):
    before = installed_files(installed)

    found = stop_verb(installed, ["characterise", "--quiet", "--workers", "2"],
                      lambda starts: between_pools(starts, landing), signum, "step-", 1)

    assert found["status"] == 2, found["err"]
    assert found["err"] == line("characterise", signum)
    assert not [name for name in found["after"] if name.startswith("table-")]
    assert own_folders(installed) == []
    assert installed_files(installed) == before


@pytest.mark.parametrize("signum", [signal.SIGINT, signal.SIGTERM], ids=lambda s: s.name)
def test_signal_in_the_kit_header(installed, signum):
    before = installed_files(installed)

    def setup(starts):
        use_fakes()
        liberty._parse_liberty = slow(starts)

    found = stop_verb(installed, ["characterise", "--quiet", "--workers", "2"], setup, signum,
                      "step-", 1)

    assert found["status"] == 2, found["err"]
    assert found["err"] == line("characterise", signum)
    assert "header does not parse" not in found["err"]
    assert own_folders(installed) == []
    assert installed_files(installed) == before


def test_signal_during_the_install_leaves_the_whole_set(installed, monkeypatch, capsys):
    use_fakes(monkeypatch.setattr)
    monkeypatch.setattr(characterise, "BUILD", installed)
    first = outputs.check_set(installed)
    install = outputs.install

    def signalled(build, staged):
        signal.raise_signal(signal.SIGTERM)
        return install(build, staged)
    monkeypatch.setattr(outputs, "install", signalled)

    status = cli.main(["characterise", "--quiet", "--workers", "2"])

    err = capsys.readouterr().err
    folder = outputs.check_set(installed)
    run = outputs.read_manifest(folder)["run_text"]
    assert status == 2
    assert err == (f"aldric: error: characterise stopped by SIGTERM; the set of run {run} is "
                   "installed whole and its run folders were removed\n")
    assert folder != first
    assert own_folders(installed) == []


# ==========================================================================
# Stop checks of the pools, the held step and the header read
# ==========================================================================

def test_no_thread_job_starts_after_a_stop():
    begun = []
    with stop.watch("test") as watched:
        def job(item):
            begun.append(item)
            if item == 0:
                watched.received = "SIGTERM"

        with pytest.raises(Interrupted, match="test stopped by SIGTERM"):
            stop.run_jobs(job, range(5), workers=1)
    assert begun == [0]


def test_process_pool_takes_no_job_after_a_stop():
    with stop.watch("test") as watched:
        with pytest.raises(Interrupted, match="test stopped by SIGINT"):
            with characterise.job_pool(1) as pool:
                assert pool.submit(os.getpid).result() != os.getpid()
                watched.received = "SIGINT"
                pool.submit(os.getpid)
        assert watched.pools == {}


def test_no_tool_starts_after_a_stop(monkeypatch):
    begun = []
    monkeypatch.setattr(stop.subprocess, "Popen", lambda *arguments, **options:
                        begun.append(arguments))

    with stop.watch("test") as watched:
        watched.received = "SIGINT"
        with pytest.raises(Interrupted, match="test stopped by SIGINT"):
            stop.run_process(["true"])
    assert begun == []


def test_signal_in_a_held_step_is_raised_after_it():
    with stop.watch("test") as watched:
        with watched.held():
            signal.raise_signal(signal.SIGTERM)
            finished = True
        assert finished and watched.received == "SIGTERM"
        with pytest.raises(Interrupted, match="test stopped by SIGTERM"):
            with watched.held():
                raise AssertionError("a held step began after the signal")


def test_signal_in_the_header_parse_is_not_a_parse_error(monkeypatch):
    def parse(text):
        raise Interrupted("test stopped by SIGINT")
    monkeypatch.setattr(liberty, "_parse_liberty", parse)

    with pytest.raises(Interrupted, match="test stopped by SIGINT"):
        liberty.read_kit_header(find_corner(CORNERS[0]))
