# ==========================================================================
# corners.py  sign-off and stress corner table
# ==========================================================================

import os
from dataclasses import dataclass
from pathlib import Path

from .errors import AldricError


class CornerError(AldricError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    kit_lib: str          # kit Liberty corner whose header conventions are taken

    @property
    def nearest_kit(self) -> bool:
        return self.kit_lib != self.name


# Sign-off corners
# The kit ships no 125 C table, so ss_125C_1v60 takes its header from the
# nearest kit corner of the same process and supply.
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt",  25.0, 1.80, "tt_025C_1v80"),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 100.0, 1.60, "ss_100C_1v60"),
    "ss_n40C_1v60": Corner("ss_n40C_1v60", "ss", -40.0, 1.60, "ss_n40C_1v60"),
    "ss_125C_1v60": Corner("ss_125C_1v60", "ss", 125.0, 1.60, "ss_100C_1v60"),
}

BUILT_CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60", "ss_125C_1v60"]
REFERENCE_CORNER = "tt_025C_1v80"

# max_capacitance is taken over these corners whichever corners a run writes
LIMIT_CORNERS = tuple(BUILT_CORNERS)


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise CornerError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def device_models() -> Path:
    path = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise CornerError(f"sky130 device models not found at {path}; PDK_ROOT must name "
                          "the folder that holds sky130A")
    return path


def kit_liberty(c: Corner) -> Path:
    return pdk_root() / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{c.kit_lib}.lib"
