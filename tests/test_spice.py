# ==========================================================================
# test_spice.py  ngspice session count
# ==========================================================================

from concurrent.futures import ProcessPoolExecutor

import pytest

from aldric import spice


def test_session_count_across_processes(tmp_path, monkeypatch):
    counter = tmp_path / "count.txt"
    counter.write_text("")
    monkeypatch.setenv(spice.COUNT_VARIABLE, str(counter))
    with ProcessPoolExecutor(max_workers=2) as pool:
        list(pool.map(spice.count_session, [f"deck{index}" for index in range(6)]))
    spice.count_session("last")
    assert spice.counted_sessions(counter) == 7


def test_session_count_off_without_variable(tmp_path, monkeypatch):
    monkeypatch.delenv(spice.COUNT_VARIABLE, raising=False)
    monkeypatch.chdir(tmp_path)
    spice.count_session("deck")
    assert list(tmp_path.iterdir()) == []


def test_missing_count_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        spice.counted_sessions(tmp_path / "absent.txt")
