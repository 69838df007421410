# ==========================================================================
# test_views.py  committed Verilog views against the built ones
# ==========================================================================

from pathlib import Path

import pytest

from aldric.cells import CELLS
from aldric.verilog import specify_delays

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_verilog_matches_build(name):
    committed = specify_delays(ROOT / "cells" / f"{name}.v")
    built = specify_delays(ROOT / "build" / "verilog" / f"{name}.v")
    assert committed.keys() == built.keys()
    for path, (rise, fall) in committed.items():
        assert abs(rise - built[path][0]) <= 0.0015
        assert abs(fall - built[path][1]) <= 0.0015
