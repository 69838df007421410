# ==========================================================================
# audit.py  written Liberty tables against direct ngspice runs
# ==========================================================================

import json
import math
import os
import shutil
import time
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty, verify
from .cells import ROOT, CellError, cell as find_cell
from .corners import BUILT_CORNERS, CORNERS, CornerError, corner as find_corner
from .errors import AldricError
from .liberty import LibertyError, TABLE_NAMES
from .loads import Load
from .model import ModelError, load_model, model_path
from .output import write_text
from .outputs import RESIDUES, SetError, check_set, own_folder, read_manifest
from .pending import PendingError, left_edges
from .runid import run_id, run_text
from .spice import SimulationError, run_deck
from .stop import run_jobs

ENTRIES_FILE = ROOT / "tests/cases/table_audit.toml"
BUILD        = ROOT / "build"
LIBRARY      = "aldric"
COMMAND      = "python -m aldric audit --report reports/table_audit.md"

MIN_SLEW      = 122e-12    # s, the slowest inputs of index_1 are in the region
CCOMP_FACTOR  = 5.0        # loads up to this many times C_comp are light
MIN_COLUMNS   = 3          # the first index_2 values are always in the region
SLEW_MATCH_PS = 1e-3       # a listed slew matches an index_1 value within this
ENTRY_KEYS    = ("cell", "table", "corner", "slew_ps", "load_index")
OPTIONAL_KEYS = ("arc",)
RESIDUE_KEYS  = ("cell", "arc", "corner", "table", "points", "load", "slew")
PLACE_KEYS    = ("slew", "load", "residue", "ratio")
RESIDUE_ORIGINS = {"load": "load residue", "slew": "slew residue",
                   "centre": "centre residue"}


class AuditError(AldricError):
    pass


@dataclass(frozen=True)
class Listed:
    """One [[entry]] of the list, by table and position."""
    number: int
    cell: str
    table: str
    corner: str
    slew: float            # s
    load_index: int
    arc: str = ""

    @property
    def edge(self) -> str:
        return table_edge(self.table)


@dataclass
class Entry:
    """One direct run, and the written entries of the tables it covers."""
    cell: str
    arc: str
    edge: str
    corner: str
    slew: float            # s
    load: float            # F
    tables: dict = field(default_factory=dict)     # table name -> written value, s
    origins: set = field(default_factory=set)      # "region", "listed N"
    label: str = ""
    direct: dict = field(default_factory=dict)     # ("pin", "delay" | "slew") -> s
    problem: str = ""

    @property
    def key(self) -> tuple:
        return run_key(self.cell, self.arc, self.edge, self.corner, self.slew, self.load)


def table_edge(name: str) -> str:
    return "rise" if "rise" in name else "fall"


def table_figure(name: str) -> str:
    return "delay" if name.startswith("cell_") else "slew"


def run_key(cell, arc, edge, corner, slew, load) -> tuple:
    # Attoseconds and zeptofarads, so that equal index values read from two
    # tables give one run.
    return (cell, arc, edge, corner, round(slew * 1e18), round(load * 1e21))


# ==========================================================================
# Listed entries
# ==========================================================================

def check_keys(item, keys, where: str, kind: str) -> None:
    """A mapping of one file entry that holds every key named."""
    if not isinstance(item, dict):
        raise AuditError(f"{where} is not a {kind}")
    missing = [key for key in keys if key not in item]
    if missing:
        raise AuditError(f"{where} lacks {', '.join(missing)}")


def load_entries(path: Path = ENTRIES_FILE) -> list[Listed]:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise AuditError(f"{path}: {exc}") from exc
    unknown = [key for key in data if key != "entry"]
    if unknown:
        raise AuditError(f"{path}: unknown section(s) {', '.join(unknown)}")
    raw = data.get("entry", [])
    if not isinstance(raw, list) or not raw:
        raise AuditError(f"{path}: no [[entry]] entries")
    entries = []
    for number, item in enumerate(raw, 1):
        where = f"{path}: entry {number}"
        check_keys(item, ENTRY_KEYS, where, "table")
        extra = [key for key in item if key not in ENTRY_KEYS + OPTIONAL_KEYS]
        if extra:
            raise AuditError(f"{where} has unknown key(s) {', '.join(extra)}")
        if item["table"] not in TABLE_NAMES:
            raise AuditError(f"{where} names table '{item['table']}', "
                             f"not one of {', '.join(TABLE_NAMES)}")
        try:
            cell = find_cell(str(item["cell"]))
            find_corner(str(item["corner"]))
        except (CellError, CornerError) as exc:
            raise AuditError(f"{where}: {exc}") from exc
        slew = item["slew_ps"]
        if isinstance(slew, bool) or not isinstance(slew, (int, float)) \
                or not math.isfinite(slew) or slew <= 0:
            raise AuditError(f"{where}: slew_ps {slew!r} is not a positive number")
        index = item["load_index"]
        if isinstance(index, bool) or not isinstance(index, int):
            raise AuditError(f"{where}: load_index {index!r} is not an integer")
        arc = item.get("arc")
        if arc is None:
            if len(cell.arcs) != 1:
                raise AuditError(f"{where}: {cell.name} has {len(cell.arcs)} arcs, "
                                 "so the entry must name one")
            arc = cell.arcs[0].name
        try:
            cell.arc(str(arc))
        except CellError as exc:
            raise AuditError(f"{where}: {exc}") from exc
        entries.append(Listed(number, cell.name, item["table"], str(item["corner"]),
                              float(slew) * 1e-12, index, str(arc)))
    return entries


# ==========================================================================
# Selection
# ==========================================================================

def region(index_1, index_2, ccomp: float) -> list[tuple[int, int]]:
    """Positions (i, j) of the light-load region of one table."""
    rows = [i for i, slew in enumerate(index_1) if slew >= MIN_SLEW * (1 - 1e-9)]
    columns = [j for j, load in enumerate(index_2)
               if j < MIN_COLUMNS or load <= CCOMP_FACTOR * ccomp]
    return [(i, j) for i in rows for j in columns]


def _slew_position(index_1, slew: float) -> int | None:
    for i, value in enumerate(index_1):
        if abs(value - slew) <= SLEW_MATCH_PS * 1e-12:
            return i
    return None


def _left_keys(left) -> set:
    if left is None:
        left = left_edges()
    return {(e.cell, e.arc, e.edge, e.corner) if not isinstance(e, tuple) else e for e in left}


def select(corner: str, tables: dict, ccomp: dict, listed: list[Listed],
           left=None) -> tuple[list[Entry], list[Listed]]:
    """Region entries and listed entries of one library corner, one Entry per run.

    tables is read_tables of the corner's library and ccomp maps each of its
    cells to C_comp in farads. left holds the edges signoff/pending leaves out
    (LeftEdge objects or (cell, arc, edge, corner) keys), by default those of
    left_edges(). Returns the entries and the listed entries skipped because
    their edge is left out.
    """
    left = _left_keys(left)
    found: dict[tuple, Entry] = {}

    def add(cell, arc, name, i, j, origin):
        index_1, index_2, values = tables_by_arc[(cell, arc)][name]
        edge = table_edge(name)
        slew, load = float(index_1[i]), float(index_2[j])
        key = run_key(cell, arc, edge, corner, slew, load)
        entry = found.setdefault(key, Entry(cell, arc, edge, corner, slew, load))
        entry.tables[name] = float(values[i][j])
        entry.origins.add(origin)

    tables_by_arc = {}
    for (cell_name, related, pin), held in tables.items():
        arc_name = f"{related}-{pin}"
        try:
            find_cell(cell_name).arc(arc_name)
        except CellError as exc:
            raise AuditError(f"library at {corner}: {exc}") from exc
        tables_by_arc[(cell_name, arc_name)] = held
        for name, (index_1, index_2, values) in held.items():
            if (cell_name, arc_name, table_edge(name), corner) in left:
                raise AuditError(f"the written library at {corner} holds {name} of "
                                 f"{cell_name} {arc_name}, whose edge signoff/pending "
                                 "leaves out")
            if cell_name not in ccomp:
                raise AuditError(f"no C_comp for {cell_name} at {corner}")
            for i, j in region(index_1, index_2, ccomp[cell_name]):
                add(cell_name, arc_name, name, i, j, "region")

    skipped = []
    for item in listed:
        if item.corner != corner:
            continue
        where = f"entry {item.number} ({item.cell} {item.table} at {corner})"
        if (item.cell, item.arc, item.edge, corner) in left:
            skipped.append(item)
            continue
        held = tables_by_arc.get((item.cell, item.arc), {})
        if item.table not in held:
            raise AuditError(f"{where}: the written library lacks {item.table} of "
                             f"{item.cell} {item.arc}, which no pending row leaves out")
        index_1, index_2, _ = held[item.table]
        i = _slew_position(index_1, item.slew)
        if i is None:
            raise AuditError(f"{where}: slew {item.slew * 1e12:g} ps is not in index_1 ("
                             + ", ".join(f"{v * 1e12:g}" for v in index_1) + " ps)")
        if not -len(index_2) <= item.load_index < len(index_2):
            raise AuditError(f"{where}: load_index {item.load_index} is outside index_2, "
                             f"which has {len(index_2)} values")
        add(item.cell, item.arc, item.table, i, item.load_index % len(index_2),
            f"listed {item.number}")

    entries = sorted(found.values(), key=lambda e: (e.corner, e.cell, e.arc, e.edge,
                                                    e.slew, e.load))
    return entries, skipped


# ==========================================================================
# Residue centres
# ==========================================================================

def load_residues(path: Path, run: dict) -> list[dict]:
    """Worst load and slew residue of every written table, as the characterisation left them.

    The file must come from the run that wrote the set, so a file that is
    missing, garbled or of another run fails the audit.
    """
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise AuditError(f"{path}: residue file missing, so the residue centres cannot be "
                         "audited") from exc
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise AuditError(f"{path}: residue file garbled ({exc})") from exc
    if not isinstance(data, dict) or not isinstance(data.get("tables"), list) \
            or not data["tables"]:
        raise AuditError(f"{path}: residue file garbled (no list of tables)")
    if data.get("run") != run:
        raise AuditError(f"{path}: residue file is not of the run that wrote the set")

    records = []
    for number, item in enumerate(data["tables"], 1):
        where = f"{path}: table {number}"
        check_keys(item, RESIDUE_KEYS, where, "mapping")
        if item["table"] not in TABLE_NAMES:
            raise AuditError(f"{where} names table '{item['table']}'")
        points = item["points"]
        if isinstance(points, bool) or not isinstance(points, int) or points < 2:
            raise AuditError(f"{where}: points {points!r} is not a load count")
        for kind in RESIDUE_ORIGINS:
            place = item[kind]
            if not isinstance(place, dict) or any(
                    isinstance(place.get(key), bool)
                    or not isinstance(place.get(key), (int, float))
                    or not math.isfinite(place[key]) for key in PLACE_KEYS):
                raise AuditError(f"{where}: {kind} residue is garbled ({place!r})")
        try:
            find_cell(str(item["cell"])).arc(str(item["arc"]))
            find_corner(str(item["corner"]))
        except (CellError, CornerError) as exc:
            raise AuditError(f"{where}: {exc}") from exc
        records.append(item)
    return records


def residue_entries(corner: str, tables: dict, records: list[dict]) -> list[Entry]:
    """Lookups at the cell centres beside the worst load and slew residue of every table.

    records must name every table of the library at this corner once and no
    other table. Each entry holds the bilinear lookup of the written table.
    """
    mine = [r for r in records if r["corner"] == corner]
    written = set()
    for (cell_name, related, pin), held in tables.items():
        written |= {(cell_name, f"{related}-{pin}", name) for name in held}
    named = Counter((r["cell"], r["arc"], r["table"]) for r in mine)
    twice = sorted(key for key, count in named.items() if count > 1)
    missing = sorted(written - set(named))
    extra = sorted(set(named) - written)
    for keys, what in ((twice, "names twice"), (missing, "lacks"),
                       (extra, "names tables the library does not hold:")):
        if keys:
            raise AuditError(f"the residue file at {corner} {what} "
                             + ", ".join(" ".join(key) for key in keys[:3])
                             + (" ..." if len(keys) > 3 else ""))

    found: dict[tuple, Entry] = {}
    for record in mine:
        arc = find_cell(record["cell"]).arc(record["arc"])
        name = record["table"]
        index_1, index_2, values = tables[(record["cell"], arc.related_pin, arc.pin)][name]
        where = f"the residue file at {corner}, {record['cell']} {arc.name} {name}"
        if record["points"] != len(index_2):
            raise AuditError(f"{where} gives {record['points']} loads, the library "
                             f"{len(index_2)}")
        for kind, origin in RESIDUE_ORIGINS.items():
            place = record[kind]
            try:
                centres = liberty.residue_centres(index_1, index_2, place["slew"],
                                                  place["load"], kind)
            except LibertyError as exc:
                raise AuditError(f"{where}: {exc}") from exc
            for slew, load in centres:
                edge = table_edge(name)
                key = run_key(record["cell"], arc.name, edge, corner, slew, load)
                entry = found.setdefault(key, Entry(record["cell"], arc.name, edge, corner,
                                                    float(slew), float(load)))
                entry.tables[name] = liberty.bilinear(index_1, index_2, values, slew, load)
                entry.origins.add(origin)
    return sorted(found.values(), key=lambda e: (e.cell, e.arc, e.edge, e.slew, e.load))


def merge(entries: list[Entry], more: list[Entry]) -> list[Entry]:
    """Entries of both lists, one per direct run."""
    found = {entry.key: entry for entry in entries}
    for entry in more:
        if entry.key in found:
            found[entry.key].tables.update(entry.tables)
            found[entry.key].origins |= entry.origins
        else:
            found[entry.key] = entry
    return sorted(found.values(), key=lambda e: (e.corner, e.cell, e.arc, e.edge, e.slew,
                                                 e.load))


# ==========================================================================
# Direct runs
# ==========================================================================

def run(entries: list[Entry], run_dir: Path, workers: int | None = None) -> None:
    """One ngspice deck per cell, arc and corner, decks side by side.

    Fills entry.direct. A deck that fails or a figure that is missing leaves
    the entry without that figure and names the reason in entry.problem, so
    the gate fails on it and the other decks still give their figures.
    """
    groups = defaultdict(list)
    for number, entry in enumerate(entries, 1):
        entry.label = f"e{number:04d}"
        entry.direct, entry.problem = {}, ""
        groups[(entry.cell, entry.arc, entry.corner)].append(entry)
    root = own_folder(run_dir)

    def one(key):
        cell_name, arc_name, corner_name = key
        group = groups[key]
        points = [verify.Point(e.cell, e.arc, e.edge, e.corner, e.slew,
                               Load("c", c_near=e.load), label=e.label) for e in group]
        problem = ""
        try:
            log = run_deck(verify.direct_deck(points),
                           root / f"{cell_name}_{arc_name}_{corner_name}", "direct")
            verify.parse_direct(log, points, find_corner(corner_name).vdd)
        except (verify.VerifyError, SimulationError) as exc:
            problem = str(exc)
        for entry, point in zip(group, points):
            entry.direct = dict(point.direct)
            if not entry.direct:
                entry.problem = problem or "direct run gave no figure"

    run_jobs(one, verify.session_order(groups), workers or len(os.sched_getaffinity(0)))
    if not any(entry.problem for entry in entries):
        shutil.rmtree(root)


# ==========================================================================
# Comparison and gate
# ==========================================================================

def compare(entries: list[Entry]) -> list[dict]:
    """One record per written entry: the written value against the direct figure."""
    records = []
    for entry in entries:
        for name in sorted(entry.tables, key=TABLE_NAMES.index):
            written = entry.tables[name]
            direct = entry.direct.get(("pin", table_figure(name)), math.nan)
            finite = math.isfinite(written) and math.isfinite(direct)
            records.append({
                "label": entry.label, "cell": entry.cell, "arc": entry.arc, "edge": entry.edge,
                "corner": entry.corner, "table": name, "slew": entry.slew, "load": entry.load,
                "written": written, "direct": direct,
                "error": written - direct if finite else math.nan,
                "error_pct": verify.error_percent(written, direct),
                "ratio": verify.error_ratio(written, direct) if finite else math.nan,
                "origins": sorted(entry.origins),
                "problem": entry.problem if not finite else ""})
    return records


def _finite(record: dict) -> bool:
    return all(math.isfinite(record[k]) for k in ("written", "direct", "ratio"))


def gate(records: list[dict]) -> dict:
    """Worst entry by error ratio; the audit passes only if every entry has a finite
    direct figure and the worst ratio is at most 1."""
    result = {"count": len(records), "worst": None, "passed": False, "reason": ""}
    if not records:
        result["reason"] = "no entries audited"
        return result
    good = [r for r in records if _finite(r)]
    if good:
        result["worst"] = verify.worst(good)
    bad = [r for r in records if not _finite(r)]
    if bad:
        first = bad[0]
        why = first["problem"] or f"direct {first['direct']}, written {first['written']}"
        result["reason"] = (f"{len(bad)} of {len(records)} entries have no finite direct "
                            f"figure, first {describe(first)}: {why}")
        return result
    worst = result["worst"]
    result["passed"] = bool(worst["ratio"] <= 1.0)
    if not result["passed"]:
        result["reason"] = f"worst entry {describe(worst)} {error_text(worst)}"
    return result


def position(record: dict) -> str:
    return f"{record['slew'] * 1e12:g} ps into {record['load'] * 1e15:.4g} fF"


def residue_origin(record: dict) -> str:
    """The residue whose centre an entry looks up, or "" for an entry of the grid."""
    origins = set(record["origins"])
    found = [o for o in RESIDUE_ORIGINS.values() if o in origins]
    return "" if origins - set(RESIDUE_ORIGINS.values()) else " and ".join(found)


def describe(record: dict) -> str:
    origin = residue_origin(record)
    where = f" (lookup at the {origin} centre)" if origin else ""
    return (f"{record['cell']} {record['arc']} {record['table']} at {record['corner']}, "
            f"{position(record)}{where}")


def error_text(record: dict) -> str:
    if not _finite(record):
        return "no direct figure"
    pct = record["error_pct"]
    pct_text = "n/a" if math.isnan(pct) else f"{pct:+.2f} %"
    return (f"{pct_text} ({record['error'] * 1e12:+.2f} ps, ratio {record['ratio']:.2f}; "
            f"written {record['written'] * 1e12:.2f} ps, ngspice {record['direct'] * 1e12:.2f} ps)")


# ==========================================================================
# Report
# ==========================================================================

def report(records: list[dict], result: dict, run: dict, skipped: list[Listed] = (),
           seconds: float | None = None) -> str:
    lines = [f"Regenerated by `{COMMAND}`; run {run_text(run)}.", "",
             "# Table audit", "",
             f"Every written entry at an input slew of {MIN_SLEW * 1e12:g} ps or more into at "
             f"most {CCOMP_FACTOR:g} times the cell's C_comp (never fewer than the first "
             f"{MIN_COLUMNS} loads), and the entries listed in tests/cases/table_audit.toml, is "
             f"run directly in ngspice and held to the larger of {verify.BOUND_PCT:g} % and "
             f"{verify.BOUND_PS:g} ps.", "",
             "| Cell | Arc | Corner | Table | Entries | Worst error | At | Result |",
             "|---|---|---|---|---|---|---|---|"]
    grid = [r for r in records if not residue_origin(r)]
    lines += _group_rows(grid)

    # Lookups at the residue centres
    centres = [r for r in records if residue_origin(r)]
    if centres:
        lines += ["", "## Residue centres", "",
                  "Each written table is also looked up bilinearly, as OpenSTA does, at the "
                  "centres of the grid cells beside its worst load residue and its worst slew "
                  "residue, and at its worst residue halfway in both axes, and the lookup is held to the same bound against ngspice at the "
                  "same slew into the same lumped load. A table that misses there must leave "
                  "the library with a left:arc row in signoff/pending.", "",
                  "| Cell | Arc | Corner | Table | Entries | Worst error | At | Result |",
                  "|---|---|---|---|---|---|---|---|"]
        lines += _group_rows(centres, origin=True)
    if skipped:
        edges = sorted({f"{s.cell} {s.edge} at {s.corner}" for s in skipped})
        lines += ["", f"{len(skipped)} listed entries are not run, because signoff/pending "
                  f"leaves their edges out of the library: {', '.join(edges)}."]
    runs = len({r["label"] for r in records})
    sessions = len({(r["cell"], r["arc"], r["corner"]) for r in records})
    timing = f" in {seconds:.0f} s" if seconds is not None else ""
    lines += ["", f"{len(records)} entries from {runs} direct runs in {sessions} ngspice "
              f"sessions{timing}. "
              + (f"The audit passed; the worst entry is {describe(result['worst'])}, "
                 f"{error_text(result['worst'])}." if result["passed"]
                 else f"The audit FAILED: {result['reason']}.")]
    return "\n".join(lines) + "\n"


def _group_rows(records: list[dict], origin: bool = False) -> list[str]:
    groups = defaultdict(list)
    for record in records:
        groups[(record["cell"], record["arc"], record["corner"], record["table"])].append(record)
    corner_order = {name: index for index, name in enumerate(CORNERS)}
    lines = []
    for key in sorted(groups, key=lambda k: (corner_order.get(k[2], 99), k[2], k[0], k[1],
                                             TABLE_NAMES.index(k[3]))):
        group = groups[key]
        bad = [r for r in group if not _finite(r)]
        head = " | ".join(key)
        if bad:
            lines.append(f"| {head} | {len(group)} | {len(bad)} without a direct figure | "
                         f"{position(bad[0])} | FAIL |")
            continue
        top = verify.worst(group)
        verdict = "pass" if top["ratio"] <= 1.0 else "FAIL"
        at = position(top) + (f" ({residue_origin(top)})" if origin else "")
        lines.append(f"| {head} | {len(group)} | {error_text(top)} | {at} | {verdict} |")
    return lines


# ==========================================================================
# Entry point
# ==========================================================================

def built_corners(build: Path = BUILD, library: str = LIBRARY) -> list[str]:
    folder = build / "lib" / library
    order = {name: index for index, name in enumerate(BUILT_CORNERS)}
    return sorted((name for name in CORNERS if (folder / f"{name}.lib").is_file()),
                  key=lambda n: (order.get(n, len(order)), n))


def audit(build: Path = BUILD, entries_file: Path = ENTRIES_FILE,
          workers: int | None = None) -> tuple[list[dict], dict, list[Listed]]:
    listed = load_entries(entries_file)
    source = check_set(build)
    corners = built_corners(source)
    if not corners:
        raise AuditError(f"no written library under {source / 'lib' / LIBRARY}")
    orphans = sorted({f"entry {item.number} ({item.corner})" for item in listed
                      if item.corner not in corners}, key=lambda t: int(t.split()[1]))
    if orphans:
        raise AuditError("listed entries name corners without a written library: "
                         + ", ".join(orphans[:5]) + (" ..." if len(orphans) > 5 else ""))
    residues = load_residues(source / "reports" / RESIDUES, read_manifest(source)["run"])
    stray = sorted({r["corner"] for r in residues} - set(corners))
    if stray:
        raise AuditError(f"the residue file names corners without a written library: "
                         f"{', '.join(stray)}")
    left = _left_keys(None)
    entries, skipped = [], []
    for name in corners:
        tables = liberty.read_tables(source / "lib" / LIBRARY / f"{name}.lib")
        ccomp = {}
        for cell_name in sorted({key[0] for key in tables}):
            try:
                cell = find_cell(cell_name)
            except CellError as exc:
                raise AuditError(f"library at {name}: {exc}") from exc
            model = load_model(model_path(source, cell_name, name), cell, find_corner(name))
            ccomp[cell_name] = float(model["ccomp"]["value"])
        chosen, left_out = select(name, tables, ccomp, listed, left)
        entries += merge(chosen, residue_entries(name, tables, residues))
        skipped += left_out
    run(entries, build / "runs" / "audit", workers)
    records = compare(entries)
    return records, gate(records), skipped


def main(report_path=None) -> int:
    command = "aldric audit" + (f" --report {report_path}" if report_path else "")
    start = time.monotonic()
    try:
        records, result, skipped = audit(BUILD)
        run = run_id(sorted({r["corner"] for r in records}), command=command)
        text = report(records, result, run, skipped, time.monotonic() - start)
        write_text(BUILD / "reports" / "table_audit.md", text)
        if report_path:
            write_text(report_path, text)
    except (AuditError, LibertyError, ModelError, PendingError, CellError, CornerError,
            SetError, verify.VerifyError, SimulationError) as exc:
        print(f"table audit FAILED: {exc}")
        return 1
    print(text, end="")
    if result["passed"]:
        print("table audit passed")
        return 0
    print(f"table audit FAILED: {result['reason']}")
    return 1
