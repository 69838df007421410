# ALDRIC

ALDRIC is a waveform-based delay calculator for cell drivers. A driver is modelled as IBIS models an output buffer: a pullup and a pulldown I-V curve, two switching coefficients Ku(t) and Kd(t) solved from voltage-time waveforms captured with a fixture resistor to VGND and to VPWR, and one die capacitance C_comp. The calculator integrates that model into a load and returns the pin waveform, from which delay and slew follow. Liberty NLDM tables are written from the same model. Every number comes from the project's own ngspice 45 runs on the sky130 devices (sky130_fd_pr, combined model library).

## 1. Set-up

A fresh machine of the project's kind (Debian with ngspice 45, OpenSTA, Yosys, the sky130A kit under $PDK_ROOT and the `signoff` command) is set up by one of two commands, run from the repository root.

| Command | What it does |
|---|---|
| `make main` | Installs the Python environment (build/venv), characterises aldric__inv_2 and aldric__inv_8 at tt_025C_1v80 and ss_125C_1v60, writes build/lib/aldric/CORNER.lib and the Verilog views, and prints the delay and slew of aldric__inv_2 (A to Y, falling output, 60 ps input slew, 17 fF) at ss_125C_1v60 beside a direct ngspice run of the same point. |
| `make test` | Installs everything it uses, characterises both cells at both corners, runs the unit tests, the unseen-point gate with the Liberty lookup and the benchmark, and runs `signoff run signoff/aldric.toml`. Each stage prints its wall time. CI runs the install script and then this command through .ci/run. |

The project needs the sign-off command `signoff`, which is part of the machine image and not of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 2. Command line

The package runs as `build/venv/bin/python -m aldric VERB`.

| Verb | Purpose |
|---|---|
| characterise --library L --corners C [--report F] | capture, model, Liberty and Verilog views, and the characterisation summary |
| delay --cell C --arc A --edge E --slew S --load SPEC --corner K [--check] | one delay into a lumped load, with --check also run directly in ngspice |
| verify [--report F] | the unseen points of tests/cases/unseen_points.toml against direct ngspice runs, the calculator and the written Liberty each held to the gate |
| capture --cell C --corner K | capture one cell at one corner and judge its settling |
| bench | calculator time per lumped-load evaluation against one more point in a loaded ngspice session and against a one-off run |

A load is a capacitance with a unit (17f, 17fF, 0.017p or c:17f), above 0 and at most 100 pF. `aldric delay` on an edge that the written library leaves out still answers, and prints that edge's row of signoff/pending, with its measured error, above the figures. Bad input (an unknown cell or corner, an empty corner list, a slew outside 2 ps to 4 ns, a malformed load, a PDK_ROOT without the sky130 device models) stops with a message and exit status 2, and writes nothing. Reports are written to a temporary file and renamed when complete.

## 3. Method

Capture runs one ngspice session per cell and corner, with one thread, in its own folder under build/runs. Every ngspice process is started with -n, so no .spiceinit in HOME or in the run folder is read. The session sweeps the output from -VDD to 2 VDD in 10 mV steps in both static states, computes R_fix as VDD / 2 over the smaller current at VDD / 2, and captures the V-t pair at 14 input slews: 2 ps, the 12 index_1 values of the Liberty tables, and 4 ns. Each waveform is extended by doubling until the last 10 % of its window moves less than 1 mV and its final value lies within 5 mV of the DC solution of the fixture. The two criteria are reported separately, and a waveform that fails either is a capture error. Every analysis is followed by a log scan and a check that each vector spans the requested stop. C_comp comes from a 1 V/ns ramp of the pin up and down in both static states, and the input capacitance from the charge over one input swing.

The coefficients are solved at every point of a common time grid. A pair whose column-scaled condition number exceeds 1e3 anywhere falls back to the single waveform whose switching device drives against its fixture. Between capture slews, the times at which each coefficient reaches 2 %, 5 %, 10 % to 90 % and 95 %, 98 % of its swing are interpolated linearly in slew. The shape between those times is blended in proportion to each curve's local time stretch, so a Miller kick whose height goes as 1 / slew keeps its area.

The calculator integrates C dV/dt = Ku Ipu(V) + Kd Ipd(V) with the trapezoidal rule, Newton iteration on the pin node and a step that halves where the local error exceeds 0.1 mV. Delay runs from the input's 50 % crossing to the pin's 50 % crossing, and slew from 20 % to 80 % of VDD.

## 4. Status

The table below gives the unseen-point results of run commit ddec48f76d7d ('aldric verify --report reports/unseen_points.md'), from reports/unseen_points.md. Each class and corner judges 9 points of edges that the library holds.

| Item | Result |
|---|---|
| Calculator, tt_025C_1v80 | worst delay error +3.84 %, worst slew error +4.16 % |
| Calculator, ss_125C_1v60 | worst delay error +2.42 %, worst slew error +3.57 % |
| Liberty lookup, tt_025C_1v80 | worst delay error +3.38 %, worst slew error +3.29 % |
| Liberty lookup, ss_125C_1v60 | worst delay error -3.30 %, worst slew error +2.91 % |
| Edges left out | aldric__inv_2 and aldric__inv_8 falling output at tt_025C_1v80, rising output at ss_125C_1v60 |

The benchmark of the same commit ('aldric bench') took 5.47 ms per lumped evaluation against 24.5 ms for one more point in a loaded ngspice session, a ratio of 4, far from the target of 1000 that stands in signoff/pending with batch integration.

An input slew of 800 ps or more into a load of a few femtofarads is where the two-waveform model misses. The output then follows the inverter's DC transfer curve during the input ramp, and the pair of static I-V curves does not describe a partly switched device. Those edges stay out of the written library, each with its measured error in signoff/pending, until the method meets the bound there. Everything else that is planned and not built stands in the same list.

## 5. Repository

| Folder | Contents |
|---|---|
| aldric/ | the Python package |
| decks/ | SPICE deck templates |
| cells/ | schematics and Verilog models of the own cells |
| signoff/ | the sign-off configuration, the locked kit limits and the pending list |
| tests/ | unit tests, tests/cases (inputs the project writes), tests/faults (planted bugs) |
| reports/ | short result tables, each naming the run that made it |
