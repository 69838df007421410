# ==========================================================================
# capture.py  I-V and V-t capture for driver models
# ==========================================================================

import re
import resource
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cells import ROOT, SUPPLY_PINS, Cell
from .errors import AldricError
from .probe import probe_netlist
from .corners import Corner, device_models
from .spice import SimulationError, check_span, read_raw, run_deck

DECKS = ROOT / "decks"

# Capture settings
CAPTURE_SLEWS   = (2e-12, 10e-12, 23e-12, 35e-12, 53e-12, 80e-12, 122e-12, 185e-12,
                   282e-12, 430e-12, 651e-12, 990e-12, 1500e-12, 2200e-12, 3000e-12, 3500e-12,
                   4e-9)
LIBERTY_SLEWS   = CAPTURE_SLEWS   # index_1 holds every capture slew
SLEW_FRACTION   = 0.6          # 20 % to 80 % of a straight ramp
INPUT_DELAY     = 20e-12       # flat input before the ramp starts
FINE_STEP       = 0.5e-12      # s, reference step of the step rule
FINE_DIVISOR    = 50           # reference step of a fast ramp, slew / 50
STEP_DIVISOR    = 500          # step rule, slew / 500 where it exceeds the reference
SETTLE_WINDOW   = 0.9          # flatness looks at the last 10 % of the window
FLAT_MV         = 1.0
STEADY_MV       = 5.0
MAX_DOUBLINGS   = 6
IV_STEP         = 0.01
RAMP_RATE       = 1e9          # V/s
RAMP_MARGIN     = 0.2
RAMP_STEP       = 1e-12
PINCAP_SLEW     = 53e-12
FIXTURES        = {"gnd": "VGND", "pwr": "VPWR"}
EDGES           = ("rise", "fall")
DRIVE_MARGIN    = 0.5          # V, gate sweep beyond the rails
DRIVE_STEP      = 0.05         # V, gate step of the drive sweep
AC_MARGIN       = 0.2          # V, bias grid beyond the rails
AC_STEP         = 0.1          # V, bias grid step
AC_VOLTS        = 1e-3
AC_FREQUENCIES  = (1e7, 1e8, 1e9)
AC_TABLE_INDEX  = 1            # 100 MHz
CLOCK_PHASES    = ("iv", "vt", "ramp", "pincap", "drive", "ac")


class CaptureError(AldricError):
    pass


@dataclass(frozen=True)
class Job:
    cell: Cell
    corner: Corner
    run_dir: Path
    slews: tuple = CAPTURE_SLEWS


def template(name: str) -> str:
    return (DECKS / name).read_text()


def ramp_time(slew: float) -> float:
    return slew / SLEW_FRACTION


def fine_step(slew: float, multi_stage: bool = False) -> float:
    return min(FINE_STEP, slew / FINE_DIVISOR)


def max_step(slew: float, multi_stage: bool = False, divisor: float = STEP_DIVISOR) -> float:
    """Largest time step of a capture or direct run at an input slew.

    The output stage of a multi-stage cell switches at its own rate however
    slow its input is, so such a cell keeps the reference step.
    """
    if multi_stage:
        return fine_step(slew)
    return max(fine_step(slew), slew / divisor)


def slew_tag(slew: float) -> str:
    return f"{slew * 1e12:g}p".replace(".", "d")


def label(arc, edge, slew, fixture) -> str:
    return f"vt_{arc.related_pin}{arc.pin}_{edge}_{slew_tag(slew)}_{fixture}".lower()


# ==========================================================================
# Deck assembly
# ==========================================================================

def _nodes(cell: Cell, arc) -> dict:
    nodes = {p: p.lower() for p in SUPPLY_PINS}
    nodes[arc.related_pin] = "in"
    nodes[cell.output] = "out"
    for pin in cell.inputs:
        nodes.setdefault(pin, f"side_{pin.lower()}")
    return nodes


def _side_sources(cell: Cell, arc, vdd: float) -> str:
    lines = []
    for pin in cell.inputs:
        if pin != arc.related_pin:
            level = arc.side.get(pin)
            if level is None:
                raise CaptureError(f"{cell.name} arc {arc.name}: side input {pin} has no level")
            lines.append(f"VSIDE_{pin} side_{pin.lower()} 0 {level * vdd:g}")
    return "\n".join(lines)


def edge_levels(arc, edge: str, vdd: float) -> tuple[float, float]:
    before, after = arc.input_level(edge)
    return before * vdd, after * vdd


def output_high_input(arc, vdd: float) -> float:
    """Input level that holds the output high (the pullup state)."""
    return edge_levels(arc, "rise", vdd)[1]


def vt_stop(slew: float) -> float:
    return INPUT_DELAY + 1.5 * ramp_time(slew) + 100e-12


def session_deck(job: Job, arc) -> tuple[str, dict]:
    """One deck for one arc of one cell at one corner, with every capture block."""
    cell, corner = job.cell, job.corner
    vdd = corner.vdd
    multi = bool(cell.gate_net)
    tag = f"{arc.related_pin}{arc.pin}".lower()
    blocks, plan = [template("clock_start.ctl")], {"iv": {}, "vt": {}, "ramp": {}, "pincap": {}}

    # I-V sweeps
    high_in = output_high_input(arc, vdd)
    low_in = vdd - high_in
    for state, vin in (("pullup", high_in), ("pulldown", low_in)):
        name = f"iv_{tag}_{state}"
        blocks.append(template("iv.ctl") % dict(label=name, vin=f"{vin:g}", vstart=f"{-vdd:g}",
                                                vstop=f"{2 * vdd:g}", vstep=f"{IV_STEP:g}",
                                                vhalf=f"{vdd / 2:g}"))
        plan["iv"][state] = name
    blocks.append(template("rfix.ctl") % dict(arc=tag, pullup=plan["iv"]["pullup"],
                                              pulldown=plan["iv"]["pulldown"],
                                              vhalf=f"{vdd / 2:.9g}"))
    blocks.append(clock("iv"))

    # V-t waveforms
    for edge in EDGES:
        v0, v1 = edge_levels(arc, edge, vdd)
        for slew in job.slews:
            for fixture, rail in FIXTURES.items():
                name = label(arc, edge, slew, fixture)
                vfix = vdd if rail == "VPWR" else 0.0
                blocks.append(template("vt.ctl") % dict(
                    label=name, arc=tag, vfix=f"{vfix:g}", v0=f"{v0:g}", v1=f"{v1:g}",
                    delay=f"{INPUT_DELAY:.6g}", ramp=f"{ramp_time(slew):.6g}",
                    stop=f"{vt_stop(slew):.6g}", tstep=f"{max_step(slew, multi):.6g}",
                    window=f"{SETTLE_WINDOW:g}", flat_mv=f"{FLAT_MV:g}",
                    steady_mv=f"{STEADY_MV:g}", doublings=MAX_DOUBLINGS))
                plan["vt"][(edge, slew, fixture)] = name
    blocks.append(clock("vt"))

    # Die capacitance ramps
    vlow, vhigh = -RAMP_MARGIN, vdd + RAMP_MARGIN
    sweep = (vhigh - vlow) / RAMP_RATE
    t1 = 50e-12
    times = [float(f"{t:.6g}") for t in
             (t1, t1 + sweep, 2 * t1 + sweep, 2 * t1 + 2 * sweep, 3 * t1 + 2 * sweep)]
    for state, vin in (("high", high_in), ("low", low_in)):
        name = f"ramp_{tag}_{state}"
        blocks.append(template("ramp.ctl") % dict(
            label=name, vin=f"{vin:g}", vlow=f"{vlow:g}", vhigh=f"{vhigh:g}",
            t1=f"{times[0]:.6g}", t2=f"{times[1]:.6g}", t3=f"{times[2]:.6g}",
            t4=f"{times[3]:.6g}", t5=f"{times[4]:.6g}", tstep=f"{RAMP_STEP:g}",
            stop=f"{times[4]:.6g}"))
        plan["ramp"][state] = dict(name=name, times=times, vlow=vlow, vhigh=vhigh)
    blocks.append(clock("ramp"))

    # Input pin charge
    for edge, (v0, v1) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
        name = f"pincap_{tag}_{edge}"
        stop = float(f"{INPUT_DELAY + ramp_time(PINCAP_SLEW) + 300e-12:.6g}")
        blocks.append(template("pincap.ctl") % dict(
            label=name, v0=f"{v0:g}", v1=f"{v1:g}", delay=f"{INPUT_DELAY:.6g}",
            ramp=f"{ramp_time(PINCAP_SLEW):.6g}", stop=f"{stop:.6g}",
            tstep=f"{max_step(PINCAP_SLEW, multi):.6g}"))
        plan["pincap"][edge] = dict(name=name, stop=stop)
    blocks.append(clock("pincap"))

    # Drive sweep, gate by pin, with the supply currents kept apart. The gate
    # of a multi-stage cell is its output-stage gate net, forced in a probe copy.
    nodes = _nodes(cell, arc)
    ports, netlist, probe, record = cell.ports, cell.schematic, "", ""
    gate, gate_node, static = "vin", "in", {"high": high_in, "low": low_in}
    if cell.gate_net:
        text, ports = probe_netlist(cell.schematic.read_text(), cell.name, cell.gate_net)
        netlist = job.run_dir.resolve() / f"{cell.name}__probe.spice"
        plan["probe"] = (netlist, text)
        nodes[ports[len(cell.ports)]] = "gate"
        nodes.update({f"PROBE_{pin}": f"probe_{pin.lower()}" for pin in SUPPLY_PINS})
        probe, record = template("probe_sources.sp") % dict(vdd=f"{vdd:g}"), "v(gate)"
        gate, gate_node, static = "vgate", "gate", {"high": 0.0, "low": vdd}
        blocks.append(template("gate_force.ctl"))
    gates = bias_values(-DRIVE_MARGIN, vdd + DRIVE_MARGIN, DRIVE_STEP)
    name = f"drive_{tag}"
    blocks.append(template("drive.ctl") % dict(
        label=name, vstart=f"{-vdd:g}", vstop=f"{2 * vdd:g}", vstep=f"{IV_STEP:g}", gate=gate,
        gnode=gate_node, gstart=f"{gates[0]:g}", gstop=f"{gates[-1]:g}",
        gstep=f"{DRIVE_STEP:g}"))
    plan["drive"] = dict(name=name, gates=gates, gate_node=gate_node)

    # First stage of a multi-stage cell, gate net by input
    if cell.gate_net:
        inputs = bias_values(-DRIVE_MARGIN, vdd + DRIVE_MARGIN, DRIVE_STEP)
        name = f"stage1_{tag}"
        blocks.append(template("stage1.ctl") % dict(
            label=name, gstart=f"{-vdd:g}", gstop=f"{2 * vdd:g}", gstep=f"{IV_STEP:g}",
            astart=f"{inputs[0]:g}", astop=f"{inputs[-1]:g}", astep=f"{DRIVE_STEP:g}"))
        plan["stage1"] = dict(name=name, inputs=inputs)
    blocks.append(clock("drive"))

    # Small-signal capacitance
    blocks += ac_blocks(tag, gate, vdd, static, plan, bool(cell.gate_net))
    blocks.append(clock("ac"))

    deck = template("capture.sp") % dict(
        cell=cell.name if not cell.gate_net else f"{cell.name}__probe", corner=corner.name,
        models=device_models(), process=corner.process, netlist=netlist,
        temp=f"{corner.temp:g}", vdd=f"{vdd:g}", side=_side_sources(cell, arc, vdd),
        ports=" ".join(nodes[p] for p in ports), probe=probe, record=record,
        blocks="\n".join(blocks))
    return deck, plan


def clock(phase: str) -> str:
    return template("clock.ctl") % dict(phase=phase)


def bias_values(start: float, stop: float, step: float) -> np.ndarray:
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def ac_blocks(tag: str, gate: str, vdd: float, static: dict, plan: dict,
              gate_node: bool = False) -> list[str]:
    """AC runs with the source on the pin, then on the gate, at every bias point.

    The pin source gives C_out on the gate-by-pin grid and at 0.1 VDD steps in the
    static states, and the gate source gives C_m on the same grid. For a forced
    gate net the gate current is read too (C_gd from the pin source, C_gg from
    the gate source), and a source on the input gives C_ag on an input-by-gate grid.
    """
    grid = bias_values(-AC_MARGIN, vdd + AC_MARGIN, AC_STEP)
    steps = bias_values(0.0, vdd, 0.1 * vdd)
    blocks, points = [], {}
    block = "ac_gate.ctl" if gate_node else "ac.ctl"
    for source, pin_ac, gate_ac in (("pin", AC_VOLTS, 0.0), ("gate", 0.0, AC_VOLTS)):
        blocks.append(template("ac_source.ctl") % dict(
            label=f"{tag}_{source}", pin_ac=f"{pin_ac:g}", gate=gate, gate_ac=f"{gate_ac:g}"))
        bias = [(f"{source}_{i}_{j}", g, v) for i, g in enumerate(grid) for j, v in enumerate(grid)]
        if source == "pin":
            bias += [(f"{state}_{k}", level, v) for state, level in static.items()
                     for k, v in enumerate(steps)]
        for name, g, v in bias:
            label = f"{tag}_{name}"
            blocks.append(template(block) % dict(label=label, gate=gate, g=f"{g:.9g}",
                                                 v=f"{v:.9g}"))
            points[label] = (source, g, v)
    if gate_node:
        blocks.append(template("ac_input_source.ctl") % dict(
            label=f"{tag}_input", volts=f"{AC_VOLTS:g}", v=f"{vdd / 2:.9g}"))
        for i, a in enumerate(grid):
            for j, g in enumerate(grid):
                label = f"{tag}_input_{i}_{j}"
                blocks.append(template("ac_input.ctl") % dict(label=label, a=f"{a:.9g}",
                                                              g=f"{g:.9g}"))
                points[label] = ("input", a, g)
    plan["ac"] = dict(grid=grid, steps=steps, points=points, tag=tag, gate_node=gate_node)
    return blocks


# ==========================================================================
# Session log
# ==========================================================================

_SETTLE = re.compile(r"^settle (\S+) stop=(\S+) doublings=(\S+) final=(\S+) dc=(\S+) "
                     r"flat_mv=(\S+) steady_mv=(\S+)\s*$")
_RFIX = re.compile(r"^rfix (\S+) (\S+)\s*$")


def parse_settle(log: str) -> dict:
    found = {}
    for line in log.splitlines():
        if line.startswith("settle "):
            match = _SETTLE.match(line.strip())
            if not match:
                raise CaptureError(f"unparsed settling line: {line.strip()}")
            name, *numbers = match.groups()
            try:
                stop, doublings, final, dc, flat, steady = (float(x) for x in numbers)
            except ValueError as exc:
                raise CaptureError(f"unparsed settling line: {line.strip()}") from exc
            found[name] = dict(stop=stop, doublings=int(doublings), final=final, dc=dc,
                               flat_mv=flat, steady_mv=steady)
    return found


_AC = re.compile(r"^ac (\S+) (\S+) (\S+) (\S+)\s*$")
_ACG = re.compile(r"^acg (\S+) (\S+) (\S+) (\S+)\s*$")


def parse_ac(log: str, pattern=_AC, prefix: str = "ac ") -> dict:
    """Imaginary part of the pin current (or, with acg lines, of the gate-source
    current) at each AC frequency, by label."""
    found = {}
    for line in log.splitlines():
        if line.startswith(prefix):
            match = pattern.match(line.strip())
            if not match:
                raise CaptureError(f"unparsed AC line: {line.strip()}")
            try:
                values = [float(x) for x in match.groups()[1:]]
            except ValueError as exc:
                raise CaptureError(f"unparsed AC line: {line.strip()}") from exc
            if not all(np.isfinite(values)):
                raise CaptureError(f"non-finite AC current: {line.strip()}")
            found[match.group(1)] = values
    return found


_PHASE   = re.compile(r"^phase (\S+)$")
_STARTED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)$")
_ELAPSED = re.compile(r"^elapsed time since last call \(seconds\) = (\S+)$")


def parse_phases(log: str) -> dict:
    """Seconds of the session's start-up and of each capture phase, by ngspice's clock.

    ngspice 45 reads its clock as wall time (it prints "elapsed"), so a
    phase is timed as CPU time only while its session has a core of its own.
    """
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    phases = ("start",) + CLOCK_PHASES
    found = {}
    for index, line in enumerate(lines):
        if not line.startswith("phase "):
            continue
        match = _PHASE.match(line)
        if not match or match.group(1) not in phases:
            raise CaptureError(f"unparsed phase line: {line}")
        phase = match.group(1)
        if phase in found:
            raise CaptureError(f"the session printed phase {phase} twice")
        reading = lines[index + 1] if index + 1 < len(lines) else ""
        clock = (_STARTED if phase == "start" else _ELAPSED).match(reading)
        if not clock:
            raise CaptureError(f"no clock reading after phase {phase}: '{reading}'")
        try:
            seconds = float(clock.group(1))
        except ValueError as exc:
            raise CaptureError(f"unparsed clock reading after phase {phase}: "
                               f"'{reading}'") from exc
        if not (np.isfinite(seconds) and seconds >= 0):
            raise CaptureError(f"clock reading after phase {phase} is {seconds:g} s")
        found[phase] = seconds
    missing = [phase for phase in phases if phase not in found]
    if missing:
        raise CaptureError(f"the session printed no clock reading for phase "
                           f"{', '.join(missing)}")
    return found


def parse_rfix(log: str) -> dict:
    found = {}
    for line in log.splitlines():
        if line.startswith("rfix "):
            match = _RFIX.match(line.strip())
            if not match:
                raise CaptureError(f"unparsed fixture line: {line.strip()}")
            found[match.group(1)] = float(match.group(2))
    return found


def judge_settling(settle: dict, where: str) -> None:
    """Flatness and steady state are judged and reported separately."""
    problems = []
    if not settle["flat_mv"] < FLAT_MV:
        problems.append(f"flatness criterion: the last 10 % of the window moved "
                        f"{settle['flat_mv']:.3f} mV (limit {FLAT_MV:g} mV)")
    if not settle["steady_mv"] < STEADY_MV:
        problems.append(f"steady-state criterion: final value {settle['final']:.6f} V, "
                        f"DC solution {settle['dc']:.6f} V, difference "
                        f"{settle['steady_mv']:.3f} mV (limit {STEADY_MV:g} mV)")
    if problems:
        raise CaptureError(f"capture error {where} after {settle['doublings']} doublings "
                           f"to {settle['stop']:.4g} s: " + "; ".join(problems))


# ==========================================================================
# Capture of one cell at one corner
# ==========================================================================

def rfix_from_iv(pullup: np.ndarray, pulldown: np.ndarray, volts: np.ndarray,
                 vdd: float) -> float:
    up = abs(np.interp(vdd / 2, volts, pullup))
    down = abs(np.interp(vdd / 2, volts, pulldown))
    weaker = min(up, down)
    if not weaker > 0:
        raise CaptureError("no current at VDD / 2, so the fixture resistance is undefined")
    return float(round(vdd / 2 / weaker))


def _iv(run_dir: Path, name: str, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    vectors = read_raw(run_dir / f"{name}.raw")
    axis = next((k for k in vectors if "sweep" in k), None)
    if axis is None:
        raise SimulationError(f"{run_dir}/{name}.raw: no sweep vector")
    check_span(vectors, axis, -vdd, 2 * vdd, f"{run_dir}/{name}.raw")
    current = vectors.get("i(vfix)")
    if current is None:
        raise SimulationError(f"{run_dir}/{name}.raw: no i(vfix) vector")
    return vectors[axis], current


def _ramp_capacitance(run_dir: Path, spec: dict, vdd: float) -> dict:
    vectors = read_raw(run_dir / f"{spec['name']}.raw")
    times = spec["times"]
    check_span(vectors, "time", 0.0, times[4], f"{run_dir}/{spec['name']}.raw")
    t, v, i = vectors["time"], vectors["v(out)"], vectors["i(vfix)"]
    grid = np.arange(0.0, vdd + 1e-9, 0.01)
    up = (t > times[0]) & (t < times[1])
    down = (t > times[2]) & (t < times[3])
    i_up = np.interp(grid, v[up], i[up])
    i_down = np.interp(grid, v[down][::-1], i[down][::-1])
    # i(vfix) is current out of the cell, so charging the pin lowers it
    cap = (i_down - i_up) / (2 * RAMP_RATE)
    return {"volts": grid.tolist(), "farads": cap.tolist(), "mean": float(np.mean(cap))}


def _nested_sweep(run_dir: Path, spec: dict, vdd: float, outer: np.ndarray,
                  names: list[str]) -> tuple[dict, str, str]:
    """Raw vectors of a DC sweep of the pin or gate net (inner) against another source."""
    where = f"{run_dir}/{spec['name']}.raw"
    vectors = read_raw(run_dir / f"{spec['name']}.raw")
    axis = next((k for k in vectors if "sweep" in k), None)
    if axis is None:
        raise SimulationError(f"{where}: no sweep vector")
    check_span(vectors, axis, -vdd, 2 * vdd, where)
    size = len(outer) * len(bias_values(-vdd, 2 * vdd, IV_STEP))
    for name in [axis] + names:
        if name not in vectors:
            raise SimulationError(f"{where}: no '{name}' vector")
        if vectors[name].size != size:
            raise SimulationError(f"{where}: '{name}' has {vectors[name].size} points, the "
                                  f"sweep asks for {size}")
    return vectors, axis, where


def _drive_family(run_dir: Path, spec: dict, vdd: float, gate_node: str = "in") -> dict:
    """Pin current split by supply on the gate-by-pin grid, as current out of the pin."""
    gates, pins = spec["gates"], bias_values(-vdd, 2 * vdd, IV_STEP)
    shape = (len(gates), len(pins))
    vectors, axis, where = _nested_sweep(run_dir, spec, vdd, gates, [
        f"v({gate_node})", "i(vfix)", "i(vpwr)", "i(vpb)", "i(vgnd)", "i(vnb)"])
    sweep = vectors[axis].reshape(shape)
    gate = vectors[f"v({gate_node})"].reshape(shape)
    # A pre-driver that fights the forcing source through 1 mohm moves the gate by
    # microvolts, so the gate is held to 0.1 mV.
    if np.max(np.abs(sweep - pins)) > 1e-6 or np.max(np.abs(gate - gates[:, None])) > 1e-4:
        raise SimulationError(f"{where}: the sweep does not lie on the requested grid")

    # Supply currents are into each source's positive node, so their negatives leave the pin
    pullup = -(vectors["i(vpwr)"] + vectors["i(vpb)"]).reshape(shape)
    pulldown = -(vectors["i(vgnd)"] + vectors["i(vnb)"]).reshape(shape)
    pin = vectors["i(vfix)"].reshape(shape)
    residue = np.max(np.abs(pullup + pulldown - pin))
    if residue > 1e-6 * np.max(np.abs(pin)) + 1e-12:
        raise CaptureError(f"{where}: the supply currents differ from the pin current by "
                           f"{residue:.3g} A, so the split misses a current")
    return {"gates": gates, "volts": pins, "pullup": pullup, "pulldown": pulldown}


def _ac_tables(log: str, spec: dict, vdd: float) -> dict:
    """C_out and C_m on the bias grid at 100 MHz, and C_out in the static states."""
    found = parse_ac(log)
    omega = 2 * np.pi * np.array(AC_FREQUENCIES)

    def capacitance(label, sign):
        if label not in found:
            raise CaptureError(f"the session printed no AC result for {label}")
        return sign * np.array(found[label]) / (omega * AC_VOLTS)

    tag, grid = spec["tag"], spec["grid"]
    tables = {}
    for source, name, sign in (("pin", "c_out", -1.0), ("gate", "c_m", 1.0)):
        tables[name] = np.array([[capacitance(f"{tag}_{source}_{i}_{j}", sign)
                                  for j in range(len(grid))] for i in range(len(grid))])
    static = {}
    for state in ("high", "low"):
        rows = np.array([capacitance(f"{tag}_{state}_{k}", -1.0)
                         for k in range(len(spec["steps"]))])
        static[state] = {"volts": spec["steps"], "farads": rows}
    result = {"grid": grid, "c_out": tables["c_out"], "c_m": tables["c_m"], "static": static}
    if spec.get("gate_node"):
        # The gate-source current enters the circuit as -i(vgate), so the gate
        # net's own capacitance takes the minus sign and the couplings the plus.
        gate_found = parse_ac(log, _ACG, "acg ")
        for source, name, sign in (("pin", "c_gd", 1.0), ("gate", "c_gg", -1.0),
                                   ("input", "c_ag", 1.0)):
            rows = []
            for i in range(len(grid)):
                row = []
                for j in range(len(grid)):
                    label = f"{tag}_{source}_{i}_{j}"
                    if label not in gate_found:
                        raise CaptureError(f"the session printed no gate current for {label}")
                    row.append(sign * np.array(gate_found[label]) / (omega * AC_VOLTS))
                rows.append(row)
            result[name] = np.array(rows)
    return result


def _stage1_family(run_dir: Path, spec: dict, vdd: float) -> dict:
    """Current that the first stage delivers into the forced gate net, input by gate."""
    inputs, gates = spec["inputs"], bias_values(-vdd, 2 * vdd, IV_STEP)
    shape = (len(inputs), len(gates))
    vectors, axis, where = _nested_sweep(run_dir, spec, vdd, inputs, [
        "v(in)", "i(vprobe_vpwr)", "i(vprobe_vpb)", "i(vprobe_vgnd)", "i(vprobe_vnb)"])
    if np.max(np.abs(vectors[axis].reshape(shape) - gates)) > 1e-6 or \
            np.max(np.abs(vectors["v(in)"].reshape(shape) - inputs[:, None])) > 1e-6:
        raise SimulationError(f"{where}: the sweep does not lie on the requested grid")
    current = -(vectors["i(vprobe_vpwr)"] + vectors["i(vprobe_vpb)"]
                + vectors["i(vprobe_vgnd)"] + vectors["i(vprobe_vnb)"]).reshape(shape)
    return {"inputs": inputs, "gates": gates, "current": current}


def _pincap(run_dir: Path, spec: dict, vdd: float) -> float:
    vectors = read_raw(run_dir / f"{spec['name']}.raw")
    check_span(vectors, "time", 0.0, spec["stop"], f"{run_dir}/{spec['name']}.raw")
    charge = -np.trapezoid(vectors["i(vin)"], vectors["time"])
    return float(abs(charge) / vdd)


def _waveform(run_dir: Path, name: str, settle: dict, gate: bool = False) -> dict:
    vectors = read_raw(run_dir / f"{name}.raw")
    check_span(vectors, "time", 0.0, settle["stop"], f"{run_dir}/{name}.raw")
    wave = {"time": vectors["time"], "v": vectors["v(out)"], "vin": vectors["v(in)"]}
    if gate:
        if "v(gate)" not in vectors:
            raise SimulationError(f"{run_dir}/{name}.raw: no record of the gate net")
        wave["gate"] = vectors["v(gate)"]
    return wave


def cpu_seconds(usage) -> float:
    return usage.ru_utime + usage.ru_stime


def capture_arc(job: Job, arc) -> dict:
    started = time.process_time()
    cell, corner, vdd = job.cell, job.corner, job.corner.vdd
    deck, plan = session_deck(job, arc)
    run_dir = job.run_dir
    if "probe" in plan:
        path, text = plan["probe"]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    before = cpu_seconds(resource.getrusage(resource.RUSAGE_CHILDREN))
    log = run_deck(deck, run_dir.resolve(), f"capture_{arc.related_pin}{arc.pin}".lower())
    session_cpu = cpu_seconds(resource.getrusage(resource.RUSAGE_CHILDREN)) - before
    where = f"{cell.name} {arc.name} {corner.name}"
    try:
        clock = parse_phases(log)
    except CaptureError as exc:
        raise CaptureError(f"{where}: {exc}") from exc

    # I-V curves and fixture
    volts, pullup = _iv(run_dir, plan["iv"]["pullup"], vdd)
    volts_down, pulldown = _iv(run_dir, plan["iv"]["pulldown"], vdd)
    pulldown = np.interp(volts, volts_down, pulldown)
    rfix = rfix_from_iv(pullup, pulldown, volts, vdd)
    session = parse_rfix(log).get(f"{arc.related_pin}{arc.pin}".lower())
    if session is None:
        raise CaptureError(f"{where}: the session printed no fixture resistance")
    if abs(session - rfix) > 1.0:
        raise CaptureError(f"{where}: fixture resistance {session:g} ohm in the session, "
                           f"{rfix:g} ohm from the I-V curves")

    # V-t waveforms
    settles = parse_settle(log)
    waveforms, errors = {}, []
    for (edge, slew, fixture), name in plan["vt"].items():
        if name not in settles:
            raise CaptureError(f"{where}: no settling report for {name}")
        try:
            judge_settling(settles[name], f"{cell.name} arc {arc.name} edge {edge} "
                                          f"slew {slew * 1e12:g} ps fixture {fixture} "
                                          f"corner {corner.name}")
        except CaptureError as exc:
            errors.append(str(exc))
            continue
        waveforms[(edge, slew, fixture)] = _waveform(run_dir, name, settles[name],
                                                     bool(cell.gate_net))
        waveforms[(edge, slew, fixture)]["settle"] = settles[name]
    if errors:
        raise CaptureError(f"{len(errors)} of {len(plan['vt'])} waveforms failed to settle:\n  "
                           + "\n  ".join(errors))

    ramps = {state: _ramp_capacitance(run_dir, spec, vdd) for state, spec in plan["ramp"].items()}
    pincap = {edge: _pincap(run_dir, spec, vdd) for edge, spec in plan["pincap"].items()}
    drive = _drive_family(run_dir, plan["drive"], vdd, plan["drive"]["gate_node"])
    ac = _ac_tables(log, plan["ac"], vdd)
    captured = {"volts": volts, "pullup": pullup, "pulldown": pulldown, "rfix": rfix,
                "waveforms": waveforms, "ramps": ramps, "pincap": pincap, "drive": drive,
                "ac": ac}
    if "stage1" in plan:
        captured["stage1"] = _stage1_family(run_dir, plan["stage1"], vdd)

    # Phase times and runs
    runs = {"start": 1, "iv": len(plan["iv"]),
            "vt": sum(1 + settles[name]["doublings"] for name in plan["vt"].values()),
            "ramp": len(plan["ramp"]), "pincap": len(plan["pincap"]),
            "drive": 1 + ("stage1" in plan), "ac": len(plan["ac"]["points"])}
    phases = {phase: {"seconds": seconds, "runs": runs[phase]} for phase, seconds in clock.items()}
    phases["session"] = {"seconds": session_cpu, "runs": 1}
    phases["reading"] = {"seconds": time.process_time() - started, "runs": 1}
    captured["phases"] = phases
    return captured


def input_t50(slew: float) -> float:
    return INPUT_DELAY + ramp_time(slew) / 2
