# ==========================================================================
# probe.py  probe copy of a cell netlist with a forced gate
# ==========================================================================

import re
from dataclasses import dataclass

from .cells import SUPPLY_PINS
from .errors import AldricError

PROBE_SUPPLIES = {name: f"PROBE_{name}" for name in SUPPLY_PINS}


class ProbeError(AldricError):
    pass


@dataclass(frozen=True)
class Device:
    line: int                  # index into the netlist lines
    name: str
    nodes: tuple               # drain, gate, source, body


# Netlist scan
def _subckt_span(lines: list, subckt: str) -> tuple[int, int]:
    start = None
    for number, line in enumerate(lines):
        tokens = line.split()
        if start is None:
            if len(tokens) >= 2 and tokens[0].lower() == ".subckt" \
                    and tokens[1].lower() == subckt.lower():
                start = number
        elif tokens and tokens[0].lower() == ".ends":
            return start, number
    if start is None:
        raise ProbeError(f"no subckt '{subckt}' in the netlist")
    raise ProbeError(f"subckt '{subckt}' has no .ends")


def _header(line: str) -> tuple[list, list]:
    tokens = line.split()[2:]
    ports, rest = [], []
    for token in tokens:
        if rest or "=" in token or token.lower() == "params:":
            rest.append(token)
        else:
            ports.append(token)
    return ports, rest


def _device(number: int, line: str, subckt: str) -> Device | None:
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    model = next((k for k, token in enumerate(tokens[1:], 1)
                  if "fet" in token.lower() and "=" not in token), None)
    if model is None:
        return None
    if model != 5:
        raise ProbeError(f"subckt '{subckt}' line {number + 1}: MOSFET '{tokens[0]}' has "
                         f"{model - 1} terminals before its model, expected drain gate "
                         "source body")
    return Device(number, tokens[0], tuple(tokens[1:5]))


# Channel-connected group
def _driving_group(devices: list, gate: str, stops: set) -> list:
    group, seen, pending = [], {gate}, [gate]
    while pending:
        net = pending.pop()
        for device in devices:
            if device in group:
                continue
            ends = (device.nodes[0].lower(), device.nodes[2].lower())
            if net not in ends:
                continue
            group.append(device)
            for end in ends:
                if end not in seen and end not in stops:
                    seen.add(end)
                    pending.append(end)
    return sorted(group, key=lambda device: device.line)


def _rename_supplies(line: str) -> str:
    body = line.rstrip("\r\n")
    ending = line[len(body):]
    supplies = {name.lower(): probe for name, probe in PROBE_SUPPLIES.items()}
    parts = re.split(r"(\s+)", body)
    position = 0
    for k, part in enumerate(parts):
        if not part or part.isspace():
            continue
        # A gate tied to a rail stays on the shared supply, because it carries no DC current
        if position in (1, 3, 4) and part.lower() in supplies:
            parts[k] = supplies[part.lower()]
        position += 1
    return "".join(parts) + ending


# Probe copy
def probe_netlist(text: str, subckt: str, gate_net: str) -> tuple[str, list[str]]:
    """Copy of a subckt whose gate net is a port and whose pre-driver has its own supplies."""
    lines = text.splitlines(keepends=True)
    start, end = _subckt_span(lines, subckt)
    for number in range(start, end + 1):
        if lines[number].lstrip().startswith("+"):
            raise ProbeError(f"subckt '{subckt}' line {number + 1}: continued lines are not "
                             "handled, so the netlist must be written one element a line")

    ports, rest = _header(lines[start])
    port_keys = {port.lower() for port in ports}
    supply_keys = {name.lower() for name in SUPPLY_PINS}
    gate = gate_net.lower()
    if gate in supply_keys:
        raise ProbeError(f"gate net '{gate_net}' is a supply of subckt '{subckt}'")
    if gate in port_keys:
        raise ProbeError(f"gate net '{gate_net}' is a port of subckt '{subckt}', so it "
                         "needs no probe copy")

    # Probe names must be new
    probe_keys = {probe.lower() for probe in PROBE_SUPPLIES.values()}
    for number in range(start, end):
        clash = probe_keys & {token.lower() for token in lines[number].split()}
        if clash:
            raise ProbeError(f"subckt '{subckt}' line {number + 1} already uses "
                             f"'{sorted(clash)[0]}'")

    devices = [device for number in range(start + 1, end)
               if (device := _device(number, lines[number], subckt)) is not None]
    group = _driving_group(devices, gate, supply_keys | port_keys)
    if not group:
        raise ProbeError(f"no MOSFET of subckt '{subckt}' drives gate net '{gate_net}'")
    first = group[0]
    spelling = next(node for node in (first.nodes[0], first.nodes[2]) if node.lower() == gate)

    # Probe header and body
    new_ports = ports + [spelling] + list(PROBE_SUPPLIES.values())
    ending = lines[start][len(lines[start].rstrip("\r\n")):] or "\n"
    header = " ".join([".subckt", f"{subckt}__probe"] + new_ports + rest) + ending
    moved = {device.line for device in group}
    body = [_rename_supplies(lines[number]) if number in moved else lines[number]
            for number in range(start + 1, end + 1)]
    return header + "".join(body), new_ports
