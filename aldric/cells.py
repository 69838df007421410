# ==========================================================================
# cells.py  cell table, pins and timing arcs
# ==========================================================================

from dataclasses import dataclass, field
from pathlib import Path

from .errors import AldricError

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")


class CellError(AldricError):
    pass


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str                          # Liberty timing_sense
    side: dict = field(default_factory=dict)   # side inputs at non-controlling value
    arc_class: str = "single-stage inverting"

    @property
    def name(self) -> str:
        return f"{self.related_pin}-{self.pin}"

    def input_level(self, edge: str) -> tuple[int, int]:
        """Logic level of the related pin before and after an output edge."""
        rises = edge == "rise"
        if self.timing_sense == "negative_unate":
            return (1, 0) if rises else (0, 1)
        return (0, 1) if rises else (1, 0)


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    inputs: tuple
    output: str
    arcs: tuple
    area: float                                # um2, planned unithd sites x 2.72 um
    ports: tuple = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    gate_net: str = ""                         # output-stage gate of a multi-stage cell

    @property
    def schematic(self) -> Path:
        return ROOT / "cells" / f"{self.name}.spice"

    @property
    def verilog(self) -> Path:
        return ROOT / "cells" / f"{self.name}.v"

    def arc(self, name: str) -> Arc:
        for a in self.arcs:
            if a.name == name:
                return a
        raise CellError(f"cell {self.name} has no arc '{name}' "
                        f"(arcs: {', '.join(a.name for a in self.arcs)})")


def _inverter(name: str, sites: int) -> Cell:
    return Cell(name=name, function="!A", inputs=("A",), output="Y",
                arcs=(Arc("A", "Y", "negative_unate"),),
                area=round(sites * 0.46 * 2.72, 4))


def _nand2(name: str, sites: int) -> Cell:
    stack = "two-input stack"
    return Cell(name=name, function="!(A&B)", inputs=("A", "B"), output="Y",
                arcs=(Arc("A", "Y", "negative_unate", {"B": 1}, stack),
                      Arc("B", "Y", "negative_unate", {"A": 1}, stack)),
                area=round(sites * 0.46 * 2.72, 4),
                ports=("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"))


def _buffer(name: str, sites: int) -> Cell:
    return Cell(name=name, function="A", inputs=("A",), output="X",
                arcs=(Arc("A", "X", "positive_unate", arc_class="multi-stage buffer"),),
                area=round(sites * 0.46 * 2.72, 4),
                ports=("A", "VGND", "VNB", "VPB", "VPWR", "X"), gate_net="net_gate")


# Own cells
CELLS = {
    "aldric__inv_2": _inverter("aldric__inv_2", 3),
    "aldric__inv_8": _inverter("aldric__inv_8", 9),
    "aldric__nand2_4": _nand2("aldric__nand2_4", 8),
    "aldric__buf_16": _buffer("aldric__buf_16", 19),
}

LIBRARIES = {"aldric": ["aldric__inv_2", "aldric__inv_8", "aldric__nand2_4", "aldric__buf_16"]}


def cell(name: str) -> Cell:
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}' (known: {', '.join(CELLS)})")
    return CELLS[name]
