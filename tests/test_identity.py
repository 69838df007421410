# ==========================================================================
# test_identity.py  identity cases against the before-file
# ==========================================================================

import importlib.util
import math

import pytest

from aldric.cells import ROOT

SCRIPT = ROOT / "scripts" / "identity_cases.py"
RESULTS = {"case": {"delay": 1.2345678901234567e-11, "slew": 3.0e-11, "points": 179}}


def load_script():
    spec = importlib.util.spec_from_file_location("identity_cases", SCRIPT)
    module = importlib.util.module_from_spec(spec)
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


def test_missing_before_file_fails(tmp_path, capsys):
    status = identity.main([str(tmp_path / "after.json"), "--compare",
                            str(tmp_path / "absent.json")])
    assert status == 1
    assert "no before-file" in capsys.readouterr().out
    assert not (tmp_path / "after.json").exists()


@pytest.mark.build
@pytest.mark.identity
def test_results_match_before_file(tmp_path, capsys):
    status = identity.main([str(tmp_path / "after.json"), "--compare", str(identity.BEFORE)])
    assert status == 0, capsys.readouterr().out
