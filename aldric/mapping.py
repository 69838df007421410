# ==========================================================================
# mapping.py  Yosys mapping of a ripple adder to each library
# ==========================================================================

import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import sympy
from lark.exceptions import UnexpectedCharacters, UnexpectedToken
from liberty.boolean_functions import parse_boolean_function

from .cells import ROOT
from .errors import AldricError
from .liberty import LibertyError, parse_file
from .outputs import SetError, check_set, own_folder
from .stop import run_process

DESIGN        = ROOT / "tests" / "cases" / "adder4.v"
TOP           = "adder4"
BUILD         = ROOT / "build"
LIBRARY       = "aldric"
RUN_ROOT      = BUILD / "runs" / "mapping"

# ABC refuses a library with fewer cell classes
MINIMUM_CLASSES = 3

# The default liberty script of the abc pass without scorr and dretime. Both
# are sequential passes, and scorr warns on every combinational network,
# which the log check would reject.
ABC_SCRIPT = "strash; &get -n; &fraig -x; &put; dc2; strash; &get -n; &dch -f; &nf; &put\n"

# Every combination of a, b and cin
VECTORS = tuple(itertools.product(range(16), range(16), range(2)))

QUOTED_LINES = 8


class MappingError(AldricError):
    pass


@dataclass(frozen=True)
class LibraryCell:
    name: str
    inputs: tuple
    functions: tuple        # (output pin, function) pairs


# ==========================================================================
# Library cells
# ==========================================================================

def read_cells(path: Path) -> list[LibraryCell]:
    path = Path(path)
    try:
        library = parse_file(path)
    except LibertyError as error:
        raise MappingError(str(error)) from error

    cells = []
    for group in library.get_groups("cell"):
        name = _plain(group.args[0]) if group.args else ""
        if not name:
            raise MappingError(f"{path}: a cell group has no name")
        for kind in ("bus", "bundle"):
            if group.get_groups(kind):
                raise MappingError(f"{path}: {name} has a {kind} group, which the check cannot read")
        inputs, functions = [], []
        for pin in group.get_groups("pin"):
            pin_name = _plain(pin.args[0]) if pin.args else ""
            directions = pin.get_attributes("direction")
            if not pin_name or len(directions) != 1:
                raise MappingError(f"{path}: {name} pin '{pin_name}' has no single direction")
            direction = _plain(directions[0])
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                for function in pin.get_attributes("function"):
                    functions.append((pin_name, _plain(function)))
            else:
                raise MappingError(f"{path}: {name} pin {pin_name} has direction {direction}")
        cells.append(LibraryCell(name, tuple(inputs), tuple(functions)))
    if not cells:
        raise MappingError(f"{path}: no cell group")
    return cells


def _plain(value) -> str:
    text = value if isinstance(value, str) else str(getattr(value, "value", value))
    return text.strip().strip('"').strip()


# ==========================================================================
# Liberty functions
# ==========================================================================

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_OPERAND_START = "CNAME"


def truth_table(function: str, inputs, where: str) -> tuple:
    """Output of the function for every input combination, the first input most significant."""
    if not function.strip():
        raise MappingError(f"{where}: function is empty")
    try:
        expression = parse_boolean_function(function)
    except UnexpectedCharacters as error:
        raise MappingError(f"{where}: function '{function}' holds '{error.char}'") from error
    except UnexpectedToken as error:
        raise MappingError(f"{where}: function '{function}' {_misplaced(error)}") from error
    for name in _NAME.findall(function):
        if name not in inputs:
            raise MappingError(f"{where}: function '{function}' names {name}, which is not an input")
    symbols = [sympy.Symbol(name) for name in inputs]
    return tuple(bool(expression.xreplace({symbol: sympy.true if bit else sympy.false
                                           for symbol, bit in zip(symbols, bits)}))
                 for bits in itertools.product((False, True), repeat=len(inputs)))


def _misplaced(error: UnexpectedToken) -> str:
    """What the parser met where it expected something else, in the check's words."""
    if error.token.type == "$END":
        return "has an unclosed parenthesis" if "RPAR" in error.expected else "ends early"
    if _OPERAND_START in error.expected:
        return f"has '{error.token}' where an operand belongs"
    return f"has '{error.token}' left over"


# ==========================================================================
# Library checks before ABC
# ==========================================================================

# Each function is held to the logic family in the cell's name (aldric__nand2_4,
# nokit_inv). The simulation cannot catch a NAND and a NOR swapped in a library,
# because the sum and carry of the adder are self-dual.
_FAMILY = re.compile(r"(?:^|_)(clkinv|clkbuf|inv|buf|nand|nor|and|or|xnor|xor)(\d*)(?:_\d+)?$")

FAMILIES = {
    "inv":    lambda bits: not bits[0],
    "clkinv": lambda bits: not bits[0],
    "buf":    lambda bits: bits[0],
    "clkbuf": lambda bits: bits[0],
    "nand":   lambda bits: not all(bits),
    "nor":    lambda bits: not any(bits),
    "and":    all,
    "or":     any,
    "xor":    lambda bits: sum(bits) % 2 == 1,
    "xnor":   lambda bits: sum(bits) % 2 == 0,
}
ONE_INPUT_FAMILIES = ("inv", "clkinv", "buf", "clkbuf")


def check_library(path: Path, cells: list[LibraryCell]) -> dict:
    """Truth table of every logic cell, after the checks that must pass before ABC runs."""
    logic = [cell for cell in cells if cell.functions]
    if not logic:
        raise MappingError(f"{path}: no cell has an output function")

    tables = {}
    for cell in logic:
        where = f"{path}: {cell.name}"
        if len(cell.functions) != 1:
            raise MappingError(f"{where} has {len(cell.functions)} output functions, "
                               f"and the check reads single-output cells only")
        (_, function), = cell.functions
        table = truth_table(function, cell.inputs, where)
        _check_family(cell, function, table, where)
        tables[cell.name] = table

    if all(len(cell.inputs) < 2 for cell in logic):
        names = ", ".join(cell.name for cell in logic)
        raise MappingError(f"{path}: the library has only one-input cells ({names}), and ABC "
                           f"cannot build an adder from inverters and buffers")

    classes = set(tables.values())
    if len(classes) < MINIMUM_CLASSES:
        raise MappingError(f"{path}: the library has {len(classes)} cell classes (distinct "
                           f"functions), and ABC refuses a library with fewer than "
                           f"{MINIMUM_CLASSES}")
    return tables


def _check_family(cell, function, table, where):
    match = _FAMILY.search(cell.name)
    if not match:
        raise MappingError(f"{where} has no logic family in its name "
                           f"({', '.join(FAMILIES)}), so its function cannot be checked")
    family, width = match.group(1), match.group(2)
    count = len(cell.inputs)
    if family in ONE_INPUT_FAMILIES:
        fits = count == 1 and not width
    else:
        fits = count == int(width) if width else count >= 2
    if not fits:
        raise MappingError(f"{where} has {count} inputs, which does not fit "
                           f"the {family}{width} in its name")
    reference = tuple(FAMILIES[family](bits)
                      for bits in itertools.product((False, True), repeat=count))
    if table != reference:
        raise MappingError(f"{where} has function '{function}', which is not "
                           f"the {family}{width} its name gives")


# ==========================================================================
# Yosys runs
# ==========================================================================

def run_yosys(run_dir: Path, name: str, script: str) -> str:
    """Run one Yosys script in the run folder and return its checked log."""
    script_path = run_dir / f"{name}.ys"
    log_path = run_dir / f"{name}.log"
    script_path.write_text(script)
    log_path.unlink(missing_ok=True)

    # Yosys keeps its ABC folders and a Liberty-to-SCL cache under TMPDIR, and
    # the cache is keyed on the library path and a whole-second mtime. A
    # private folder, cleared for every run, keeps a library rewritten within
    # a second from being read back from a stale cache.
    temporary = run_dir / "tmp"
    shutil.rmtree(temporary, ignore_errors=True)
    temporary.mkdir()
    environment = dict(os.environ, TMPDIR=str(temporary.resolve()))

    try:
        result = run_process(["yosys", "-q", "-l", log_path.name, "-s", script_path.name],
                             cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except FileNotFoundError as error:
        raise MappingError("yosys is not on PATH") from error

    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    console = result.stdout + result.stderr
    if result.returncode != 0:
        quoted = (_offending(log + "\n" + console)
                  or console.strip().splitlines()[-QUOTED_LINES:] or ["no message"])
        raise MappingError(f"{script_path}: Yosys exited with status {result.returncode}: "
                           + " | ".join(quoted))
    check_log(log + "\n" + console, str(log_path))
    if "End of script." not in log:
        raise MappingError(f"{log_path}: log ends before the end of the script")
    return log


def check_log(text: str, where: str) -> None:
    offending = _offending(text)
    if offending:
        raise MappingError(f"{where}: " + " | ".join(offending))


def _offending(text):
    lines = [line.strip() for line in text.splitlines()
             if "Warning" in line or "ERROR" in line or "cmd error" in line]
    return lines[:QUOTED_LINES]


def _map_script(library: str) -> str:
    return "\n".join([
        f"read_verilog {DESIGN.name}",
        # ABC runs once below, with the library
        f"synth -top {TOP} -flatten -noabc",
        f"abc -liberty {library} -script abc.script",
        # The purge also drops the $scopeinfo cells that flatten leaves
        "opt_clean -purge",
        f"stat -liberty {library}",
        f"tee -q -o stat.json stat -json -liberty {library}",
        "write_verilog -noattr -noexpr mapped.v",
        "",
    ])


def _simulation_script(library: str) -> str:
    lines = [
        f"read_liberty -ignore_miss_func {library}",
        "read_verilog mapped.v",
        f"hierarchy -check -top {TOP}",
        "flatten",
    ]
    for a, b, carry in VECTORS:
        lines.append(f"log vector a={a} b={b} cin={carry}")
        lines.append(f"eval -set a {a} -set b {b} -set cin {carry} -show sum -show cout")
    return "\n".join(lines) + "\n"


# ==========================================================================
# Mapped netlist
# ==========================================================================

_IDENTIFIER  = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_MODULE      = re.compile(rf"^module\s+({_IDENTIFIER})\s*\(.*\);$")
_DECLARATION = re.compile(rf"^(?:input|output|inout|wire|reg)\s+(?:\[\d+:\d+\]\s*)?{_IDENTIFIER}\s*;$")
_ASSIGN      = re.compile(r"^assign\s+\S.*;$")
_INSTANCE    = re.compile(rf"^({_IDENTIFIER})\s+{_IDENTIFIER}\s*\($")
_CONNECTION  = re.compile(rf"^\.{_IDENTIFIER}\s*\(.*\),?$")
_COMMENT     = re.compile(r"^/\*.*\*/$")


def check_netlist(text: str, cells, where: str) -> dict:
    """Cell counts of a netlist written by write_verilog -noattr -noexpr."""
    cells = set(cells)
    modules, counts = [], {}
    module, instance = None, None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or _COMMENT.match(line):
            continue
        if module is None:
            found = _MODULE.match(line)
            if not found:
                raise MappingError(f"{where}:{number}: unparsed line outside a module: {line}")
            module = found.group(1)
            modules.append(module)
            continue
        if instance is not None:
            if line == ");":
                instance = None
            elif not _CONNECTION.match(line):
                raise MappingError(f"{where}:{number}: unparsed line in cell {instance}: {line}")
            continue
        if line == "endmodule":
            module = None
            continue
        if _DECLARATION.match(line) or _ASSIGN.match(line):
            continue
        found = _INSTANCE.match(line)
        if not found:
            raise MappingError(f"{where}:{number}: unparsed line: {line}")
        instance = found.group(1).lstrip("\\")
        if instance.startswith("$"):
            raise MappingError(f"{where}:{number}: internal cell {instance} is left unmapped")
        if instance not in cells:
            raise MappingError(f"{where}:{number}: cell {instance} is not in the library")
        counts[instance] = counts.get(instance, 0) + 1

    if module is not None or instance is not None:
        raise MappingError(f"{where}: netlist ends inside module {module}")
    if modules != [TOP]:
        raise MappingError(f"{where}: netlist holds modules {modules}, not {TOP} alone")
    if not counts:
        raise MappingError(f"{where}: netlist holds no cell")
    return counts


def read_stat(path: Path) -> dict:
    try:
        report = json.loads(path.read_text())
        by_type = report["modules"][f"\\{TOP}"]["num_cells_by_type"]
    except FileNotFoundError as error:
        raise MappingError(f"{path}: stat report not written") from error
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MappingError(f"{path}: stat report has no cell counts for {TOP} ({error})") from error
    if not isinstance(by_type, dict) or \
            not all(isinstance(count, int) and count > 0 for count in by_type.values()):
        raise MappingError(f"{path}: cell counts are garbled ({by_type})")
    return dict(by_type)


# ==========================================================================
# Simulation
# ==========================================================================

_VECTOR = re.compile(r"^vector a=(\d+) b=(\d+) cin=(\d+)$")
_SUM    = re.compile(r"^Eval result: \\sum = 4'([01]{4})\.$")
_CARRY  = re.compile(r"^Eval result: \\cout = 1'([01])\.$")


def check_vectors(log: str, where: str) -> int:
    """Compare every eval result of the simulation log with a + b + cin."""
    results, vector, total = [], None, None
    for number, raw in enumerate(log.splitlines(), start=1):
        line = raw.strip()
        found = _VECTOR.match(line)
        if found:
            if vector is not None:
                raise MappingError(f"{where}:{number}: vector a={vector[0]} b={vector[1]} "
                                   f"cin={vector[2]} has no complete result")
            vector, total = tuple(int(value) for value in found.groups()), None
            continue
        if not line.startswith("Eval result:"):
            continue
        if vector is None:
            raise MappingError(f"{where}:{number}: result without a vector: {line}")
        sum_found, carry_found = _SUM.match(line), _CARRY.match(line)
        if sum_found and total is None:
            total = int(sum_found.group(1), 2)
        elif carry_found and total is not None:
            results.append((vector, total + 16 * int(carry_found.group(1))))
            vector = None
        else:
            raise MappingError(f"{where}:{number}: unparsed result: {line}")

    if vector is not None:
        raise MappingError(f"{where}: vector a={vector[0]} b={vector[1]} cin={vector[2]} "
                           f"has no complete result")
    if [found for found, _ in results] != list(VECTORS):
        raise MappingError(f"{where}: {len(results)} results, not the {len(VECTORS)} vectors "
                           f"in order")
    for (a, b, carry), value in results:
        expected = a + b + carry
        if value != expected:
            raise MappingError(f"{where}: a={a} b={b} cin={carry} gives {value} "
                               f"(sum {value % 16}, cout {value // 16}), expected {expected} "
                               f"(sum {expected % 16}, cout {expected // 16})")
    return len(results)


# ==========================================================================
# Mapping check
# ==========================================================================

def map_design(liberty: Path, run_dir: Path) -> dict:
    """Map the ripple adder to one library and return its cell counts."""
    liberty, run_dir = Path(liberty), Path(run_dir)
    cells = read_cells(liberty)
    tables = check_library(liberty, cells)

    # Run inputs
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in ("stat.json", "mapped.v"):
        (run_dir / name).unlink(missing_ok=True)
    shutil.copyfile(DESIGN, run_dir / DESIGN.name)
    shutil.copyfile(liberty, run_dir / liberty.name)
    (run_dir / "abc.script").write_text(ABC_SCRIPT)

    # Mapping
    run_yosys(run_dir, "map", _map_script(liberty.name))
    netlist = run_dir / "mapped.v"
    if not netlist.exists():
        raise MappingError(f"{netlist}: mapped netlist not written")
    counts = check_netlist(netlist.read_text(), tables.keys(), str(netlist))
    reported = read_stat(run_dir / "stat.json")
    if reported != counts:
        raise MappingError(f"{run_dir / 'stat.json'}: Yosys counts {reported}, "
                           f"the netlist holds {counts}")

    # Simulation
    log = run_yosys(run_dir, "simulate", _simulation_script(liberty.name))
    check_vectors(log, str(run_dir / "simulate.log"))
    return dict(sorted(counts.items()))


def main(library_dir: Path | None = None, run_root: Path = RUN_ROOT) -> int:
    if library_dir is None:
        try:
            library_dir = check_set(BUILD) / "lib" / LIBRARY
        except SetError as error:
            print(f"mapping FAILED: {error}")
            return 1
    library_dir = Path(library_dir)
    libraries = sorted(library_dir.glob("*.lib"))
    if not libraries:
        print(f"mapping FAILED: no Liberty file in {library_dir}")
        return 1
    run_root = own_folder(run_root)

    failed = []
    for library in libraries:
        label = f"{library_dir.name}/{library.name}"
        try:
            counts = map_design(library, run_root / library.stem)
        except MappingError as error:
            failed.append(label)
            print(f"mapping {label}: {error}", flush=True)
            continue
        listing = ", ".join(f"{name} {count}" for name, count in counts.items())
        print(f"mapping {label}: {listing}; {len(VECTORS)} vectors agree", flush=True)

    if failed:
        print(f"mapping FAILED: {', '.join(failed)}")
        return 1
    shutil.rmtree(run_root)
    print("mapping passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
