# ==========================================================================
# test_identity.py  identity cases against the before-file
# ==========================================================================

import importlib.util
import json
import math
import sys

import pytest

from aldric.cells import ROOT

SCRIPT = ROOT / "scripts" / "identity_cases.py"
RESULTS = {"case": {"delay": 1.2345678901234567e-11, "slew": 3.0e-11, "points": 179}}


def load_script():
    # Registered by name, so that the capture workers can unpickle its functions
    spec = importlib.util.spec_from_file_location("identity_cases", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["identity_cases"] = module
    spec.loader.exec_module(module)
    return module


identity = load_script()


def test_only_run_identifier_may_differ():
    before = identity.render({"commit": "a"}, RESULTS)
    after = identity.render({"commit": "b+changes"}, RESULTS)
    assert before != after
    assert identity.differences(before, after) == []


def test_last_bit_differs():
    delay = math.nextafter(RESULTS["case"]["delay"], 1.0)
    changed = {"case": dict(RESULTS["case"], delay=delay)}
    found = identity.differences(identity.render({}, RESULTS), identity.render({}, changed))
    assert len(found) == 1 and repr(delay) in found[0]


@pytest.mark.parametrize("before", ["", "garbled\n"])
def test_empty_or_garbled_before_file_differs(before):
    assert identity.differences(before, identity.render({}, RESULTS))


def test_first_line_says_how_the_file_is_made():
    first = identity.render({"commit": "a"}, RESULTS).splitlines()[0]
    assert identity.GENERATED in first and "--models" in first
    assert identity.recorded_machine(first) == identity.machine()


@pytest.mark.parametrize("first", ['{"generated": "x", "run": {},',
                                   '{"generated": "x", "machine": {"cpu": "a"}, "run": {},',
                                   "garbled"])
def test_before_file_without_machine_fails(first):
    with pytest.raises(identity.IdentityError):
        identity.recorded_machine(first + "\n")


def compare_without_models(tmp_path, monkeypatch, before):
    """identity.main's status against before, with RESULTS in place of the models' cases."""
    monkeypatch.setattr(identity, "set_models", lambda folder: {})
    monkeypatch.setattr(identity, "results", lambda models: RESULTS)
    return identity.main([str(tmp_path / "after.json"), "--models", str(tmp_path),
                          "--compare", str(before)])


def test_before_file_of_another_processor_fails(tmp_path, capsys, monkeypatch):
    other = dict(identity.machine(), cpu="another processor")
    before = tmp_path / "before.json"
    before.write_text(identity.render({}, RESULTS, other))
    status = compare_without_models(tmp_path, monkeypatch, before)
    assert status == 1
    assert "cannot be compared bit for bit" in capsys.readouterr().out


def test_before_file_of_this_machine_compares(tmp_path, capsys, monkeypatch):
    before = tmp_path / "before.json"
    before.write_text(identity.render({"commit": "a"}, RESULTS))
    status = compare_without_models(tmp_path, monkeypatch, before)
    assert status == 0, capsys.readouterr().out


@pytest.mark.parametrize("option, missing, message", [
    ("--compare", "absent.json", "no before-file"),
    ("--captures", "captures", "no pickled captures"),
])
def test_missing_input_fails(tmp_path, capsys, option, missing, message):
    status = identity.main([str(tmp_path / "after.json"), option, str(tmp_path / missing)])
    assert status == 1
    assert message in capsys.readouterr().out
    assert not (tmp_path / "after.json").exists()


def test_before_files_are_committed():
    files = sorted(identity.BEFORE.glob("*.json"))
    assert files
    for path in files:
        assert identity.GENERATED in path.read_text().splitlines()[0]
    machines = [identity.recorded_machine(path.read_text()) for path in files]
    assert len({json.dumps(made_on, sort_keys=True) for made_on in machines}) == len(files)


def before_folder(tmp_path, names_and_hosts):
    folder = tmp_path / "before"
    folder.mkdir()
    for name, host in names_and_hosts:
        (folder / name).write_text(identity.render({}, RESULTS, host))
    return folder


@pytest.mark.parametrize("names", [("a.json", "b.json"), ("b.json", "a.json")])
def test_before_file_of_this_machine_is_taken(tmp_path, names):
    other = dict(identity.machine(), cpu="another processor")
    folder = before_folder(tmp_path, zip(names, (identity.machine(), other)))
    assert identity.before_file(folder) == folder / names[0]
    assert identity.before_file(folder, other) == folder / names[1]


@pytest.mark.parametrize("case", ["none", "two", "garbled", "empty"])
def test_before_file_not_one_of_this_machine_fails(tmp_path, case):
    other = dict(identity.machine(), cpu="another processor")
    hosts = {"none": [other], "two": [identity.machine(), identity.machine()],
             "garbled": [identity.machine(), other], "empty": []}[case]
    folder = before_folder(tmp_path, [(f"{index}.json", host) for index, host in enumerate(hosts)])
    if case == "garbled":
        (folder / "1.json").write_text("garbled\n")
    with pytest.raises(identity.IdentityError):
        identity.before_file(folder)


def test_folder_without_this_machine_fails(tmp_path, capsys, monkeypatch):
    folder = before_folder(tmp_path, [("a.json", dict(identity.machine(), cpu="another"))])
    status = compare_without_models(tmp_path, monkeypatch, folder)
    assert status == 1
    assert "was made on this machine" in capsys.readouterr().out
    assert not (tmp_path / "after.json").exists()


def test_folder_with_this_machine_compares(tmp_path, capsys, monkeypatch):
    other = dict(identity.machine(), cpu="another")
    folder = before_folder(tmp_path, [("a.json", other), ("b.json", identity.machine())])
    (folder / "a.json").write_text(identity.render({}, {"case": {"delay": 1.0}}, other))
    status = compare_without_models(tmp_path, monkeypatch, folder)
    assert status == 0, capsys.readouterr().out


@pytest.mark.build
@pytest.mark.identity
def test_results_match_before_file(tmp_path, capsys):
    # The models of the set that this run characterised, never pickles of an older tree
    from aldric.characterise import BUILD
    status = identity.main([str(tmp_path / "after.json"), "--models", str(BUILD / "current"),
                            "--compare", str(identity.BEFORE)])
    assert status == 0, capsys.readouterr().out


def test_missing_set_models_fail(tmp_path, capsys):
    status = identity.main([str(tmp_path / "after.json"), "--models", str(tmp_path / "set")])
    assert status == 1
    assert "identity FAILED" in capsys.readouterr().out
    assert not (tmp_path / "after.json").exists()


def test_models_and_capture_exclude_each_other(tmp_path):
    with pytest.raises(SystemExit):
        identity.main([str(tmp_path / "after.json"), "--models", str(tmp_path), "--capture"])


def test_waveform_digest_sees_the_last_bit():
    from types import SimpleNamespace
    volts = [0.0, 0.9, 1.8]
    wave = SimpleNamespace(time=[0.0, 1e-12, 2e-12], volts=volts, slope=[0.0, 1e12, 0.0])
    moved = SimpleNamespace(time=wave.time, volts=[0.0, math.nextafter(0.9, 1.0), 1.8],
                            slope=wave.slope)
    first, second = identity.waveform_digest(wave), identity.waveform_digest(moved)
    assert first["points"] == second["points"] == 3
    assert first["sha256"] != second["sha256"]
    assert identity.waveform_digest(wave) == first


# ==========================================================================
# Compiled kernel against the pure-Python loop's figures
# ==========================================================================

AGREEMENT = ROOT / "scripts" / "kernel_agreement.py"
PYTHON_FIGURES = ROOT / "tests" / "cases" / "identity_python"


def load_agreement():
    spec = importlib.util.spec_from_file_location("kernel_agreement", AGREEMENT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


agreement = load_agreement()


def figures_file(path, values, models=None):
    path.write_text(json.dumps({"generated": "x", "models": models or {"m": "a"},
                                "identity cases": values}))
    return path


@pytest.mark.parametrize("scale, status", [(1 + 0.9e-6, 0), (1 + 1.1e-6, 1),
                                           (1 - 0.9e-6, 0), (1 - 1.1e-6, 1)])
def test_agreement_limit(tmp_path, scale, status):
    one = figures_file(tmp_path / "one.json", {"a": 2e-11, "b": 3e-11})
    other = figures_file(tmp_path / "other.json", {"a": 2e-11, "b": 3e-11 * scale})
    assert agreement.compare(one, other) == status
    assert agreement.compare(other, one) == status


def test_agreement_reports_the_worst_in_both_orders(tmp_path, capsys):
    one = figures_file(tmp_path / "one.json", {"a": 1.0, "b": 1.0})
    for values in ({"a": 1.0 + 1e-9, "b": 1.0 + 1e-7}, {"a": 1.0 + 1e-7, "b": 1.0 + 1e-9}):
        other = figures_file(tmp_path / "other.json", values)
        assert agreement.compare(one, other) == 0
        worst = "a" if values["a"] > values["b"] else "b"
        assert f"at {worst}, limit" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["garbled", "missing", "models", "entries", "empty"])
def test_agreement_bad_input_fails(tmp_path, case):
    one = figures_file(tmp_path / "one.json", {"a": 1.0})
    other = tmp_path / "other.json"
    if case == "garbled":
        other.write_text("{garbled")
    elif case == "models":
        figures_file(other, {"a": 1.0}, {"m": "b"})
    elif case == "entries":
        figures_file(other, {"b": 1.0})
    elif case == "empty":
        one = figures_file(tmp_path / "one.json", {})
        figures_file(other, {})
    assert agreement.compare(one, other) == 1


def test_python_figures_are_committed():
    files = sorted(PYTHON_FIGURES.glob("*.json"))
    assert files
    models = []
    for path in files:
        figures = json.loads(path.read_text())
        assert figures["generated"] == agreement.GENERATED
        assert len(figures["identity cases"]) > 3000
        models.append(json.dumps(figures["models"], sort_keys=True))
    assert len(set(models)) == len(files)


@pytest.mark.parametrize("names", [("a.json", "b.json"), ("b.json", "a.json")])
def test_agreement_takes_the_file_of_the_same_models(tmp_path, names):
    ours = figures_file(tmp_path / "ours.json", {"a": 1.0}, {"m": "a"})
    folder = tmp_path / "python"
    folder.mkdir()
    figures_file(folder / names[0], {"a": 1.0}, {"m": "a"})
    figures_file(folder / names[1], {"a": 2.0}, {"m": "b"})
    assert agreement.same_models(ours, folder) == folder / names[0]
    assert agreement.compare(ours, folder) == 0


@pytest.mark.parametrize("case", ["none", "two", "garbled", "empty"])
def test_agreement_without_one_file_of_the_same_models_fails(tmp_path, case):
    ours = figures_file(tmp_path / "ours.json", {"a": 1.0}, {"m": "a"})
    folder = tmp_path / "python"
    folder.mkdir()
    models = {"none": [{"m": "b"}], "two": [{"m": "a"}, {"m": "a"}],
              "garbled": [{"m": "a"}, {"m": "b"}], "empty": []}[case]
    for index, found in enumerate(models):
        figures_file(folder / f"{index}.json", {"a": 1.0}, found)
    if case == "garbled":
        (folder / "1.json").write_text("{garbled")
    assert agreement.same_models(ours, folder) is None
    assert agreement.compare(ours, folder) == 1


@pytest.mark.build
@pytest.mark.identity
def test_kernel_agrees_with_the_pure_python_loop(tmp_path, capsys):
    from aldric.characterise import BUILD
    ours = tmp_path / "kernel.json"
    assert agreement.main(["--models", str(BUILD / "current"), "--identity-only",
                           "--write", str(ours)]) == 0
    assert agreement.compare(ours, PYTHON_FIGURES) == 0, capsys.readouterr().out
