# ==========================================================================
# pending.py  reader of the pending list
# ==========================================================================

from dataclasses import dataclass
from pathlib import Path

from .cells import ROOT
from .errors import AldricError

PENDING = ROOT / "signoff" / "pending"


class PendingError(AldricError):
    pass


@dataclass(frozen=True)
class LeftEdge:
    cell: str
    arc: str
    edge: str
    corner: str

    @property
    def key(self) -> str:
        return f"left:arc:{self.cell}/{self.arc}/{self.edge}/{self.corner}"


def rows(path: Path = PENDING) -> dict:
    if not path.exists():
        raise PendingError(f"{path}: pending list missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row '{text}' has no reason")
        if parts[0] in found:
            raise PendingError(f"{path}:{number}: row '{parts[0]}' is listed twice")
        found[parts[0]] = parts[1].strip()
    return found


def left_edges(path: Path = PENDING) -> set[LeftEdge]:
    edges = set()
    for key in rows(path):
        if key.startswith("left:arc:"):
            fields = key[len("left:arc:"):].split("/")
            if len(fields) != 4 or fields[2] not in ("rise", "fall"):
                raise PendingError(f"{path}: row '{key}' is not left:arc:CELL/ARC/EDGE/CORNER")
            edges.add(LeftEdge(*fields))
    return edges


def unlisted(left: list, path: Path = PENDING) -> list[str]:
    """Rows of edges a characterisation left out that the pending list lacks.

    left holds the records of the residue file, each with its edge and row.
    """
    listed = rows(path)
    missing = []
    for number, record in enumerate(left, 1):
        try:
            key = LeftEdge(record["cell"], record["arc"], record["edge"], record["corner"]).key
            row = str(record["row"])
        except (KeyError, TypeError) as error:
            raise PendingError(f"left-out record {number} is garbled ({error!r})") from error
        if key not in listed:
            missing.append(row)
    return missing
