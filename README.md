# ALDRIC

ALDRIC is a waveform-based delay calculator for cell drivers. A driver is modelled from voltage-time waveforms captured with a fixture resistor to VGND and to VPWR, in two views. The drive view, which writes the library, holds the output stage's pin current as a family over its gate voltage and the pin voltage, solves the drive level of each device at every time point, and takes the pin capacitance and the gate-to-pin coupling from AC tables, so it also describes a partly switched output stage under a slow input. The IBIS view models the driver as IBIS models an output buffer, with a pullup and a pulldown I-V curve, two switching coefficients Ku(t) and Kd(t) and one die capacitance C_comp. The calculator integrates either view into a lumped, pi or RC ladder load and returns the waveform at the pin and at the far end, from which delay and slew follow. Liberty NLDM tables are written from the same model. Every number comes from the project's own ngspice 45 runs on the sky130 devices (sky130_fd_pr, combined model library).

## 1. Set-up

A fresh machine of the project's kind (Debian with ngspice 45, OpenSTA, Yosys, the sky130A kit under $PDK_ROOT and the `signoff` command) is set up by one of two commands, run from the repository root.

| Command | What it does |
|---|---|
| `make main` | Installs the Python environment (build/venv), characterises aldric__inv_2, aldric__inv_8, aldric__nand2_4 and aldric__buf_16 at tt_025C_1v80, ss_100C_1v60, ss_n40C_1v60 and ss_125C_1v60, writes build/lib/aldric/CORNER.lib and the Verilog views, and prints the delay and slew of aldric__inv_2 (A to Y, falling output, 60 ps input slew, 17 fF) at ss_125C_1v60 beside a direct ngspice run of the same point. It ends with the rising output of aldric__inv_2 at a 60 ps input slew into a 20-segment ladder of 1 kohm and 200 fF with a 5 fF receiver (rc:20,1k,200f,5f) at ss_125C_1v60, at the pin and the far end, with its slowdown against tt_025C_1v80 and the direct ngspice figures. |
| `make test` | Installs everything it uses, characterises the library at its four corners, runs the unit tests, the identity cases (the calculator, a Liberty grid and the transition limits on the models of this run's set, held bit-identical to the before-file of this processor in tests/cases/identity/, and within 1e-6 of the figures that the pure-Python calculator gave on the same models, in tests/cases/identity_python/; a processor without its files fails the stage), the unseen-point gate on lumped, pi and RC ladder loads with the Liberty lookup, the table audit, the Yosys mapping and the benchmark, and runs `signoff run signoff/aldric.toml`. Each stage prints its wall time. The characterisation, the unseen points, the table audit and the benchmark print their ngspice sessions and the analyses or transient runs in them, the unit tests print their ngspice sessions, and the mapping and the identity cases run no ngspice. The characterisation also prints the seconds and runs of each of its phases, the ngspice phases by ngspice's own clock (which is wall time) and the others as CPU time, and keeps the same table in reports/characterise.json. The sign-off stage's ngspice runs are the sign-off command's own. CI runs the install script and then this command through .ci/run. |

`build/venv/bin/python -m pytest -m "not ngspice and not build" tests` runs the unit tests that need neither ngspice nor a characterised library (about a minute on this machine). The markers `ngspice` and `build` name the others.

The project needs the sign-off command `signoff`, which is part of the machine image and not of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 2. Command line

The package runs as `build/venv/bin/python -m aldric VERB`.

| Verb | Purpose |
|---|---|
| characterise --library L --corners C [--cells C] [--view V] [--workers N] [--report F] | capture, model, Liberty and Verilog views, and the characterisation summary, installed together as one set |
| delay --cell C --arc A --edge E --slew S --load SPEC --corner K [--view V] [--check] | delay and slew at the pin and the far end, the slowdown against tt_025C_1v80 at another corner, and with --check the direct ngspice figures and the error |
| verify [--points F] [--library L] [--report F] [--summary F] [--separability F] | the unseen points of tests/cases/unseen_points.toml against direct ngspice runs, the drive view and the written Liberty each held to the gate, the IBIS view beside them, with error histograms per arc class and corner under build/reports |
| audit [--report F] | the written tables against direct ngspice runs, at every entry of 122 ps or more into at most five times C_comp (never fewer than the first three loads), at the entries of tests/cases/table_audit.toml, and by bilinear lookup at the cell centres beside the worst load residue and the worst slew residue of every table and at its worst residue halfway in both axes |
| map | a 4-bit ripple adder (tests/cases/adder4.v) synthesised and mapped with ABC to every written library, its cell counts, and its sums checked in Yosys on all 512 input vectors |
| ccomp [--corners C] [--cells C] | die capacitance of every output pin by the ramp and by AC at 10 MHz, 100 MHz and 1 GHz, the chosen value, and the spread of the AC tables |
| capture --cell C --corner K | capture one cell at one corner and judge its settling |
| bench | calculator time of both views per evaluation into a lumped load and a 20-segment ladder, and per load in a batch of 100, against one more point in a loaded ngspice session and against a one-off run, the wall time of a one-off `aldric delay` process, and each ratio against its target (1000x per load at a batch of 100, 100x at a batch of one, under one second for the one-off process) |

A view V is drive (the default) or ibis. `verify --library none` runs the unseen points without the Liberty lookup, for cells not written to a library. `build/venv/bin/python scripts/buf_sizing.py` reruns the first-stage sizing study of aldric__buf_16 (doc/buf_16_sizing.rst).

A load specification is one of the forms below.

| Form | Load |
|---|---|
| C or c:C | lumped capacitance (17f, 17fF, 17PF, 0.017p) |
| pi:C_NEAR,R,C_FAR | pi load (pi:5f,1k,20f) |
| rc:N,R,C[,C_RECEIVER] | N equal segments of R / N and C / N, with an optional receiver capacitance at the far end (rc:20,1k,200f,5f) |

A capacitance takes a unit of f, p, n, u or m in either case, with an optional F (17f, 17fF, 17PF). An F alone is the farad (1.7e-14F). Resistances are in ohms with an optional k or meg. A whole load lies above 0 and at most 100 pF, R at most 1 Mohm with each segment (R / N) at least 1 mohm, and a ladder has 1 to 200 segments. The direct runs of `aldric delay --check` double their window after the input ramp up to 16 times, and a direct run of aldric__inv_2 into the 100 pF limit settles within them (tests/test_verify.py test_direct_run_at_load_limit, at tt_025C_1v80).

A characterisation writes its models, its Liberty of every corner, its Verilog views and its summary as one set under build/sets, with a manifest that names the run and the sha256 of every file. The set is installed by one rename of the build/current link, and build/models, build/lib and build/verilog lead into it. A failed or interrupted run installs nothing and leaves the previous set in place. SIGINT or SIGTERM stops every verb in the same way. No run or job starts after the signal, every worker, ngspice and Yosys process is killed with its process group, the run folders of the verb are removed and nothing is installed, and the verb prints one line that names the signal on standard error and exits with status 2. `delay`, `verify`, `audit`, `map`, `ccomp` and `bench` refuse a set whose Liberty, models or files disagree with its manifest, with a message on standard error and exit status 2. A run of fewer cells (`--cells`) or corners than the library holds is a partial run. Its set is written to build/partial with a note that says so, and the installed library is not touched. Only the sets of the newest three partial runs are kept there. max_capacitance is taken over every corner of LIMIT_CORNERS (aldric/corners.py), so a partial run also captures the limit corners it leaves out, for the limit only. Every run has run folders of its own under build/runs, removed after success or a signal and kept after a failure.

`aldric delay` on an edge that the written library leaves out still answers, and prints that edge's row of signoff/pending, with its measured error, above the figures. Bad input stops with a message on standard error and exit status 2, and writes nothing. Every case below is refused before any capture or ngspice run.

| Input | Case refused |
|---|---|
| Cells and corners | an unknown name, a list that names none (`--cells ,`), a name given twice |
| Slew and load | a slew outside 2 ps to 4 ns, a malformed load, a negative or missing value, a segment count of zero, a segment under 1 mohm |
| Files | a report path that is a folder, not ASCII or not writable, a build folder that cannot be written, a model file that is a folder, lacks an arc or edge, or holds an array of another size than it states |
| Points file | an entry that is not a table, a missing or unknown key, a slew outside the capture range, two entries of the same point |
| Tools | no ngspice on PATH or one whose version is not 45, a PDK_ROOT without the sky130 device models |
| Options | `--workers` below 1 |

ngspice is the executable that PATH names, and `scripts/install.sh` and every command that runs ngspice require version 45.

## 3. Method

Capture runs one ngspice session per arc of each cell and corner, with one thread, in a folder of its own under build/runs. Every ngspice process is started with -n, so no .spiceinit in HOME or in the run folder is read. The session sweeps the output from -VDD to 2 VDD in 10 mV steps in both static states, computes R_fix as VDD / 2 over the smaller current at VDD / 2, and captures the V-t pair at 17 input slews from 2 ps to 4 ns, which are the index_1 values of the Liberty tables. The maximum time step is slew / 500 or the reference step (0.5 ps, or slew / 50 for a faster ramp), whichever is larger, and the reference step alone for a multi-stage cell (doc/driver_model.rst section 2). Each waveform is extended by doubling until the last 10 % of its window moves less than 1 mV and its final value lies within 5 mV of the DC solution of the fixture. The two criteria are reported separately, and a waveform that fails either is a capture error. Every analysis is followed by a log scan and a check that each vector spans the requested stop. The same session sweeps the gate of the output stage from -0.5 V to VDD + 0.5 V in 50 mV steps against the pin, with the supply currents kept apart, and runs 1 mV AC sources on the pin and on the gate at every point of a gate-by-pin grid from -0.2 V to VDD + 0.2 V in 100 mV steps. The gate of a single-stage cell is its switching input, with every side input at its non-controlling level. A multi-stage cell is captured from a probe copy of its netlist, in which the output-stage gate net is a port, held open through 1 Tohm for the I-V and V-t captures and recorded in every waveform, and forced through 1 milliohm for the drive sweep and the AC runs, while the stage that drives it has supply sources of its own. C_comp comes from a 1 V/ns ramp of the pin up and down in both static states, checked against the AC curve, and the input capacitance from the charge over one input swing.

The drive levels and the IBIS coefficients are solved at every point of a common time grid. A pair whose column-scaled condition number exceeds 1e3 anywhere falls back to a single waveform, and every fallback is logged and counted. Between capture slews, the times at which each drive level or coefficient reaches 2 %, 5 %, 10 % to 90 % and 95 %, 98 % of its swing are interpolated linearly in slew. The shape between those times is blended in proportion to each curve's local time stretch, so a Miller kick whose height goes as 1 / slew keeps its area.

The calculator drives the load network with Ipu(g_pu(t), V) + Ipd(g_pd(t), V) + C_m dg/dt at a pin that carries C_out (or, in the IBIS view, Ku Ipu(V) + Kd Ipd(V) with C_comp), and integrates every node with the trapezoidal rule, Newton iteration on the pin and the view's internal nodes and a step that halves where the local error exceeds 0.1 mV. The stepping loop, the table lookups and the measurement run in a kernel compiled from aldric/_kernel.pyx (Cython) by `scripts/install.sh`, which needs gcc and the interpreter's C headers, and a kernel that is missing or was built from another source stops every verb with exit status 2 (doc/driver_model.rst section 6). A batch of loads of one arc, edge and slew is integrated as one vector system on a common time grid, which is how the Liberty tables are written. Delay runs from the input's 50 % crossing to the node's 50 % crossing, and slew from 20 % to 80 % of VDD, at the pin and at the far end. The direct ngspice runs of one cell, arc and corner share one deck, in which alterparam sets each point's load and input ramp. They take the step rule at the input slew and never lengthen the step with the window, which ends a whole number of steps after the input ramp and doubles until the output settles, up to 16 times. Where the wire's time constant exceeds twice the pin's window, the far end is measured in a run of its own, whose step follows the same rule at half the wire's time constant (doc/driver_model.rst section 2).

## 4. Status

The library holds aldric__inv_2 and aldric__inv_8 (single-stage inverting class), aldric__nand2_4 (two-input stack class) and aldric__buf_16 (multi-stage buffer class) at tt_025C_1v80, ss_100C_1v60, ss_n40C_1v60 and ss_125C_1v60, with every capture slew from 2 ps to 4 ns in index_1 and up to 20 loads in index_2. The table below gives the results of run commit 506c8ed2dcba ('aldric verify --report reports/unseen_points.md --summary reports/error_summary.md --separability reports/separability.md') on the library of run commit 120f8940e9a1 ('aldric characterise --quiet --report reports/characterisation.md'), at the pin and, for pi loads and ladders, at the far end.

| Item | tt_025C_1v80 | ss_125C_1v60 |
|---|---|---|
| Inverting class, worst delay and slew error | +0.40 % (p002), -0.29 % (p189) | -1.14 % (p016), -0.40 % (p032) |
| Two-input stack, worst delay and slew error | -0.77 % (p081), +1.16 % (p089) | +0.52 % (p103), +1.19 % (p113) |
| Multi-stage buffer, worst delay and slew error | +1.95 % (p155), -2.00 % (p159) | +1.91 % (p181), -2.06 % (p183) |
| Liberty lookup, worst figure of the inverting class | -6.92 % (-1.04 ps, p189) delay, +2.04 % (p008) slew | -0.99 % (p195) delay, -0.87 % (p032) slew |
| Liberty lookup at 2600 ps into 12.6 fF | p009 delay -1.67 % (-1.46 ps), slew -0.32 % | p019 delay -0.32 %, slew -0.31 % |
| Liberty lookup of aldric__inv_8 fall into 90.9 fF | p217 (3200 ps) delay -0.27 %, p218 (3800 ps) delay -0.26 % | |

The figures are those of the drive view, which writes the library. The IBIS view beside it misses the bound in every class (reports/unseen_points.md). Every lumped unseen point that lies inside the written tables is judged by the Liberty lookup gate. p142 and p168 (aldric__buf_16 into 1288 fF) lie beyond its max_capacitance of 1243 fF, so reports/unseen_points.md lists their lookup error apart (-0.14 % and -0.13 % on delay), and the calculator is judged there as everywhere. The edges of aldric__nand2_4 from B are left out of the library, and each stands in signoff/pending with its measured error and the run that measured it: the rising output at every corner and the falling output at every corner, whose 2 ps entries miss the bound. In the same verify run the unseen points p213 to p216 measure them, with +7.72 % on the slew of p213 and +17.20 % and +22.28 % on the delays of p214 and p215, while the falling output's 2 ps entry at ss_125C_1v60 is -20.26 % off on delay (its row in signoff/pending), so the error of that edge changes sign between 2 ps and 4 ps. reports/error_summary.md gives the worst and median error per class, load kind and corner, reports/separability.md the error at the lightest and the heaviest unseen load of each cell and corner with the fixture resistance used, reports/table_audit.md the audit of the written entries and the residue centres against direct runs (run commit 506c8ed2dcba, 'aldric audit --report reports/table_audit.md', 8,393 entries from 4,313 direct runs, worst entry 0.90 of the bound and worst residue centre 0.64), and reports/characterisation.md the load and slew residues of every table, of which the worst halfway in both axes is 0.62 of the bound (aldric__inv_8 A to Y cell_fall at tt_025C_1v80). `aldric verify` also writes a text and a PNG histogram of the signed errors per arc class and corner under build/reports. `aldric map` maps the 4-bit adder to every written library with 20 aldric__inv_2 and 28 aldric__nand2_4, and its sums agree on all 512 input vectors.

The benchmark of run commit 1e30b6e2bcd1 ('aldric bench', aldric__inv_2 A to Y falling at ss_125C_1v60, 60 ps into 17 fF) measured one more point in a loaded ngspice session at 37.6 ms. In the compiled kernel a batch of 100 lumped loads took 0.246 ms per load in the drive view and 0.129 ms in the IBIS view (153x and 291x, against 1000x), one evaluation took 1.077 ms in the drive view and 0.362 ms in the IBIS view (35x and 104x, against 100x, where the clean-clone CI run of commit 0de580890325 on six cores measured 33x and 59x against an ngspice point of 22.9 ms), and a one-off `aldric delay` process took 5.6 s against one second, most of it in the check of the 101 MB set. The pure-Python calculator had taken 5.1 ms per load at a batch of 100 and 91 ms for one evaluation in the drive view in a bench run of commit 9a985490a3bf on the same machine earlier the same day. The three missed targets stand in signoff/pending. The characterisation of run commit 47b4e1f169b4 took 360 s on six cores, of which the Liberty tables took 15.7 CPU-seconds in 520 kernel calls and the transition limits 5.7 CPU-seconds, where the pure-Python calculator had spent 4,171 and 194 CPU-seconds on the same work (run commit 035e0e161a6b on two cores). The figures of the table above come from the pure-Python calculator, and the kernel gives the same figures within 3e-12 on every unseen point (doc/driver_model.rst section 6). Everything else that is planned and not built stands in the same list.

## 5. Repository

| Folder | Contents |
|---|---|
| aldric/ | the Python package |
| decks/ | SPICE deck templates |
| cells/ | schematics and Verilog models of the own cells |
| scripts/ | the install and test scripts, the aldric__buf_16 sizing study, the step-rule study, the slew-axis residue and the identity cases |
| signoff/ | the sign-off configuration, the locked kit limits and the pending list |
| tests/ | unit tests, tests/cases (inputs the project writes), tests/faults (planted bugs) |
| reports/ | short result tables, each naming the run that made it |
