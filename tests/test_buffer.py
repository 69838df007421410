# ==========================================================================
# test_buffer.py  aldric__buf_16 probe copy and first-stage delay
# ==========================================================================

import re

import numpy as np
import pytest

from aldric.capture import INPUT_DELAY, Job, capture_arc, input_t50, max_step, ramp_time
from aldric.cells import SUPPLY_PINS, cell as find_cell
from aldric.corners import corner as find_corner, device_models
from aldric.probe import ProbeError, probe_netlist
from aldric.spice import run_deck

CELL = find_cell("aldric__buf_16")
GATE = CELL.gate_net
VDD = 1.8
SLEW = 53e-12
TOLERANCE = 0.10
SIZES = ("w", "l", "ad", "as", "pd", "ps")


def elements(text: str) -> dict:
    """Element lines of the netlist by instance name, with their line endings."""
    found = {}
    for line in text.splitlines(keepends=True):
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.+":
            continue
        assert tokens[0] not in found, f"element {tokens[0]} appears twice"
        found[tokens[0]] = line
    return found


def stages(text: str) -> tuple[dict, dict]:
    """First-stage devices drive the gate net, output-stage devices take it as gate."""
    found = elements(text)
    first = {name: line for name, line in found.items() if line.split()[1] == GATE}
    output = {name: line for name, line in found.items() if line.split()[2] == GATE}
    return first, output


def sizes(tokens: list) -> dict:
    return dict(token.split("=", 1) for token in tokens if "=" in token)


# ==========================================================================
# Probe copy
# ==========================================================================

def test_probe_copy_exposes_gate_and_keeps_devices():
    original = CELL.schematic.read_text()
    text, ports = probe_netlist(original, CELL.name, GATE)

    # Ports
    probes = [f"PROBE_{pin}" for pin in ("VPWR", "VGND", "VPB", "VNB")]
    assert list(CELL.ports) == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert ports == list(CELL.ports) + ["net_gate"] + probes
    assert text.splitlines()[0].split() == [".subckt", f"{CELL.name}__probe"] + ports

    # Device sets
    first, output = stages(original)
    before, after = elements(original), elements(text)
    assert len(first) == 12 and len(output) == 32
    assert set(before) == set(first) | set(output)
    assert set(after) == set(before)

    # Output stage
    for name, line in output.items():
        assert after[name] == line, name

    # First stage
    supplies = {pin: f"PROBE_{pin}" for pin in SUPPLY_PINS}
    for name, line in first.items():
        old, new = line.split(), after[name].split()
        assert len(new) == len(old), name
        changed = [k for k, (a, b) in enumerate(zip(old, new)) if a != b]
        assert changed == [3, 4], name
        assert all(new[k] == supplies[old[k]] for k in changed), name
        assert new[5] == old[5] and new[5].startswith("sky130_fd_pr__"), name
        assert set(sizes(old)) == set(SIZES), name
        assert sizes(new) == sizes(old), name

    # Unknown gate net
    with pytest.raises(ProbeError, match="nokit_net"):
        probe_netlist(original, CELL.name, "nokit_net")


# ==========================================================================
# First-stage delay into the output-stage gate
# ==========================================================================

HEADER = """\
* ALDRIC aldric__buf_16 {title}
.lib "{models}" tt
.temp 25
.option reltol=1e-4

* Supplies
VPWR vpwr 0 1.8
VGND vgnd 0 0
VPB  vpb  0 1.8
VNB  vnb  0 0
"""

CONTROL = """
.control
set num_threads=1
tran {step} {stop} 0 {step}
{measures}
quit
.endc
.end
"""


def subckt(name: str, ports: str, lines: dict) -> str:
    return f".subckt {name} {ports}\n" + "".join(lines.values()) + ".ends\n"


def ramp(rising: bool) -> str:
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    finish = INPUT_DELAY + ramp_time(SLEW)
    return f"PWL(0 {start:g} {INPUT_DELAY:.6g} {start:g} {finish:.6g} {end:g})"


def measured(log: str, name: str) -> float:
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert match, f"no '{name}' measurement in the ngspice log"
    return float(match.group(1))


def crossing(time: np.ndarray, values: np.ndarray, level: float, falling: bool) -> float:
    if falling:
        found = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    else:
        found = np.flatnonzero((values[:-1] <= level) & (values[1:] > level))
    assert found.size, f"gate net never crosses {level:g} V"
    k = found[0]
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def stop_time() -> float:
    return float(f"{INPUT_DELAY + ramp_time(SLEW) + 400e-12:.6g}")


@pytest.fixture(scope="module")
def captured(tmp_path_factory):
    job = Job(CELL, find_corner("tt_025C_1v80"), tmp_path_factory.mktemp("capture"),
              slews=(SLEW,))
    return capture_arc(job, CELL.arc("A-X"))


def gate_capacitance(run_dir, output: dict, rfix: float) -> float:
    stop = stop_time()
    deck = (HEADER.format(title="output-stage gate charge", models=device_models())
            + "\n" + subckt("output_stage", f"{GATE} VGND VNB VPB VPWR X", output)
            + f"\nVG gate 0 {ramp(True)}\n"
            + "XSTAGE gate vgnd vnb vpb vpwr out output_stage\n"
            + f"RFIX out 0 {rfix:g}\n"
            + CONTROL.format(step=f"{max_step(SLEW):.6g}", stop=f"{stop:.6g}",
                             measures=f"meas tran q integ i(vg) from=0 to={stop:.6g}"))
    log = run_deck(deck, run_dir, "gate_charge")
    return abs(measured(log, "q")) / VDD


def first_stage_delays(run_dir, first: dict, capacitance: float) -> dict:
    stop = stop_time()
    measures = "\n".join(
        f"meas tran delay_{edge} trig v(a_{edge}) val={VDD / 2:g} {edge}=1 "
        f"targ v(gate_{edge}) val={VDD / 2:g} {gate_edge}=1"
        for edge, gate_edge in (("rise", "fall"), ("fall", "rise")))
    deck = (HEADER.format(title="first stage into a lumped gate", models=device_models())
            + "\n" + subckt("first_stage", f"A VGND VNB VPB VPWR {GATE}", first)
            + "\n"
            + "".join(f"VA_{edge} a_{edge} 0 {ramp(edge == 'rise')}\n"
                      f"X{edge.upper()} a_{edge} vgnd vnb vpb vpwr gate_{edge} first_stage\n"
                      f"C{edge.upper()} gate_{edge} 0 {capacitance:.6g}\n"
                      for edge in ("rise", "fall"))
            + CONTROL.format(step=f"{max_step(SLEW):.6g}", stop=f"{stop:.6g}",
                             measures=measures))
    log = run_deck(deck, run_dir, "first_stage")
    return {edge: measured(log, f"delay_{edge}") for edge in ("rise", "fall")}


@pytest.mark.ngspice
def test_first_stage_delay_hand_check(captured, tmp_path):
    first, output = stages(CELL.schematic.read_text())

    # Delay inside the buffer, where net_gate moves against A
    in_situ = {}
    for edge in ("rise", "fall"):
        wave = captured["waveforms"][(edge, SLEW, "gnd")]
        gate_crosses = crossing(wave["time"], wave["gate"], VDD / 2, falling=edge == "rise")
        in_situ[edge] = gate_crosses - input_t50(SLEW)

    # Lumped gate and first stage alone
    capacitance = gate_capacitance(tmp_path / "gate", output, captured["rfix"])
    alone = first_stage_delays(tmp_path / "first", first, capacitance)

    print(f"rfix {captured['rfix']:g} ohm, output-stage gate {capacitance * 1e15:.3f} fF")
    for edge in ("rise", "fall"):
        print(f"{edge}: in buffer {in_situ[edge] * 1e12:.3f} ps, "
              f"into lumped gate {alone[edge] * 1e12:.3f} ps")
    for edge in ("rise", "fall"):
        assert alone[edge] == pytest.approx(in_situ[edge], rel=TOLERANCE), edge
