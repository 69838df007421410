# ==========================================================================
# ccomp.py  die capacitance report of the ramp and AC methods
# ==========================================================================

import math

import numpy as np

from .capture import AC_TABLE_INDEX
from .errors import AldricError
from .model import AC_AGREEMENT, SPREAD_LIMIT

FEMTO            = 1e15
STATES           = ("high", "low")
TABLES           = {"c_out": "C_out", "c_m": "C_m"}
VOLT_TOLERANCE   = 1e-6
STORED_TOLERANCE = 1e-6      # stored difference against mean / value - 1
SPOT_HEADING     = ("arc", "table", "gate (V)", "pin (V)", "spread (%)")
SPOT_WIDTHS      = (6, 6, 8, 8, 10)


class CcompError(AldricError):
    pass


def frequency_text(frequency: float) -> str:
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def _name(model: dict) -> str:
    return f"{model.get('cell', '?')} at {model.get('corner', '?')}"


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CcompError(f"{what} is {value!r}, not a number")
    if math.isnan(value):
        raise CcompError(f"{what} is not a number")
    return float(value)


def _array(values, what: str) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise CcompError(f"{what} holds values that are not numbers") from exc
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise CcompError(f"{what} is not a list of finite numbers")
    return array


# ==========================================================================
# Static curves
# ==========================================================================

def _frequency_keys(curve: dict, frequencies: list, what: str) -> list[str]:
    """Keys of the stored curve in the order of the frequency list.

    Keys are matched by value, so that '1e+08' and '100000000' both name 100 MHz.
    """
    keys = []
    for frequency in frequencies:
        found = [key for key in curve if key != "volts" and _key_value(key) == frequency]
        if len(found) != 1:
            raise CcompError(f"{what} holds no single curve at {frequency_text(frequency)}")
        keys.append(found[0])
    return keys


def _key_value(key: str) -> float | None:
    try:
        return float(key)
    except ValueError:
        return None


def _static_rows(model: dict, where: str) -> tuple[np.ndarray, dict]:
    ccomp, vdd = model["ccomp"], _number(model["vdd"], f"{where}: VDD")
    ac = ccomp["ac"]
    frequencies = [_number(f, f"{where}: AC frequency") for f in ac["frequencies"]]
    volts, columns = None, {}
    for state in STATES:
        what = f"{where}: {state} state"
        ramp = ccomp["curves"][state]
        ramp_volts = _array(ramp["volts"], f"{what} ramp volts")
        ramp_farads = _array(ramp["farads"], f"{what} ramp curve")
        if ramp_volts.size != ramp_farads.size:
            raise CcompError(f"{what}: the ramp curve has {ramp_farads.size} values on "
                             f"{ramp_volts.size} volts")
        if np.any(np.diff(ramp_volts) <= 0):
            raise CcompError(f"{what}: the ramp volts do not rise")
        curve = ac["curves"][state]
        state_volts = _array(curve["volts"], f"{what} AC volts")
        if volts is None:
            volts = state_volts
        elif state_volts.shape != volts.shape or np.max(np.abs(state_volts - volts)) > VOLT_TOLERANCE:
            raise CcompError(f"{where}: the AC curves of the two states lie on different volts")

        # Ramp sampled at the AC volts
        if (state_volts[0] < ramp_volts[0] - VOLT_TOLERANCE
                or state_volts[-1] > ramp_volts[-1] + VOLT_TOLERANCE):
            raise CcompError(f"{what}: the AC volts {state_volts[0]:g} V to {state_volts[-1]:g} V "
                             f"run past the ramp curve ({ramp_volts[0]:g} V to "
                             f"{ramp_volts[-1]:g} V)")
        columns[state] = [np.interp(state_volts, ramp_volts, ramp_farads)]

        for key, frequency in zip(_frequency_keys(curve, frequencies, what), frequencies):
            farads = _array(curve[key], f"{what} AC curve at {frequency_text(frequency)}")
            if farads.size != state_volts.size:
                raise CcompError(f"{what}: the AC curve at {frequency_text(frequency)} has "
                                 f"{farads.size} values on {state_volts.size} volts")
            columns[state].append(farads)

    if volts[0] > VOLT_TOLERANCE or volts[-1] < vdd - VOLT_TOLERANCE:
        raise CcompError(f"{where}: the AC curves span {volts[0]:g} V to {volts[-1]:g} V, "
                         f"not 0 to VDD ({vdd:g} V)")
    return volts, {"frequencies": frequencies, **columns}


def _static_table(volts: np.ndarray, columns: dict) -> list[str]:
    labels = [frequency_text(f) for f in columns["frequencies"]]
    heading = ["V"]
    for state in STATES:
        heading += [f"ramp {state}"] + [f"{state} {label}" for label in labels]
    widths = [6] + [max(10, len(text)) for text in heading[1:]]
    lines = [_row(heading, widths)]
    for row, volt in enumerate(volts):
        cells = [f"{volt:.2f}"] + [f"{column[row] * FEMTO:.3f}"
                                   for state in STATES for column in columns[state]]
        lines.append(_row(cells, widths))
    return lines


def _row(cells: list[str], widths: list[int]) -> str:
    return "  " + "  ".join(text.rjust(width) for text, width in zip(cells, widths))


# ==========================================================================
# Agreement and spread
# ==========================================================================

def _agreement(model: dict, where: str) -> tuple[str, str | None]:
    ccomp = model["ccomp"]
    ac = ccomp["ac"]
    value = _number(ccomp["value"], f"{where}: C_comp")
    mean = _number(ac["mean"], f"{where}: AC mean")
    if not value > 0:
        raise CcompError(f"{where}: C_comp is {value:g} F, so no difference can be taken")
    frequency = frequency_text(_number(ac["frequencies"][AC_TABLE_INDEX],
                                       f"{where}: AC frequency"))

    # Stored flags are checked against the limit, to catch a model built under another rule
    difference = mean / value - 1
    stored = _number(ac["difference"], f"{where}: AC difference")
    if abs(stored - difference) > STORED_TOLERANCE:
        raise CcompError(f"{where}: the stored AC difference {stored * 100:+.3f} % does not "
                         f"match the AC mean and C_comp ({difference * 100:+.3f} %)")
    disagrees = abs(difference) > AC_AGREEMENT
    if not isinstance(ac["agrees"], bool) or ac["agrees"] == disagrees:
        raise CcompError(f"{where}: the stored agreement flag {ac['agrees']!r} does not match "
                         f"a difference of {difference * 100:+.2f} % against the "
                         f"{AC_AGREEMENT * 100:g} % limit")

    text = (f"AC mean at {frequency} {mean * FEMTO:.3f} fF, {difference * 100:+.2f} % from the "
            f"ramp value (limit {AC_AGREEMENT * 100:g} %)")
    return text, text if disagrees else None


def _spots(model: dict, pin: str, where: str) -> tuple[list[str], list[str]]:
    lines, found = [], []
    arcs = {name: arc for name, arc in model["arcs"].items() if arc["pin"] == pin}
    if not arcs:
        raise CcompError(f"{where}: no arc drives pin {pin}")
    for name, arc in arcs.items():
        spots = arc["capacitance"]["spot"]
        if not spots:
            raise CcompError(f"{where}: arc {name} holds no spot spreads")
        for spot in spots:
            table = TABLES.get(spot["table"])
            if table is None:
                raise CcompError(f"{where}: arc {name} names an unknown table {spot['table']!r}")
            gate = _number(spot["g"], f"{where}: arc {name} spot gate")
            volt = _number(spot["v"], f"{where}: arc {name} spot pin")
            spread = _number(spot["spread"], f"{where}: arc {name} {table} spread")
            cells = [name, table, f"{gate:.2f}", f"{volt:.2f}", f"{spread * 100:.3f}"]
            lines.append(_row(cells, SPOT_WIDTHS) + ("  finding" if spread > SPREAD_LIMIT else ""))
            if spread > SPREAD_LIMIT:
                found.append(f"{table} spread {spread * 100:.3f} % at gate {gate:g} V, "
                             f"pin {volt:g} V on arc {name} (limit {SPREAD_LIMIT * 100:g} %)")
    return lines, found


# ==========================================================================
# Report
# ==========================================================================

def _pin_report(model: dict, pin: str) -> tuple[list[str], list[str]]:
    where = f"{_name(model)} pin {pin}"
    ccomp = model["ccomp"]
    volts, columns = _static_rows(model, where)
    agreement, disagreement = _agreement(model, where)
    spot_lines, spot_findings = _spots(model, pin, where)
    labels = [frequency_text(f) for f in columns["frequencies"]]
    table_frequency = labels[AC_TABLE_INDEX]
    others = " and ".join(label for index, label in enumerate(labels) if index != AC_TABLE_INDEX)

    lines = [f"{model['cell']}  pin {pin}  {model['corner']}  (VDD {model['vdd']:g} V)",
             f"  C_comp {ccomp['value'] * FEMTO:.3f} fF, {ccomp['method']} method, "
             f"rule {ccomp['rule']}",
             "  " + agreement + ("  finding" if disagreement else ""), "",
             "  Die capacitance in the static states (fF)"]
    lines += _static_table(volts, columns)
    lines += ["", f"  Spread of {others} against {table_frequency} at the spot points "
                  f"(limit {SPREAD_LIMIT * 100:g} %)",
              _row(SPOT_HEADING, SPOT_WIDTHS)]
    lines += spot_lines

    found = [f"{model['cell']} pin {pin} {model['corner']}: {text}"
             for text in ([disagreement] if disagreement else []) + spot_findings]
    return lines, found


def _pins(model: dict) -> list[str]:
    pins = sorted({arc["pin"] for arc in model["arcs"].values()})
    if not pins:
        raise CcompError(f"{_name(model)}: the model holds no arc")
    return pins


def _collect(models: list[dict]) -> tuple[list[str], list[str]]:
    if not models:
        raise CcompError("no model was given to report")
    lines, found, seen = [], [], set()
    for model in models:
        try:
            key = (model["cell"], model["corner"])
            if key in seen:
                raise CcompError(f"the model of {_name(model)} was given twice")
            seen.add(key)
            for pin in _pins(model):
                pin_lines, pin_found = _pin_report(model, pin)
                lines += pin_lines + [""]
                found += pin_found
        except KeyError as exc:
            raise CcompError(f"{_name(model)}: the model has no field {exc}, so it predates "
                             "the AC method or is damaged and must be rebuilt") from exc
        except (TypeError, AttributeError, IndexError) as exc:
            raise CcompError(f"{_name(model)}: the model is damaged ({exc})") from exc
    return lines, found


def report(models: list[dict]) -> str:
    lines, found = _collect(models)
    lines.append(f"Checks past their limits: {len(found) or 'none'}")
    return "\n".join(lines) + "\n"


def findings(models: list[dict]) -> list[str]:
    return sorted(_collect(models)[1])
