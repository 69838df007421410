# ==========================================================================
# liberty.py  Liberty header, grid rule and writer
# ==========================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aldric import tables
from aldric.corners import kit_liberty
from aldric.errors import AldricError
from aldric.output import write_text
from aldric.stop import Interrupted
from aldric.tables import TableError


class LibertyError(AldricError):
    pass


# ==========================================================================
# Units and conventions
# ==========================================================================

# Units the writer assumes
UNITS = {
    "time_unit":               "1ns",
    "voltage_unit":            "1V",
    "current_unit":            "1mA",
    "pulling_resistance_unit": "1kohm",
    "leakage_power_unit":      "1nW",
}
CAPACITIVE_LOAD_UNIT = (1.0, "pf")

SECOND_PER_TIME_UNIT = 1e-9
FARAD_PER_LOAD_UNIT  = 1e-12

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

HEADER_KEYS = (*UNITS, "capacitive_load_unit", *THRESHOLDS,
               "slew_derate_from_library", "source", "nearest")

TRANSITION_TABLES = ("rise_transition", "fall_transition")
TABLE_NAMES       = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# Grid rule
RELATIVE_TOLERANCE = 0.01
ABSOLUTE_FLOOR     = 0.5e-12        # s
START_LOADS        = 7
LOAD_CAP           = 20
ON_LINE            = 1e-3           # of an interval, for a written index rounded in its text
TEXT_SLACK         = {"slew": 1e-15, "load": 1e-20}   # s and F, the last written digit

# Library defaults
NOM_PROCESS            = 1.0
DEFAULT_MAX_TRANSITION = 1.5        # ns

POWER_PINS = (
    ("VPWR", "primary_power"),
    ("VGND", "primary_ground"),
    ("VPB",  "nwell"),
    ("VNB",  "pwell"),
)

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES  = ("combinational", "combinational_rise", "combinational_fall",
                 "three_state_enable", "three_state_disable",
                 "rising_edge", "falling_edge")

_NAME       = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_FUNCTION   = re.compile(r"[A-Za-z0-9_!&|^*+'() ]+")
_CELL_GROUP = re.compile(r"^\s*cell\s*\(")


# ==========================================================================
# Kit header
# ==========================================================================

def read_kit_header(corner, path=None):
    source = Path(path) if path is not None else kit_liberty(corner)
    library = _parse_header(source)

    name = _plain(library.args[0]) if library.args else ""
    expected = kit_liberty(corner).stem
    if library.group_name != "library" or name != expected:
        raise LibertyError(f"{source}: library '{name}' is not the kit corner "
                           f"{expected} wanted by corner {corner.name}")

    header = {}
    for key in UNITS:
        header[key] = _unit_text(_attribute(library, key, source), key, source)

    load_unit = _attribute(library, "capacitive_load_unit", source)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LibertyError(f"{source}: capacitive_load_unit is garbled ({load_unit})")
    header["capacitive_load_unit"] = (_number(load_unit[0], "capacitive_load_unit", source),
                                      _plain(load_unit[1]))

    for key in (*THRESHOLDS, "slew_derate_from_library"):
        header[key] = _number(_attribute(library, key, source), key, source)

    header["source"] = name
    header["nearest"] = corner.nearest_kit
    check_header(header, corner, where=source)
    return header


def check_header(header, corner, where="header"):
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise LibertyError(f"{where}: header lacks {', '.join(missing)}")

    for key, unit in UNITS.items():
        if str(header[key]).strip().lower() != unit.lower():
            raise LibertyError(f"{where}: {key} is {header[key]}, the writer assumes {unit}")
    scale, unit = header["capacitive_load_unit"]
    if scale != CAPACITIVE_LOAD_UNIT[0] or str(unit).lower() != CAPACITIVE_LOAD_UNIT[1]:
        raise LibertyError(f"{where}: capacitive_load_unit is ({scale}, {unit}), "
                           f"the writer assumes (1, pf)")

    for key in THRESHOLDS:
        value = header[key]
        if not isinstance(value, (int, float)) or not 0.0 < value < 100.0:
            raise LibertyError(f"{where}: {key} is {value}, not a percentage")
    for edge in ("rise", "fall"):
        lower = header[f"slew_lower_threshold_pct_{edge}"]
        upper = header[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise LibertyError(f"{where}: slew thresholds for {edge} are {lower} and {upper}")
    derate = header["slew_derate_from_library"]
    if not isinstance(derate, (int, float)) or not 0.0 < derate <= 1.0:
        raise LibertyError(f"{where}: slew_derate_from_library is {derate}")

    expected = kit_liberty(corner).stem
    if header["source"] != expected:
        raise LibertyError(f"{where}: header comes from {header['source']}, "
                           f"corner {corner.name} takes it from {expected}")
    if bool(header["nearest"]) != corner.nearest_kit:
        raise LibertyError(f"{where}: nearest flag {header['nearest']} does not match "
                           f"corner {corner.name}")


def _parse_header(source):
    # Stop at the first cell group and close the library there, because the
    # kit file is about 12 MB and only its header is needed.
    lines = []
    found = False
    try:
        with open(source, encoding="ascii") as stream:
            for line in stream:
                if _CELL_GROUP.match(line):
                    found = True
                    break
                lines.append(line)
    except FileNotFoundError as error:
        raise LibertyError(f"{source}: kit Liberty file not found") from error
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{source}: kit Liberty file cannot be read ({error})") from error
    if not found:
        raise LibertyError(f"{source}: no cell group found, so the header end is unknown")

    try:
        return _parse_liberty("".join(lines) + "}\n")
    except Interrupted:
        raise
    except Exception as error:
        raise LibertyError(f"{source}: header does not parse ({error})") from error


def _parse_liberty(text):
    # Imported on first use, because liberty-parser loads sympy, which adds
    # most of a second to every start of the command line
    from liberty.parser import parse_liberty
    return parse_liberty(text)


def _attribute(group, key, source):
    values = group.get_attributes(key)
    if not values:
        raise LibertyError(f"{source}: header has no {key}")
    if len(values) > 1:
        raise LibertyError(f"{source}: header gives {key} {len(values)} times")
    return values[0]


def _plain(value):
    if isinstance(value, str):
        return value
    return str(getattr(value, "value", value))


def _unit_text(value, key, source):
    if hasattr(value, "unit"):
        return f"{value.value:g}{value.unit}"
    text = _plain(value)
    if not isinstance(text, str) or not text:
        raise LibertyError(f"{source}: {key} is garbled ({value})")
    return text


def _number(value, key, source):
    try:
        number = float(_plain(value) if not isinstance(value, (int, float)) else value)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{source}: {key} is not a number ({value})") from error
    if not math.isfinite(number):
        raise LibertyError(f"{source}: {key} is not finite ({value})")
    return number


# ==========================================================================
# Table lookup
# ==========================================================================

def bilinear(index_1, index_2, values, x, y):
    return float(bilinear_grid(index_1, index_2, values, [x], [y])[0, 0])


def bilinear_grid(index_1, index_2, values, xs, ys):
    try:
        return tables.bilinear_grid(index_1, index_2, values, xs, ys)
    except TableError as error:
        raise LibertyError(str(error)) from error


def residue_centres(index_1, index_2, slew, load, between):
    """Centres of the grid cells beside a residue point of a written table.

    A load residue (between "load") lies on an index_1 row halfway between two
    loads, and a slew residue (between "slew") on an index_2 column halfway
    between two index_1 rows. The point is on the edge of two cells, or of
    one at the end of the axis, and the centres of those cells are returned.
    A residue halfway in both axes (between "centre") is the centre of its
    own cell. A point anywhere else is refused.
    """
    index_1 = _axis(index_1, "index_1", minimum=2)
    index_2 = _axis(index_2, "index_2", minimum=2)
    if between == "load":
        rows, columns = _beside(index_1, slew, "slew"), [_halfway(index_2, load, "load")]
    elif between == "slew":
        rows, columns = [_halfway(index_1, slew, "slew")], _beside(index_2, load, "load")
    elif between == "centre":
        rows, columns = [_halfway(index_1, slew, "slew")], [_halfway(index_2, load, "load")]
    else:
        raise LibertyError(f"a residue lies between loads or between slews, not '{between}'")
    return [(0.5 * (index_1[i] + index_1[i + 1]), 0.5 * (index_2[j] + index_2[j + 1]))
            for i in rows for j in columns]


def _on_line(offset, width, what):
    # A written index carries 6 decimals of ns and 8 of pF, which an interval
    # split many times over (0.003 fF near 0.5 fF) can be narrower than
    return abs(offset) <= max(ON_LINE * width, TEXT_SLACK[what])


def _beside(index, value, what):
    last = len(index) - 1
    for k, point in enumerate(index):
        width = index[min(k + 1, last)] - index[max(k - 1, 0)]
        if _on_line(value - point, width, what):
            return [n for n in (k - 1, k) if 0 <= n < last]
    raise LibertyError(f"residue {what} {value:g} is not an index value of the table")


def _halfway(index, value, what):
    for k in range(len(index) - 1):
        width = index[k + 1] - index[k]
        if _on_line(value - 0.5 * (index[k] + index[k + 1]), width, what):
            return k
    raise LibertyError(f"residue {what} {value:g} is not halfway between two index values "
                       "of the table")


def _axis(index, name, minimum=1):
    try:
        return tables.axis(index, name, minimum)
    except TableError as error:
        raise LibertyError(str(error)) from error


# ==========================================================================
# Grid rule
# ==========================================================================

@dataclass(frozen=True)
class Residue:
    table: str
    slew: float           # s
    load: float           # F
    value: float          # calculator at the centre, s
    residue: float        # |calculator - table lookup|, s
    allowance: float      # s

    @property
    def ratio(self):
        return self.residue / self.allowance


@dataclass(frozen=True)
class TableResidues:
    """Worst residues of one table against the accuracy bound."""
    load: Residue         # on an index_1 row, halfway between two loads
    slew: Residue         # on an index_2 column, halfway between two index_1 rows
    centre: Residue       # halfway in both axes


@dataclass
class LoadGrid:
    slews: np.ndarray
    loads: np.ndarray
    tables: dict
    worst: Residue                 # load axis, at the index_1 rows between the loads
    converged: bool
    slew_worst: Residue | None = None    # slew axis, between the index_1 rows
    load_bound_worst: Residue | None = None    # load axis against the accuracy bound
    centre_worst: Residue | None = None        # halfway in both axes, against the bound
    by_table: dict | None = None               # table name -> TableResidues


def allowance(value):
    return np.maximum(RELATIVE_TOLERANCE * np.abs(value), ABSOLUTE_FLOOR)


def refine_load_axis(evaluate, slews, load_min, load_max, start_points=START_LOADS,
                     cap=LOAD_CAP, bound=None):
    """Load axis refined until linear interpolation in load meets the grid rule.

    The load residue is taken at every index_1 row between neighbouring
    loads, where load points can lower it. The residue between index_1 rows
    depends on the slew axis alone, so it is measured once at the final loads
    against bound(value), the allowance of the accuracy bound, when given,
    together with the residue halfway in both axes and the worst of each
    residue per table.
    """
    slews = _axis(slews, "slew axis", minimum=2)
    if not (math.isfinite(load_min) and math.isfinite(load_max)) or load_min <= 0.0:
        raise LibertyError(f"load range {load_min} to {load_max} must be finite and positive")
    if load_min >= load_max:
        raise LibertyError(f"load_min {load_min} is not below load_max {load_max}")
    if not isinstance(start_points, int) or not isinstance(cap, int) \
            or not 2 <= start_points <= cap:
        raise LibertyError(f"start_points {start_points} must lie between 2 and cap {cap}")

    # Starting grid and load centres on the index_1 rows
    loads = np.geomspace(load_min, load_max, start_points)
    grid = _evaluate(evaluate, slews, loads, None)
    names = tuple(grid)
    centres = _evaluate(evaluate, slews, _centres(loads), names)
    corners = _evaluate(evaluate, _centres(slews), _centres(loads), names) \
        if bound is not None else None

    # Evaluate only the new load column and its new centres. This relies on
    # each (slew, load) point being independent of the others.
    while True:
        worst, interval, failing = _worst_load_centre(slews, loads, grid, centres)
        if not failing or len(loads) >= cap:
            break
        if bound is not None:
            # Split where a lookup halfway in both axes comes nearest the
            # accuracy bound, so the point cap is spent where lookups fail first
            interval = _worst_cell_interval(slews, loads, grid, corners, bound)
        low, high = loads[interval], loads[interval + 1]
        middle = 0.5 * (low + high)
        quarters = np.array([0.5 * (low + middle), 0.5 * (middle + high)])
        column = _evaluate(evaluate, slews, np.array([middle]), names)
        halves = _evaluate(evaluate, slews, quarters, names)
        cells = _evaluate(evaluate, _centres(slews), quarters, names) \
            if bound is not None else None
        for name in names:
            grid[name] = np.insert(grid[name], interval + 1, column[name][:, 0], axis=1)
            centres[name] = np.concatenate((centres[name][:, :interval], halves[name],
                                            centres[name][:, interval + 1:]), axis=1)
            if cells is not None:
                corners[name] = np.concatenate((corners[name][:, :interval], cells[name],
                                                corners[name][:, interval + 1:]), axis=1)
        loads = np.insert(loads, interval + 1, middle)

    if bound is None:
        return LoadGrid(slews=slews, loads=loads, tables=grid, worst=worst,
                        converged=not failing)

    # Residues against the bound, of the whole grid and of each table
    between = _evaluate(evaluate, _centres(slews), loads, names)
    by_table = {}
    for name in names:
        one = {name: grid[name]}
        by_table[name] = TableResidues(
            load=_worst_load_centre(slews, loads, one, {name: centres[name]}, bound)[0],
            slew=_worst_slew_centre(slews, loads, one, {name: between[name]}, bound),
            centre=_worst_cell_centre(slews, loads, one, {name: corners[name]}, bound)[0])
    return LoadGrid(slews=slews, loads=loads, tables=grid, worst=worst, converged=not failing,
                    slew_worst=_worst_slew_centre(slews, loads, grid, between, bound),
                    load_bound_worst=_worst_load_centre(slews, loads, grid, centres, bound)[0],
                    centre_worst=_worst_cell_centre(slews, loads, grid, corners, bound)[0],
                    by_table=by_table)


def _centres(axis):
    return 0.5 * (axis[:-1] + axis[1:])


def _evaluate(evaluate, slews, loads, names):
    result = evaluate(slews.copy(), loads.copy())
    if not isinstance(result, dict) or not result:
        raise LibertyError("evaluate returned no tables")
    unknown = [name for name in result if name not in TABLE_NAMES]
    if unknown:
        raise LibertyError(f"evaluate returned unknown tables {', '.join(map(str, unknown))}")
    if names is not None and set(result) != set(names):
        raise LibertyError(f"evaluate returned tables {', '.join(result)}, "
                           f"earlier calls gave {', '.join(names)}")

    tables = {}
    for name in names or tuple(result):
        try:
            table = np.array(result[name], dtype=float)
        except (TypeError, ValueError) as error:
            raise LibertyError(f"evaluate returned a non-numeric {name}") from error
        if table.shape != (len(slews), len(loads)):
            raise LibertyError(f"evaluate returned {name} of shape {table.shape}, "
                               f"expected ({len(slews)}, {len(loads)})")
        if not np.all(np.isfinite(table)):
            raise LibertyError(f"evaluate returned a non-finite {name} value")
        tables[name] = table
    return tables


def _worst_load_centre(slews, loads, grid, centres, bound=allowance):
    load_centres = _centres(loads)
    worst = None
    failing = False
    for name in grid:
        value = centres[name]
        table = grid[name]
        weight = (load_centres - loads[:-1]) / (loads[1:] - loads[:-1])
        residue = np.abs(value - (table[:, :-1] * (1 - weight) + table[:, 1:] * weight))
        limit = np.asarray(bound(value), dtype=float)
        failing = failing or bool(np.any(residue > limit))
        ratio = residue / limit
        i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
        if worst is None or ratio[i, j] > worst[0].ratio:
            worst = (Residue(table=name, slew=float(slews[i]), load=float(load_centres[j]),
                             value=float(value[i, j]), residue=float(residue[i, j]),
                             allowance=float(limit[i, j])), int(j))
    return worst[0], worst[1], failing


def _worst_cell_interval(slews, loads, grid, corners, bound):
    """Load interval of the bilinear lookup, halfway in both axes, nearest the bound."""
    return _worst_cell_centre(slews, loads, grid, corners, bound)[1]


def _worst_cell_centre(slews, loads, grid, corners, bound):
    slew_centres, load_centres = _centres(slews), _centres(loads)
    worst = None
    for name in grid:
        value = corners[name]
        estimate = bilinear_grid(slews, loads, grid[name], slew_centres, load_centres)
        residue = np.abs(value - estimate)
        limit = np.asarray(bound(value), dtype=float)
        ratio = residue / limit
        i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
        if worst is None or ratio[i, j] > worst[0].ratio:
            worst = (Residue(table=name, slew=float(slew_centres[i]),
                             load=float(load_centres[j]), value=float(value[i, j]),
                             residue=float(residue[i, j]), allowance=float(limit[i, j])),
                     int(j))
    return worst


def _worst_slew_centre(slews, loads, grid, between, bound):
    slew_centres = _centres(slews)
    worst = None
    for name in grid:
        value = between[name]
        table = grid[name]
        weight = ((slew_centres - slews[:-1]) / (slews[1:] - slews[:-1]))[:, None]
        residue = np.abs(value - (table[:-1] * (1 - weight) + table[1:] * weight))
        limit = np.asarray(bound(value), dtype=float)
        ratio = residue / limit
        i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
        if worst is None or ratio[i, j] > worst.ratio:
            worst = Residue(table=name, slew=float(slew_centres[i]), load=float(loads[j]),
                            value=float(value[i, j]), residue=float(residue[i, j]),
                            allowance=float(limit[i, j]))
    return worst


# ==========================================================================
# Writer
# ==========================================================================

def write_liberty(path, library_name, corner, header, cells, run_id):
    path = Path(path)
    text = _library_text(library_name, corner, header, cells, run_id)
    if not path.parent.is_dir():
        raise LibertyError(f"{path}: folder {path.parent} does not exist")
    return write_text(path, text, encoding="ascii")


def _library_text(library_name, corner, header, cells, run_id):
    _check_name(library_name, "library name")
    _check_comment(run_id, "run identifier")
    check_header(header, corner)
    if not isinstance(cells, (list, tuple)) or not cells:
        raise LibertyError("no cells to write")

    # Cells first, so every table is checked before any text is kept
    cell_lines = []
    shapes = set()
    seen = set()
    for cell in cells:
        name = _check_name(_required(cell, "name", "cell"), "cell name")
        if name in seen:
            raise LibertyError(f"cell {name} is given twice")
        seen.add(name)
        cell_lines += _cell_lines(cell, shapes)

    lines = [f'library ("{library_name}") {{',
             f"    /* ALDRIC run {run_id} */",
             f"    /* Units and thresholds from {header['source']} */"]
    if header["nearest"]:
        lines.append(f"    /* Header taken from the nearest kit corner {corner.kit_lib} */")

    # Units and thresholds
    attributes = [("delay_model", '"table_lookup"')]
    attributes += [(key, f'"{UNITS[key]}"') for key in UNITS]
    attributes += [(key, _fixed(header[key], 4)) for key in THRESHOLDS]
    attributes += [("slew_derate_from_library", _fixed(header["slew_derate_from_library"], 4)),
                   ("nom_process",              _fixed(NOM_PROCESS, 4)),
                   ("nom_temperature",          _fixed(corner.temp, 4)),
                   ("nom_voltage",              _fixed(corner.vdd, 4)),
                   ("default_max_transition",   _fixed(DEFAULT_MAX_TRANSITION, 4)),
                   ("default_operating_conditions", f'"{corner.name}"')]
    lines += _attribute_lines(attributes, 1)
    lines.append('    capacitive_load_unit (1, "pf");')

    # Operating point and rails
    lines.append(f'    operating_conditions ("{corner.name}") {{')
    lines += _attribute_lines([("process",     _fixed(NOM_PROCESS, 4)),
                               ("temperature", _fixed(corner.temp, 4)),
                               ("voltage",     _fixed(corner.vdd, 4))], 2)
    lines.append("    }")
    for rail, voltage in (("VPWR", corner.vdd), ("VGND", 0.0),
                          ("VPB", corner.vdd), ("VNB", 0.0)):
        lines.append(f'    voltage_map ("{rail}", {_fixed(voltage, 4)});')

    # Table templates
    for rows, columns in sorted(shapes):
        lines += [f'    lu_table_template ("{_template(rows, columns)}") {{',
                  '        variable_1 : input_net_transition;',
                  '        variable_2 : total_output_net_capacitance;',
                  f'        index_1 ("{", ".join(str(k + 1) for k in range(rows))}");',
                  f'        index_2 ("{", ".join(str(k + 1) for k in range(columns))}");',
                  "    }"]

    lines += cell_lines
    lines.append("}")
    return "\n".join(lines) + "\n"


def _cell_lines(cell, shapes):
    name = _check_name(_required(cell, "name", "cell"), "cell name")
    where = f"cell {name}"
    area = _finite(_required(cell, "area", where), f"{where} area")
    inputs = _required(cell, "inputs", where)
    outputs = _required(cell, "outputs", where)
    arcs = _required(cell, "arcs", where)
    if not inputs or not outputs or not arcs:
        raise LibertyError(f"{where}: needs at least one input, output and arc")

    input_names = [_check_name(_required(pin, "name", f"{where} input"), f"{where} pin")
                   for pin in inputs]
    output_names = [_check_name(_required(pin, "name", f"{where} output"), f"{where} pin")
                    for pin in outputs]
    pin_names = input_names + output_names
    if len(set(pin_names)) != len(pin_names):
        raise LibertyError(f"{where}: pin names repeat ({', '.join(pin_names)})")

    lines = [f'    cell ("{name}") {{', f"        area : {_fixed(area, 6)};"]

    # Supply pins
    for rail, kind in POWER_PINS:
        lines += [f'        pg_pin ("{rail}") {{',
                  f"            pg_type      : {kind};",
                  f'            voltage_name : "{rail}";',
                  "        }"]

    # Input pins
    for pin in inputs:
        pin_where = f"{where} pin {pin['name']}"
        rise = _capacitance(_required(pin, "rise_capacitance", pin_where), pin_where)
        fall = _capacitance(_required(pin, "fall_capacitance", pin_where), pin_where)
        lines.append(f'        pin ("{pin["name"]}") {{')
        lines += _attribute_lines([("direction",          "input"),
                                   ("capacitance",        _load_units(0.5 * (rise + fall))),
                                   ("rise_capacitance",   _load_units(rise)),
                                   ("fall_capacitance",   _load_units(fall)),
                                   ("related_power_pin",  '"VPWR"'),
                                   ("related_ground_pin", '"VGND"')], 3)
        lines.append("        }")

    # Output pins and timing arcs
    for pin in outputs:
        pin_where = f"{where} pin {pin['name']}"
        function = _check_function(_required(pin, "function", pin_where),
                                   input_names, pin_where)
        maximum = _capacitance(_required(pin, "max_capacitance", pin_where), pin_where)
        lines.append(f'        pin ("{pin["name"]}") {{')
        lines += _attribute_lines([("direction",          "output"),
                                   ("function",           f'"{function}"'),
                                   ("max_capacitance",    _load_units(maximum)),
                                   ("related_power_pin",  '"VPWR"'),
                                   ("related_ground_pin", '"VGND"')], 3)
        for arc in arcs:
            if _required(arc, "pin", f"{where} arc") == pin["name"]:
                lines += _arc_lines(arc, input_names, pin_where, shapes)
        lines.append("        }")

    for arc in arcs:
        if arc["pin"] not in output_names:
            raise LibertyError(f"{where}: arc drives {arc['pin']}, which is not an output")
    lines.append("    }")
    return lines


def _arc_lines(arc, input_names, where, shapes):
    related = _required(arc, "related_pin", f"{where} arc")
    where = f"{where} arc from {related}"
    if related not in input_names:
        raise LibertyError(f"{where}: related pin {related} is not an input")
    sense = _required(arc, "timing_sense", where)
    if sense not in TIMING_SENSES:
        raise LibertyError(f"{where}: timing_sense {sense} is not one of "
                           f"{', '.join(TIMING_SENSES)}")
    kind = _required(arc, "timing_type", where)
    if kind not in TIMING_TYPES:
        raise LibertyError(f"{where}: timing_type {kind} is not one of {', '.join(TIMING_TYPES)}")

    # Indices and tables
    slews = _index(_required(arc, "index_1", where), f"{where} index_1")
    loads = _index(_required(arc, "index_2", where), f"{where} index_2")
    tables = _required(arc, "tables", where)
    if not isinstance(tables, dict):
        raise LibertyError(f"{where}: tables is not a mapping")
    # An edge left out of the library drops its delay and transition pair
    present = [name for name in TABLE_NAMES if name in tables]
    pairs = {("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")}
    for delay, transition in pairs:
        if (delay in tables) != (transition in tables):
            raise LibertyError(f"{where}: {delay} and {transition} must be written together")
    if not present:
        raise LibertyError(f"{where}: no table")
    checked = {}
    for name in present:
        table_where = f"{where} {name}"
        table = _table_values(_required(tables, name, where), (len(slews), len(loads)),
                              table_where)
        if name in TRANSITION_TABLES and np.any(table < 0.0):
            raise LibertyError(f"{table_where}: holds a negative transition")
        checked[name] = table
    extra = [name for name in tables if name not in TABLE_NAMES]
    if extra:
        raise LibertyError(f"{where}: unknown tables {', '.join(map(str, extra))}")
    shapes.add((len(slews), len(loads)))

    lines = ["            timing () {"]
    if arc.get("comment"):
        lines.append(f"                /* {_check_comment(arc['comment'], f'{where} comment')} */")
    lines += _attribute_lines([("related_pin",  f'"{related}"'),
                               ("timing_sense", sense),
                               ("timing_type",  kind)], 4)
    template = _template(len(slews), len(loads))
    index_1 = ", ".join(_fixed(value / SECOND_PER_TIME_UNIT, 6) for value in slews)
    index_2 = ", ".join(_load_units(value) for value in loads)
    for name in present:
        rows = [", ".join(_fixed(value / SECOND_PER_TIME_UNIT, 6) for value in row)
                for row in checked[name]]
        lines += [f'                {name} ("{template}") {{',
                  f'                    index_1 ("{index_1}");',
                  f'                    index_2 ("{index_2}");']
        for k, row in enumerate(rows):
            opening = "values (" if k == 0 else "        "
            closing = ");" if k == len(rows) - 1 else ", \\"
            lines.append(f'                    {opening}"{row}"{closing}')
        lines.append("                }")
    lines.append("            }")
    return lines


def _table_values(values, shape, where):
    try:
        table = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where}: values are not numeric") from error
    if table.shape != shape:
        raise LibertyError(f"{where}: shape {table.shape} does not match indices {shape}")
    if not np.all(np.isfinite(table)):
        raise LibertyError(f"{where}: holds a value that is not finite")
    return table


def _template(rows, columns):
    return f"delay_template_{rows}x{columns}"


def _attribute_lines(pairs, depth):
    width = max(len(key) for key, _ in pairs)
    indent = "    " * depth
    return [f"{indent}{key:<{width}} : {value};" for key, value in pairs]


def _required(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise LibertyError(f"{where}: missing {key}")
    return mapping[key]


def _check_name(name, where):
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise LibertyError(f"{where} '{name}' is not a plain identifier")
    return name


def _check_comment(text, where):
    if not isinstance(text, str) or not text or not text.isascii() \
            or "*/" in text or "\n" in text:
        raise LibertyError(f"{where} '{text}' cannot be written as a one-line comment")
    return text


def _check_function(function, input_names, where):
    if not isinstance(function, str) or not _FUNCTION.fullmatch(function):
        raise LibertyError(f"{where}: function '{function}' is garbled")
    unknown = [name for name in _NAME.findall(function) if name not in input_names]
    if unknown:
        raise LibertyError(f"{where}: function names unknown pins {', '.join(unknown)}")
    return function


def _finite(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where} is not a number ({value})") from error
    if not math.isfinite(number) or number < 0.0:
        raise LibertyError(f"{where} is {value}, not a finite non-negative number")
    return number


def _capacitance(value, where):
    return _finite(value, f"{where} capacitance")


def _index(values, where):
    index = _axis(values, where)
    if index[0] < 0.0:
        raise LibertyError(f"{where} starts below zero")
    return index


def _load_units(farads):
    return _fixed(farads / FARAD_PER_LOAD_UNIT, 8)


def _fixed(value, decimals):
    text = f"{value:.{decimals}f}"
    return text[1:] if text.startswith("-") and not text.strip("-0.") else text


# ==========================================================================
# Written tables
# ==========================================================================

def parse_file(path, encoding="utf-8"):
    """A Liberty file read and parsed, with every failure as a LibertyError."""
    path = Path(path)
    try:
        text = path.read_text(encoding=encoding)
    except FileNotFoundError as error:
        raise LibertyError(f"{path}: Liberty file not found") from error
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: Liberty file cannot be read ({error})") from error
    try:
        return _parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: does not parse ({error})") from error


def read_tables(path):
    """Delay and transition tables of a written library, in seconds and farads.

    Keys are (cell, related_pin, pin), and each value maps a table name to
    (index_1, index_2, values).
    """
    path = Path(path)
    library = parse_file(path, "ascii")

    # Units the lookup assumes
    if _plain(library["time_unit"]).strip('"') != UNITS["time_unit"]:
        raise LibertyError(f"{path}: time_unit is {library['time_unit']}, not 1ns")
    load_unit = library["capacitive_load_unit"]
    if not isinstance(load_unit, list) or len(load_unit) != 2 \
            or _number(load_unit[0], "capacitive_load_unit", path) != CAPACITIVE_LOAD_UNIT[0] \
            or _plain(load_unit[1]).strip('"').lower() != CAPACITIVE_LOAD_UNIT[1]:
        raise LibertyError(f"{path}: capacitive_load_unit is {load_unit}, not (1, pf)")

    found = {}
    for cell in library.get_groups("cell"):
        cell_name = _plain(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            pin_name = _plain(pin.args[0]).strip('"')
            for timing in pin.get_groups("timing"):
                related = _plain(timing["related_pin"]).strip('"')
                key = (cell_name, related, pin_name)
                if key in found:
                    raise LibertyError(f"{path}: {cell_name} has two timing groups "
                                       f"from {related} to {pin_name}")
                found[key] = _timing_tables(timing, f"{path}: {cell_name} {related} to {pin_name}")
    if not found:
        raise LibertyError(f"{path}: no timing group")
    return found


def read_max_capacitance(path):
    """max_capacitance of every output pin of a written library, in farads.

    Keys are (cell, pin). An output pin without the attribute is an error,
    because the lookup gate leaves out exactly the loads beyond it.
    """
    path = Path(path)
    library = parse_file(path, "ascii")
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = _plain(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            pin_name = _plain(pin.args[0]).strip('"')
            if _plain(pin["direction"]).strip('"') != "output":
                continue
            where = f"{path}: {cell_name} pin {pin_name}"
            if pin["max_capacitance"] is None:
                raise LibertyError(f"{where} has no max_capacitance")
            value = _number(pin["max_capacitance"], "max_capacitance", where)
            if not value > 0:
                raise LibertyError(f"{where}: max_capacitance {value:g} is not above zero")
            found[(cell_name, pin_name)] = value * FARAD_PER_LOAD_UNIT
    if not found:
        raise LibertyError(f"{path}: no output pin")
    return found


def _timing_tables(timing, where):
    tables = {}
    for name in TABLE_NAMES:
        groups = timing.get_groups(name)
        if not groups:
            continue
        if len(groups) > 1:
            raise LibertyError(f"{where}: {name} is given {len(groups)} times")
        group = groups[0]
        try:
            index_1 = _axis(group.get_array("index_1").ravel() * SECOND_PER_TIME_UNIT,
                            f"{where} {name} index_1")
            index_2 = _axis(group.get_array("index_2").ravel() * FARAD_PER_LOAD_UNIT,
                            f"{where} {name} index_2")
            values = group.get_array("values")
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise LibertyError(f"{where}: {name} is garbled ({error})") from error
        values = _table_values(values, (len(index_1), len(index_2)), f"{where} {name}")
        tables[name] = (index_1, index_2, values * SECOND_PER_TIME_UNIT)
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        if (delay in tables) != (transition in tables):
            raise LibertyError(f"{where}: {delay} and {transition} must come together")
    return tables
