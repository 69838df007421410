# ==========================================================================
# slew_axis.py  slew interpolation residue of candidate index_1 axes
# ==========================================================================
# Evaluates the calculator on the installed models at slews between 1500 ps
# and 4 ns and compares it with linear interpolation in slew over candidate
# index_1 points, at exact loads, as a share of the 5 % or 2 ps bound.
# Usage: build/venv/bin/python scripts/slew_axis.py

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldric import calculator, characterise                        # noqa: E402
from aldric.cells import cell as find_cell                          # noqa: E402
from aldric.corners import corner as find_corner                    # noqa: E402
from aldric.model import load_model, model_path                     # noqa: E402
from aldric.verify import error_ratio                               # noqa: E402

CANDIDATES = {"1500, 4000": [1500, 4000],
              "1500, 2500, 4000": [1500, 2500, 4000],
              "1500, 2200, 3000, 4000": [1500, 2200, 3000, 4000]}
ARCS       = [("aldric__inv_2", "A-Y", "tt_025C_1v80"),
              ("aldric__nand2_4", "A-Y", "tt_025C_1v80"),
              ("aldric__nand2_4", "B-Y", "tt_025C_1v80"),
              ("aldric__inv_8", "A-Y", "ss_125C_1v60")]
LOADS      = (0.5e-15, 3e-15, 12.6e-15, 60e-15)
TESTED     = np.arange(1550, 4000, 150)


def main() -> int:
    print("| Cell | Arc | Edge | Corner | Load (fF) | "
          + " | ".join(f"index_1 {name} ps" for name in CANDIDATES) + " |")
    print("|---|---|---|---|---|" + "---|" * len(CANDIDATES))
    for cell_name, arc, corner in ARCS:
        model = load_model(model_path(characterise.BUILD, cell_name, corner),
                           find_cell(cell_name), find_corner(corner))
        for edge in ("rise", "fall"):
            for load in LOADS:
                slews = sorted(set(TESTED) | {s for axis in CANDIDATES.values() for s in axis})
                found = {s: calculator.lumped_delay(model, arc, edge, s * 1e-12, load)
                         for s in slews}
                worst = []
                for axis in CANDIDATES.values():
                    ratios = [error_ratio(float(np.interp(s, axis, [getattr(found[a], figure)
                                                                    for a in axis])),
                                          getattr(found[s], figure))
                              for s in TESTED for figure in ("delay", "slew")]
                    worst.append(max(ratios))
                print(f"| {cell_name} | {arc} | {edge} | {corner} | {load * 1e15:g} | "
                      + " | ".join(f"{w:.2f}" for w in worst) + " |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
