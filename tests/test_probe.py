# ==========================================================================
# test_probe.py  probe copy of a two-stage buffer
# ==========================================================================

from pathlib import Path

import numpy as np
import pytest

from aldric.corners import device_models
from aldric.probe import PROBE_SUPPLIES, ProbeError, probe_netlist
from aldric.spice import read_raw, run_deck

CASE = Path(__file__).resolve().parent / "cases" / "two_stage_buffer.spice"
SUBCKT = "aldric_test__buf_2"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
PRE_DRIVER = ("XMN0", "XMP0")
OUTPUT_STAGE = ("XMN1", "XMN2", "XMP1", "XMP2")
SUPPLY_NODES = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}

VDD = 1.8
PINS = np.round(np.arange(-VDD, 2 * VDD + 0.005, 0.01), 6)
GATES = np.round(np.arange(-0.5, VDD + 0.5 + 0.025, 0.05), 6)
RAILS = (PINS >= 0.0) & (PINS <= VDD)
LIMIT = 0.01


def case_text() -> str:
    return CASE.read_text()


def first_token(line: str) -> str:
    return line.split()[0] if line.strip() else ""


def device_lines(text: str) -> dict:
    return {first_token(line): line for line in text.splitlines()
            if first_token(line) in PRE_DRIVER + OUTPUT_STAGE}


# ==========================================================================
# Probe copy
# ==========================================================================

def test_ports():
    text, ports = probe_netlist(case_text(), SUBCKT, "net1")
    assert ports == PORTS + ["net1", "PROBE_VPWR", "PROBE_VGND", "PROBE_VPB", "PROBE_VNB"]
    header = text.splitlines()[0].split()
    assert header == [".subckt", f"{SUBCKT}__probe"] + ports


def test_output_stage_copied_byte_for_byte():
    original = case_text()
    text, _ = probe_netlist(original, SUBCKT, "net1")
    before, after = device_lines(original), device_lines(text)
    for name in OUTPUT_STAGE:
        assert after[name] == before[name]

    # Comments, blank lines and .ends as well
    lines = original.splitlines(keepends=True)
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt"))
    kept = [line for line in lines[start + 1:] if first_token(line) not in PRE_DRIVER]
    copied = [line for line in text.splitlines(keepends=True)[1:]
              if first_token(line) not in PRE_DRIVER]
    assert copied == kept


def test_pre_driver_differs_in_supplies_only():
    original = case_text()
    text, _ = probe_netlist(original, SUBCKT, "net1")
    before, after = device_lines(original), device_lines(text)
    for name in PRE_DRIVER:
        old, new = before[name].split(), after[name].split()
        assert len(old) == len(new)
        changed = [(a, b) for a, b in zip(old, new) if a != b]
        assert changed
        assert all(b == PROBE_SUPPLIES[a] for a, b in changed)
        assert [k for k, (a, b) in enumerate(zip(old, new)) if a != b] == [3, 4]


def test_gate_net_matched_without_case():
    _, ports = probe_netlist(case_text(), SUBCKT, "NET1")
    assert ports[len(PORTS)] == "net1"


STACK = """\
* nand-driven stage
.subckt stack A B VGND VNB VPB VPWR Y
XMN0 net1 A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 net1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 net1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 Y net1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 Y net1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMT0 VPWR VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def test_series_stack_followed_to_the_rail():
    text, _ = probe_netlist(STACK, "stack", "net1")
    lines = {line.split()[0]: line.split() for line in text.splitlines()
             if line.startswith("X")}
    assert lines["XMN0"][1:5] == ["net1", "A", "mid", "PROBE_VNB"]
    assert lines["XMN1"][1:5] == ["mid", "B", "PROBE_VGND", "PROBE_VNB"]
    assert lines["XMP1"][1:5] == ["net1", "B", "PROBE_VPWR", "PROBE_VPB"]
    assert lines["XMN2"][1:5] == ["Y", "net1", "VGND", "VNB"]
    assert lines["XMT0"][1:5] == ["VPWR", "VGND", "VGND", "VNB"]


def test_rail_tied_gate_keeps_its_rail():
    netlist = STACK.replace("XMN1 mid B VGND", "XMN1 mid VPWR VGND")
    text, _ = probe_netlist(netlist, "stack", "net1")
    line = next(line for line in text.splitlines() if line.startswith("XMN1"))
    assert line.split()[1:5] == ["mid", "VPWR", "PROBE_VGND", "PROBE_VNB"]


@pytest.mark.parametrize("netlist, subckt, gate, message", [
    (None, "nokit__buf_2", "net1", "no subckt 'nokit__buf_2'"),
    (None, SUBCKT, "nokit_net", "no MOSFET .* drives gate net 'nokit_net'"),
    (None, SUBCKT, "A", "is a port"),
    (None, SUBCKT, "X", "is a port"),
    (None, SUBCKT, "VPWR", "is a supply"),
    (None, SUBCKT, "vgnd", "is a supply"),
    ("continued", SUBCKT, "net1", "line 15: continued lines are not handled"),
    ("no_ends", SUBCKT, "net1", "has no .ends"),
    ("three_terminals", SUBCKT, "net1", "'XMN1' has 3 terminals"),
    ("clash", SUBCKT, "net1", "already uses 'probe_vgnd'"),
])
def test_refusals(netlist, subckt, gate, message):
    text = case_text()
    if netlist == "continued":
        text = text.replace(" w=0.65 l=0.15 ad=0.1885", "\n+ w=0.65 l=0.15 ad=0.1885", 1)
    elif netlist == "no_ends":
        text = text.replace(".ends", "")
    elif netlist == "three_terminals":
        text = text.replace("XMN1 X net1 VGND VNB", "XMN1 X net1 VGND")
    elif netlist == "clash":
        text = text.replace("XMN2 X net1 VGND", "XMN2 X net1 PROBE_VGND")
    with pytest.raises(ProbeError, match=message):
        probe_netlist(text, subckt, gate)


# ==========================================================================
# Supply split in ngspice
# ==========================================================================

HEADER = """\
* ALDRIC probe test {name}
.lib "{models}" tt
.temp 25
"""

SOURCES = """\
VPWR vpwr 0 1.8
VGND vgnd 0 0
VPB  vpb  0 1.8
VNB  vnb  0 0
VA   a    0 {input}
RFIX out fix 1e-3
VFIX fix 0 0
"""

PROBE_SOURCES = """\
VPROBE_VPWR probe_vpwr 0 1.8
VPROBE_VGND probe_vgnd 0 0
VPROBE_VPB  probe_vpb  0 1.8
VPROBE_VNB  probe_vnb  0 0
VGATE gate 0 0
"""

CONTROL = """\
.control
set num_threads=1
set filetype=binary
{analyses}
quit
.endc
.end
"""


def instance(ports: list, nodes: dict, subckt: str) -> str:
    return "XDUT " + " ".join(nodes[port] for port in ports) + f" {subckt}\n"


def split_family(run_dir: Path, shared: bool) -> dict:
    """Gate-by-pin supply split of the probe copy with the pre-driver driving net1 high."""
    probe, ports = probe_netlist(case_text(), SUBCKT, "net1")
    nodes = {port: port.lower() for port in PORTS}
    nodes.update(A="a", X="out", net1="gate")
    nodes.update({probe_name: probe_name.lower() for probe_name in PROBE_SUPPLIES.values()})
    if shared:
        nodes["PROBE_VPWR"] = "vpwr"
    name = "shared" if shared else "split"
    deck = (HEADER.format(name=name, models=device_models()) + probe + "\n"
            + SOURCES.format(input=0) + PROBE_SOURCES
            + instance(ports, nodes, f"{SUBCKT}__probe")
            + CONTROL.format(analyses="dc vfix -1.8 3.6 0.01 vgate -0.5 2.3 0.05\n"
                             f"write {name}.raw v(gate) i(vfix) i(vpwr) i(vpb) i(vgnd) i(vnb)"))
    run_deck(deck, run_dir, name)

    vectors = read_raw(run_dir / f"{name}.raw")
    shape = (len(GATES), len(PINS))
    for vector in ("v(v-sweep)", "v(gate)", "i(vfix)", "i(vpwr)", "i(vpb)", "i(vgnd)",
                   "i(vnb)"):
        assert vectors[vector].size == shape[0] * shape[1], vector
    assert np.allclose(vectors["v(v-sweep)"].reshape(shape), PINS, atol=1e-6)
    assert np.allclose(vectors["v(gate)"].reshape(shape), GATES[:, None], atol=1e-6)
    return {"pullup": -(vectors["i(vpwr)"] + vectors["i(vpb)"]).reshape(shape),
            "pulldown": -(vectors["i(vgnd)"] + vectors["i(vnb)"]).reshape(shape),
            "pin": vectors["i(vfix)"].reshape(shape)}


def state_curves(run_dir: Path) -> dict:
    """I-V curves of the unmodified buffer in its high and low output states."""
    nodes = {port: port.lower() for port in PORTS}
    nodes.update(A="a", X="out")
    analyses = []
    for state, level in (("high", VDD), ("low", 0.0)):
        analyses += [f"alter va dc = {level:g}", "dc vfix -1.8 3.6 0.01",
                     f"write {state}.raw i(vfix)"]
    deck = (HEADER.format(name="states", models=device_models()) + f'.include "{CASE}"\n'
            + SOURCES.format(input=0) + instance(PORTS, nodes, SUBCKT)
            + CONTROL.format(analyses="\n".join(analyses)))
    run_deck(deck, run_dir, "states")

    curves = {}
    for state in ("high", "low"):
        vectors = read_raw(run_dir / f"{state}.raw")
        assert np.allclose(vectors["v(v-sweep)"], PINS, atol=1e-6)
        curves[state] = vectors["i(vfix)"]
    return curves


@pytest.fixture(scope="module")
def family(tmp_path_factory):
    return split_family(tmp_path_factory.mktemp("split"), shared=False)


@pytest.fixture(scope="module")
def shared_family(tmp_path_factory):
    return split_family(tmp_path_factory.mktemp("shared"), shared=True)


@pytest.fixture(scope="module")
def curves(tmp_path_factory):
    return state_curves(tmp_path_factory.mktemp("states"))


def gate_row(gate: float) -> int:
    return int(np.flatnonzero(np.isclose(GATES, gate))[0])


def worst(measured: np.ndarray, reference: np.ndarray) -> float:
    return float(np.max(np.abs(measured - reference)) / np.max(np.abs(reference)))


@pytest.mark.ngspice
def test_split_sums_to_pin_current(family):
    pin = family["pin"]
    residue = np.max(np.abs(family["pullup"] + family["pulldown"] - pin))
    assert residue <= 1e-6 * np.max(np.abs(pin))


@pytest.mark.parametrize("gate, state", [(0.0, "high"), (VDD, "low")])
@pytest.mark.ngspice
def test_full_drive_matches_output_stage(family, curves, gate, state):
    row = gate_row(gate)
    total = family["pullup"][row] + family["pulldown"][row]
    assert worst(total, curves[state]) <= LIMIT


@pytest.mark.parametrize("part, gate, state", [("pullup", 0.0, "high"),
                                               ("pulldown", VDD, "low")])
@pytest.mark.ngspice
def test_parts_between_rails(family, curves, part, gate, state):
    measured = family[part][gate_row(gate)][RAILS]
    assert worst(measured, curves[state][RAILS]) <= LIMIT


@pytest.mark.ngspice
def test_shared_supply_counts_pre_driver(shared_family, curves):
    # The pre-driver pulls net1 toward VPWR against VGATE, so its current lands in Ipu
    pullup = shared_family["pullup"][gate_row(0.0)][RAILS]
    reference = curves["high"][RAILS]
    excess = pullup - reference
    assert np.min(excess) > LIMIT * np.max(np.abs(reference))
    assert worst(pullup, reference) > LIMIT
