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
        list(pool.map(spice.count_session, ["/usr/bin/ngspice"] * 6,
                      [f"deck{index}" for index in range(6)]))
    stand_in = str(tmp_path / "ngspice")
    spice.count_session(stand_in, "last")
    assert spice.counted_sessions(counter, "/usr/bin/ngspice") == (6, 1)
    assert spice.counted_sessions(counter, stand_in) == (1, 6)


def test_session_count_off_without_variable(tmp_path, monkeypatch):
    monkeypatch.delenv(spice.COUNT_VARIABLE, raising=False)
    monkeypatch.chdir(tmp_path)
    spice.count_session("/usr/bin/ngspice", "deck")
    assert list(tmp_path.iterdir()) == []


def test_missing_count_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        spice.counted_sessions(tmp_path / "absent.txt", "/usr/bin/ngspice")


@pytest.mark.parametrize("line", ["deck\n", "\tdeck\n"])
def test_garbled_count_file_fails(tmp_path, line):
    counter = tmp_path / "count.txt"
    counter.write_text("/usr/bin/ngspice\tdeck\n" + line)
    with pytest.raises(spice.SimulationError, match="unparsed line"):
        spice.counted_sessions(counter, "/usr/bin/ngspice")
