# ==========================================================================
# test_table_entries.py  written entries at slow inputs into light loads
# ==========================================================================

from pathlib import Path

import numpy as np
import pytest

from aldric import verify
from aldric.cells import CELLS
from aldric.corners import BUILT_CORNERS
from aldric.liberty import read_tables

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "lib" / "aldric"
SLOWEST = 282e-12          # index_1 values from here up
LIGHTEST = 3               # index_2 columns from the first


def entries():
    """Every written entry of the region, as (point, table values) pairs."""
    found = []
    for corner in BUILT_CORNERS:
        tables = read_tables(LIBRARY / f"{corner}.lib")
        for name in sorted(CELLS):
            for edge in ("rise", "fall"):
                held = tables[(name, "A", "Y")]
                if f"cell_{edge}" not in held:
                    continue
                index_1, index_2, delays = held[f"cell_{edge}"]
                slews = held[f"{edge}_transition"][2]
                for i in np.flatnonzero(index_1 >= SLOWEST * (1 - 1e-6)):
                    for j in range(LIGHTEST):
                        point = verify.Point(name, "A-Y", edge, corner, float(index_1[i]),
                                             float(index_2[j]), label=f"p{len(found) + 1:03d}")
                        found.append((point, {"delay": delays[i, j], "slew": slews[i, j]}))
    return found


@pytest.mark.xfail(strict=True, reason="miss:liberty:slow_light_entries in signoff/pending")
def test_slow_light_entries_within_bound(tmp_path):
    listed = entries()
    assert len(listed) == 60
    verify.run_direct([point for point, _ in listed], tmp_path)
    misses = []
    for point, written in listed:
        for figure in ("delay", "slew"):
            ratio = verify.error_ratio(written[figure], point.direct[figure])
            if ratio > 1.0:
                misses.append(f"{point.cell} {point.edge} {point.corner} "
                              f"{point.slew * 1e12:g} ps {point.load * 1e15:.3g} fF {figure} "
                              f"{verify.error_percent(written[figure], point.direct[figure]):+.2f} %")
    assert not misses, f"{len(misses)} figures miss the bound:\n" + "\n".join(misses)
