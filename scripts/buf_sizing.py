# ==========================================================================
# buf_sizing.py  first-stage sizing study of aldric__buf_16
# ==========================================================================

import argparse
import math
import os
import re
import shlex
import sys
import time

from aldric.capture import INPUT_DELAY, max_step, ramp_time, template
from aldric.cells import ROOT
from aldric.corners import CornerError, corner as find_corner, device_models
from aldric.runid import commit
from aldric.spice import SimulationError, run_deck

CELL            = "aldric__buf_16"
CORNER          = "tt_025C_1v80"
OUTPUT_FINGERS  = 16
CANDIDATES      = (2, 4, 6, 8)     # first-stage fingers of each device
DRIVER          = "aldric__inv_2"
LOAD            = 500e-15
INPUT_SLEW      = 53e-12           # 20 % to 80 %
STOP            = 3e-9
SETTLE_FRACTION = 0.01
EXTENSION       = 0.29             # um, drain and source diffusion beyond the gate
LENGTH          = "0.15"
NFET            = ("sky130_fd_pr__nfet_01v8", "0.65")
PFET            = ("sky130_fd_pr__pfet_01v8_hvt", "1.0")
RUN_DIR         = ROOT / "build" / "runs" / "buf_sizing"
RULE            = "* " + "=" * 74
EDGES           = ("rise", "fall")

_LINE = re.compile(r"^candidate (\d+) (rise|fall) delay=(\S+) buffer=(\S+) slew=(\S+) "
                   r"final=(\S+)$")


class StudyError(RuntimeError):
    pass


# Netlists
def device(name: str, drain: str, gate: str, source: str, body: str, kind: tuple) -> str:
    model, width = kind
    area = float(width) * EXTENSION
    perimeter = 2 * (float(width) + EXTENSION)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width} l={LENGTH} "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.2f} ps={perimeter:.2f}")


def stage(first: int, count: int, gate: str, out: str) -> list:
    numbers = range(first, first + count)
    return ([device(f"XMN{n}", out, gate, "VGND", "VNB", NFET) for n in numbers]
            + [device(f"XMP{n}", out, gate, "VPWR", "VPB", PFET) for n in numbers])


def netlist(name: str, first_fingers: int) -> str:
    lines = [f"* {name} schematic", RULE,
             f"* {name}.spice  two-stage buffer schematic, sky130_fd_pr devices", RULE,
             "* Diffusion area and perimeter assume a 0.29 um drain and source extension.",
             "", f".subckt {name} A VGND VNB VPB VPWR X", "", "* First stage"]
    lines += stage(0, first_fingers, "A", "net_gate")
    lines += ["", "* Output stage"]
    lines += stage(first_fingers, OUTPUT_FINGERS, "net_gate", "X")
    lines += [".ends"]
    return "\n".join(lines) + "\n"


def candidate_name(fingers: int) -> str:
    return f"buf_16_first_{fingers}"


# Deck
def sizing_deck(corner) -> str:
    includes = [f'.include "{ROOT / "cells" / f"{DRIVER}.spice"}"']
    candidates = []
    for fingers in CANDIDATES:
        name = candidate_name(fingers)
        path = RUN_DIR / f"{name}.spice"
        path.write_text(netlist(name, fingers))
        includes.append(f'.include "{path}"')
        candidates.append(f"XDRV_{fingers} a vgnd vnb vpb vpwr a_{fingers} {DRIVER}\n"
                          f"XBUF_{fingers} a_{fingers} vgnd vnb vpb vpwr x_{fingers} {name}\n"
                          f"CL_{fingers} x_{fingers} 0 {LOAD:.6g}")
    vdd = corner.vdd
    return template("buf_sizing.sp") % dict(
        corner=corner.name, models=device_models(), process=corner.process,
        includes="\n".join(includes), temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        delay=f"{INPUT_DELAY:.6g}", ramp=f"{ramp_time(INPUT_SLEW):.6g}",
        candidates="\n".join(candidates), step=f"{max_step(INPUT_SLEW):.6g}",
        stop=f"{STOP:.6g}", sizes=" ".join(str(f) for f in CANDIDATES),
        vhalf=f"{vdd / 2:g}", vlow=f"{0.2 * vdd:g}", vhigh=f"{0.8 * vdd:g}")


def parse(log: str, vdd: float) -> dict:
    found = {}
    for line in log.splitlines():
        if not line.startswith("candidate "):
            continue
        match = _LINE.match(line.strip())
        if not match:
            raise StudyError(f"unparsed line: {line.strip()}")
        key = (int(match.group(1)), match.group(2))
        if key in found:
            raise StudyError(f"second line for {key[0]} fingers, {key[1]}: {line.strip()}")
        try:
            delay, buffer, slew, final = (float(x) for x in match.groups()[2:])
        except ValueError as exc:
            raise StudyError(f"unparsed line: {line.strip()}") from exc
        if not all(math.isfinite(x) and x > 0 for x in (delay, buffer, slew)):
            raise StudyError(f"delay or slew out of range: {line.strip()}")
        target = vdd if key[1] == "rise" else 0.0
        if not abs(final - target) < SETTLE_FRACTION * vdd:
            raise StudyError(f"output did not settle (final {final:.4f} V): {line.strip()}")
        found[key] = (delay, slew, buffer)
    missing = [f"{f} {e}" for f in CANDIDATES for e in EDGES if (f, e) not in found]
    if missing:
        raise StudyError("no line for " + ", ".join(missing))
    return found


# Table
def table(found: dict) -> tuple[list, int]:
    header = ("First-stage fingers", "Fan-out", "Rise delay", "Fall delay", "Mean",
              "Buffer rise", "Buffer fall", "Rise slew", "Fall slew")
    rows, means = [], {}
    for fingers in CANDIDATES:
        (rise, rise_slew, rise_buffer), (fall, fall_slew, fall_buffer) = \
            found[(fingers, "rise")], found[(fingers, "fall")]
        means[fingers] = (rise + fall) / 2
        rows.append((str(fingers), f"{OUTPUT_FINGERS / fingers:.1f}")
                    + tuple(f"{1e12 * v:.1f}" for v in (rise, fall, means[fingers], rise_buffer,
                                                          fall_buffer, rise_slew, fall_slew)))
    widths = [max(len(r[i]) for r in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    lines += [rule]
    return lines, min(CANDIDATES, key=lambda f: means[f])


def main() -> int:
    argparse.ArgumentParser(description="First-stage sizing of aldric__buf_16 into 500 fF "
                            f"at {CORNER}.").parse_args()
    command = shlex.join([os.path.relpath(sys.executable), *sys.argv])
    print(f"commit {commit()}")
    print(f"command {command}")
    start = time.monotonic()
    try:
        corner = find_corner(CORNER)
        RUN_DIR.mkdir(parents=True, exist_ok=True)
        log = run_deck(sizing_deck(corner), RUN_DIR, "buf_sizing")
        found = parse(log, corner.vdd)
    except (CornerError, SimulationError, StudyError, OSError) as exc:
        print(f"buf_sizing: {exc}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start

    lines, chosen = table(found)
    print(f"{CELL} driven by {DRIVER} into {LOAD * 1e15:g} fF at {CORNER}, input slew "
          f"{INPUT_SLEW * 1e12:g} ps, times in ps")
    print("\n".join(lines))
    print(f"chosen first stage: {chosen} fingers of each device, "
          f"fan-out {OUTPUT_FINGERS / chosen:.1f}")

    # The study does not write the cell, so a stale schematic is only reported.
    schematic = ROOT / "cells" / f"{CELL}.spice"
    held = schematic.read_text() if schematic.exists() else ""
    state = "matches" if held == netlist(CELL, chosen) else "does not match"
    print(f"cells/{CELL}.spice {state} the chosen first stage")
    print(f"wall time {elapsed:.1f} s, run folder {os.path.relpath(RUN_DIR, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
