# ==========================================================================
# loads.py  load specifications and their RC networks
# ==========================================================================

import re
from dataclasses import dataclass

import numpy as np

from .errors import AldricError

CAPACITANCE_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
RESISTANCE_UNITS  = {"": 1.0, "k": 1e3, "meg": 1e6}
MAX_CAPACITANCE   = 100e-12      # F, whole load
MAX_RESISTANCE    = 1e6          # ohm, whole wire
MIN_SEGMENT       = 1e-3         # ohm, R / N of one segment
MAX_SEGMENTS      = 200
KINDS             = ("c", "pi", "rc")
KIND_NAMES        = {"c": "lumped", "pi": "pi", "rc": "RC ladder"}
FORMS = ("c:C (or C alone), pi:C_NEAR,R,C_FAR, or rc:N,R,C[,C_RECEIVER], "
         "as in 17f, pi:5f,1k,20f or rc:20,1k,200f,5f")

CAPACITANCE_FORMS = ("17f, 17fF, 17PF or 0.017p, with f, p, n, u or m in either case and an "
                     "optional F, and 1.7e-14F, where F alone is the farad")

# A lone F is the farad, as in SI, so that 1e-13F keeps its meaning; every
# other letter is a scale in either case, as in SPICE.
_CAPACITANCE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(F|[fpnum][fF]?)$",
                          re.IGNORECASE)
_RESISTANCE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(k|meg)?(?:ohm)?$", re.IGNORECASE)


class LoadError(AldricError):
    pass


@dataclass(frozen=True)
class Load:
    """A linear load: lumped C, pi (C_near, R, C_far) or a ladder of equal RC segments.

    A pi is one segment whose capacitance sits at its far end, with c_near
    at the pin. A ladder of N segments puts R / N in series and C / N to
    ground at the far end of each, and c_receiver at the last node.
    """
    kind: str
    c_near: float = 0.0
    resistance: float = 0.0
    c_wire: float = 0.0
    segments: int = 0
    c_receiver: float = 0.0

    @property
    def total_capacitance(self) -> float:
        return self.c_near + self.c_wire + self.c_receiver

    @property
    def nodes(self) -> int:
        return self.segments + 1

    @property
    def has_far_end(self) -> bool:
        return self.segments > 0

    def capacitances(self) -> np.ndarray:
        """Capacitance to ground at each node, the pin first and the far end last."""
        caps = np.zeros(self.nodes)
        caps[0] = self.c_near
        if self.segments:
            caps[1:] = self.c_wire / self.segments
            caps[-1] += self.c_receiver
        return caps

    def conductances(self) -> np.ndarray:
        """Nodal conductance matrix of the wire."""
        matrix = np.zeros((self.nodes, self.nodes))
        if self.segments:
            g = self.segments / self.resistance
            for node in range(self.segments):
                matrix[node, node] += g
                matrix[node + 1, node + 1] += g
                matrix[node, node + 1] -= g
                matrix[node + 1, node] -= g
        return matrix

    def spec(self) -> str:
        def f(value):
            return f"{value * 1e15:.6g}f"

        def ohm(value):
            return f"{value:.6g}"

        if self.kind == "c":
            return f"c:{f(self.c_near)}"
        if self.kind == "pi":
            return f"pi:{f(self.c_near)},{ohm(self.resistance)},{f(self.c_wire)}"
        receiver = f",{f(self.c_receiver)}" if self.c_receiver else ""
        return f"rc:{self.segments},{ohm(self.resistance)},{f(self.c_wire)}{receiver}"

    def __str__(self) -> str:
        return self.spec()


def capacitance(text: str, spec: str, what: str) -> float:
    match = _CAPACITANCE.match(text.strip())
    if not match:
        raise LoadError(f"load '{spec}': {what} '{text}' is not a capacitance with a unit"
                        f"; the forms are {CAPACITANCE_FORMS}")
    suffix = match.group(2)
    scale = 1.0 if suffix == "F" else CAPACITANCE_UNITS[suffix[0].lower()]
    return float(match.group(1)) * scale


def resistance(text: str, spec: str, what: str) -> float:
    match = _RESISTANCE.match(text.strip())
    if not match:
        raise LoadError(f"load '{spec}': {what} '{text}' is not a resistance "
                        "(ohms, with an optional k or meg, as in 350 or 1k)")
    return float(match.group(1)) * RESISTANCE_UNITS[(match.group(2) or "").lower()]


def parse_load(spec: str) -> Load:
    """One load specification, shared by the command line and tests/cases."""
    text = spec.strip()
    kind, _, body = text.partition(":") if ":" in text else ("c", "", text)
    kind = kind.strip().lower()
    if kind not in KINDS:
        raise LoadError(f"load '{spec}': unknown kind '{kind}'; the forms are {FORMS}")
    fields = [field.strip() for field in body.split(",")]
    if any(not field for field in fields):
        raise LoadError(f"load '{spec}' has a missing value; the forms are {FORMS}")

    if kind == "c":
        if len(fields) != 1:
            raise LoadError(f"load '{spec}': a lumped load takes one capacitance")
        load = Load("c", c_near=capacitance(fields[0], spec, "C"))
        if not load.c_near > 0:
            raise LoadError(f"load '{spec}': C must lie above 0")
    elif kind == "pi":
        if len(fields) != 3:
            raise LoadError(f"load '{spec}': a pi load takes C_NEAR,R,C_FAR")
        load = Load("pi", c_near=capacitance(fields[0], spec, "C_NEAR"),
                    resistance=resistance(fields[1], spec, "R"),
                    c_wire=capacitance(fields[2], spec, "C_FAR"), segments=1)
        if not load.c_wire > 0:
            raise LoadError(f"load '{spec}': C_FAR must lie above 0")
    else:
        if len(fields) not in (3, 4):
            raise LoadError(f"load '{spec}': an RC ladder takes N,R,C and an optional "
                            "C_RECEIVER")
        if not re.fullmatch(r"[0-9]+", fields[0]):
            raise LoadError(f"load '{spec}': segment count '{fields[0]}' is not a whole number")
        segments = int(fields[0])
        if not 1 <= segments <= MAX_SEGMENTS:
            raise LoadError(f"load '{spec}': segment count {segments} must lie between 1 "
                            f"and {MAX_SEGMENTS}")
        load = Load("rc", resistance=resistance(fields[1], spec, "R"),
                    c_wire=capacitance(fields[2], spec, "C"), segments=segments,
                    c_receiver=capacitance(fields[3], spec, "C_RECEIVER")
                    if len(fields) == 4 else 0.0)
        if not load.c_wire > 0:
            raise LoadError(f"load '{spec}': C must lie above 0")

    if load.segments and not 0 < load.resistance <= MAX_RESISTANCE:
        raise LoadError(f"load '{spec}': R must lie above 0 and at most "
                        f"{MAX_RESISTANCE / 1e6:g} Mohm")
    # Segments far below a milliohm make the wire too stiff for the calculator's
    # step control, and a ladder that short is a lumped load in all but name.
    if load.segments and load.resistance / load.segments < MIN_SEGMENT * (1 - 1e-9):
        raise LoadError(f"load '{spec}': R / N is {load.resistance / load.segments:.3g} ohm, "
                        f"each segment must be at least {MIN_SEGMENT * 1e3:g} mohm")
    if not load.total_capacitance <= MAX_CAPACITANCE * (1 + 1e-9):
        raise LoadError(f"load '{spec}': the whole load must be at most "
                        f"{MAX_CAPACITANCE * 1e12:g} pF")
    return load
