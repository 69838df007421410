.. ==========================================================================
.. design_review.rst  design review findings and what covers them
.. ==========================================================================

ALDRIC design review findings
=============================

1. Design
---------

The tables below hold the findings of the design review against the ALDRIC architecture. Each row gives the failing case, its severity, the fix that the plan adopted and the test or run that covers the fix in this repository. A test is named by its file and function. A part that is not built yet is named by its row in ``signoff/pending``. The figures in the failing cases are those that the review worked out, not results of this project's runs.

The current build holds the drive view, which writes the library, and the IBIS view beside it, with the cells aldric__inv_2, aldric__inv_8 and aldric__nand2_4 at the corners tt_025C_1v80, ss_100C_1v60, ss_n40C_1v60 and ss_125C_1v60. aldric__buf_16 is written with a drive view whose output-stage gate net is a node of its own. The runs named in the tables are stages of ``.ci/run``, which prints the wall time of each stage. The unseen-points stage runs ``aldric verify`` on ``tests/cases/unseen_points.toml``, the table-audit stage runs ``aldric audit`` on the written tables and ``tests/cases/table_audit.toml``, and the signoff stage runs the sign-off command on ``signoff/aldric.toml`` with its planted faults.

2. Findings against the first plan
----------------------------------

The thirteen findings against the first plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered here by
   * - 1
     - aldric__inv_2 rise at tt_025C_1v80 with a 224 ps input slew, between capture slews of 120 and 420 ps. Level times interpolated in log(slew) rebuild a 270 ps edge, and the delay comes out about 12 % slow.
     - high
     - Level times are interpolated linearly in slew, and every index_1 value is a capture slew (ALDRIC architecture, sections 3.2 and 4.4).
     - ``tests/test_slew_capture.py`` ``test_interpolated_slew_matches_capture`` holds a direct 150 ps capture against the model interpolated between 122 and 185 ps within 1 %, and ``tests/test_calculator.py`` ``test_level_times_scale_with_slew`` holds the level times. The unseen-points stage judges the single-stage inverting, two-input stack and multi-stage buffer classes, and the three-state classes stand under ``plan:arc_class:tri-state``.
   * - 2
     - aldric__ebufn_4 driving 4.4 fF. OpenSTA adds the off-state pin capacitance to the lookup index (ebufn_2 with a 1 fF set_load is looked up at 3.75 fF), so tables indexed by external load count the die capacitance twice.
     - high
     - Three-state tables are simulated at an external load of index minus the off-state C_comp. Sign-off entries that differ by this convention stand under a 'tool:' row, and direct runs at every grid point take their place (ALDRIC architecture, sections 5.1 and 13).
     - Not built, because no three-state cell exists (``plan:cell:aldric__ebufn_4``, ``plan:arc_class:tri-state``). The report_dcalc comparison on a net under 5 fF stands under ``plan:check:report_dcalc``.
   * - 3
     - aldric__inv_2 cell_fall at tt_025C_1v80 in the last slew interval, where the delay crosses zero. A relative 2 % rule asks for 0.06 ps at a 3 ps centre and never converges.
     - high
     - Load points are added until the residue is below 1 % or 0.5 ps, whichever is larger, with at most 20 load points (at first 12). A residue left at the cap is reported, and a table whose lookup still misses the 5 % or 2 ps bound there is not written (ALDRIC architecture, section 7).
     - ``tests/test_liberty.py`` ``test_grid_zero_crossing_uses_floor`` converges on a table that crosses zero, ``test_grid_stops_at_cap`` stops a case that needs 21 points at 20 and reports its residue, and ``test_grid_converges_at_cap`` converges on one that needs exactly 20. ``tests/test_verify.py`` ``test_compare_zero_and_negative_direct`` takes zero and negative direct delays, and the signoff stage checks the written tables between their points.
   * - 4
     - aldric__inv_8 into one aldric__inv_2 input gives a 7 ps slew, and aldric__inv_2 into 205 fF at ss_n40C_1v60 gives about 1.9 ns. A capture range of 10 ps to 1.5 ns would refuse the next stage of ordinary paths.
     - medium
     - Capture slews run from 2 ps to 4 ns, and the index_1 axis stays at 10 ps to 1.5 ns (ALDRIC architecture, section 3.2).
     - ``tests/test_verify.py`` ``test_unseen_points`` holds every unseen-point slew inside the capture range, and ``tests/test_calculator.py`` ``test_slew_refused`` and ``test_slew_accepted`` hold its 2 ps and 4 ns ends. The path list is not built (``plan:check:timed_paths``), so path stage slews are not checked yet.
   * - 5
     - aldric__inv_2 falling edge in its final state. With Ipd as current out of the cell, Ku Ipu - Kd Ipd solves to Kd = -1, and the fallback Kd = 1 - Ku takes the wrong sign.
     - medium
     - Both curves are current out of the cell and the solve is Ku Ipu + Kd Ipd. R_fix is taken from current magnitudes (ALDRIC architecture, sections 3.1 and 4.1).
     - ``tests/test_model.py`` ``test_static_states`` solves static high and low outputs on both edges to Ku = 1, Kd = 0 and Ku = 0, Kd = 1 within 1 %. ``tests/test_capture.py`` ``test_rfix_from_iv`` and ``tests/test_ccomp.py`` ``test_rfix_matches_half_supply_currents`` hold R_fix with a negative Ipd.
   * - 6
     - aldric__ebufn_4 disable into 50 fF at ss_125C_1v60. The floating output never crosses 50 %, R_fix from the off curve would be about 0.8 Gohm, and a class with no figure passes as the worst of none.
     - high
     - Disable delay is taken at a 10 % move with R_fix to the opposite rail, enable starts from the other rail, and TE_B arcs take their I-V curves from the driven states. A class with fewer figures than listed points fails (ALDRIC architecture, sections 3.1, 5.1 and 6.1).
     - ``tests/test_verify.py`` ``test_gate_missing_figure``, ``test_gate_judged_point_count`` and ``test_gate_all_left_out_fails`` cover the gate part, which also fails a class and corner with fewer than 8 judged points of any load kind (``test_gate_per_load_kind``) or a missing far-end figure (``test_gate_missing_far_figure``). The enable and disable classes are not built (``plan:cell:aldric__ebufn_4``, ``plan:arc_class:tri-state``).
   * - 7
     - Equal fixture voltages at 1500 ps. Conditioning was judged only where a waveform moves over 1 % of VDD per ps, which no slow edge does, so the singular pair reached the solver.
     - high
     - The column-scaled condition number is judged at every solved point against a limit of 1e3, flat parts included, and a coefficient with no swing is held constant (ALDRIC architecture, section 4.1).
     - ``tests/test_model.py`` ``test_equal_fixture_voltages`` requires both edges at 10 ps and 1500 ps to fall back and log, and ``test_condition_limit`` places the limit between 0.99e3 and 1.01e3.
   * - 8
     - The planted truncated waveform (about 88 mV residue) was caught by the flatness test first, and the fault would pass even with a broken DC comparison.
     - high
     - Flatness and steady state are separate criteria with separate messages, and the fault expects the steady-state message (ALDRIC architecture, sections 3.2 and 6.5).
     - The truncated_waveform ``[[fault]]`` of ``signoff/aldric.toml`` (``tests/faults/truncated_waveform.patch``) is matched on "steady-state criterion" in the signoff stage. ``tests/test_capture.py`` ``test_standin_steady_state_failure`` and ``test_standin_capture_refused`` hold a tail flat at 50 mV from its DC solution to that message alone.
   * - 9
     - One transient in a .control loop stops with "timestep too small". The short vector reads as not settled, the deck is retried six times, and the arc drops out of the library while CI passes.
     - high
     - Every analysis is followed by a log scan and a vector-span check, with no retry and a non-zero exit that names the job. A cell or arc leaves a library only with its pending row (ALDRIC architecture, section 3.2).
     - ``tests/test_capture.py`` ``test_log_refused``, ``test_settle_line_garbled``, ``test_span_refused``, ``test_run_deck_unknown_model`` and ``test_standin_capture_refused`` each require a failure. ``tests/test_pending.py`` ``test_left_edge_is_out_of_the_gate`` and ``tests/test_verify.py`` ``test_gate_all_left_out_fails`` hold the pending-row rule.
   * - 10
     - After the own cells move to extracted netlists, a failed characterisation leaves the schematic model in place, and ``aldric delay`` serves it for the extracted cell.
     - high
     - Models record the netlist view and the hashes of netlist, device models and decks, and are refused on a mismatch. Voided jobs delete their models, and the switch lands whole (ALDRIC architecture, sections 4.5 and 13).
     - ``tests/test_model.py`` ``test_model_stale_hash``, ``test_model_netlist_changed`` and ``test_model_other_target`` refuse a model of another hash or view. A failed or interrupted characterisation installs nothing, so the previous set of models, Liberty and Verilog stays whole (``tests/test_outputs.py`` ``test_failed_run_leaves_the_set_in_place`` and ``test_signal_stops_every_worker_and_installs_nothing``). The switch to extracted netlists stands under ``plan:layout:own_cells``.
   * - 11
     - The kit median gate of 10 % had no measured baseline. The kit's own ebufn_2 and bufbuf_8 tables differ from ngspice by a median of 13.0 % (C-extracted) and 13.4 % (plain) over 24 sampled points at tt_025C_1v80.
     - high
     - The bound is kept. A kit cell or corner that misses it is left out and listed with its measured median (ALDRIC architecture, section 13).
     - Not built, because no kit cell is characterised and the kit sign-off configuration does not exist (``plan:cell:sky130_fd_sc_hd__ebufn_2``, ``plan:cell:sky130_fd_sc_hd__bufbuf_8``).
   * - 12
     - CI on two cores took 59 to 61 minutes, with 189 model loads, verification at four corners and faults that rebuild whole stages.
     - high
     - ngspice is started once per cell and corner, direct runs share their decks, faults run on one cell, arc and corner, CI verifies a sample at two corners, and the full run precedes each release (ALDRIC architecture, section 13).
     - ``.ci/run`` prints each stage's wall time, ngspice is started once per cell and corner (each inverter has one arc), and the truncated_waveform fault runs on aldric__inv_2 at tt_025C_1v80 only. The two-core timing is a run, and its stage times are recorded in each landing's closing note.
   * - 13
     - The accuracy budget left the model nothing. Table interpolation took 2 % of the 5 % sign-off bound, OpenSTA's effective capacitance on a 5 kohm net driven by about 2.3 kohm had no allowance, and neither had separability.
     - medium
     - Interpolation residue is at most 1 % or 0.5 ps, and the model's design target is 3 % under the 5 % gate. Separability and OpenSTA's error are measured before the fixture rule and the delay calculator are frozen (ALDRIC architecture, sections 6.1, 6.4 and 7).
     - The residue rule has the grid tests of finding 3, and the unseen-points stage looks the written tables up bilinearly at every lumped point whose edge the library holds, under the same bound. reports/separability.md gives the calculator's error at the lightest and the heaviest unseen load of each cell and corner with the R_fix used. In the drive view it stays within 0.95 % at both ends of every cell and corner (run commit ab8075924841, 'aldric verify --report reports/unseen_points.md --summary reports/error_summary.md --separability reports/separability.md'), so the fixture rule of VDD / 2 over the weaker current is kept. The report_dcalc comparison is not built (``plan:check:report_dcalc``).

3. Findings against the drive-view change
-----------------------------------------

The drive view and the table audit are built for the single-stage inverting class, and every edge of aldric__inv_2 and aldric__inv_8 is back in the library. The multi-stage and three-state parts that the findings below need are not built, and each row names the pending rows of its cells and classes.

The five findings against the drive-view change are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered here by
   * - 14
     - aldric__buf_16 A to X fall at tt_025C_1v80. With dg/dt of the coupling term taken from the solved levels, an error in g grows by gm dt / C_m (about 1.3 per 0.5 ps step), and the level leaves the family within tens of picoseconds.
     - high
     - Both fixture captures record the output-stage gate net, which supplies dg/dt and makes each point an algebraic solve (ALDRIC architecture, section 4.2).
     - The solve takes g from the recorded gate waveform and never from the solved levels (``aldric/solve.py`` ``solve_levels``), and a multi-stage capture records the output-stage gate net in both fixture waveforms, each row using its own record. The calculator goes further for a multi-stage cell and makes the gate net a node of its own, charged by the first stage (``aldric/calculator.py`` ``GateNodeView``), because a recorded gate net does not follow the load. The unseen points of the multi-stage class at tt_025C_1v80 and ss_125C_1v60 cover it. ``tests/test_drive.py`` ``test_inverter_levels_follow_input`` holds the 20 mV rule on aldric__inv_2, and the rule is not held on aldric__buf_16, whose solved levels the calculator does not use.
   * - 15
     - sky130_fd_sc_hd__ebufn_2 at index_2 = 3.2537 fF. The sign-off decks load the whole index while the entry is computed at 0.5 fF external, and the command's help reads as refusing a 'tool:' row over a missed delay in kind models.
     - high
     - An earlier probe found a 'tool:' row accepted over an arcs item in kind models. The first three-state landing repeats that probe and the OpenSTA index probe, and settles the convention again if either has changed (ALDRIC architecture, section 13).
     - Not built, because no three-state cell exists (``plan:cell:aldric__ebufn_4``, ``plan:cell:sky130_fd_sc_hd__ebufn_2``). The two probes are a run whose output goes in that landing's closing note.
   * - 16
     - CI on two cores. internal_power and three_state_disable taken from one transient per entry on the 12 by 12 timing axes add 6,200 to 10,700 uncounted runs, and the AC grids had no bound.
     - high
     - Power and disable tables get four by four templates in the cell's capture run, the AC grid spans -0.2 V to VDD + 0.2 V at 100 mV, and each stage prints its run count and is timed on two cores by the landing that adds it (ALDRIC architecture, sections 3.3, 7 and 13).
     - ``.ci/run`` prints each stage's wall time, and ``aldric characterise`` prints the ngspice analyses that its sessions plan (1,080 AC runs and one drive sweep per arc at 1.80 V). The AC grid spans -0.2 V to VDD + 0.2 V at 100 mV (``aldric/capture.py`` ``ac_blocks``). The power and disable templates are not built (``plan:liberty:internal_power``, ``plan:arc_class:tri-state``).
   * - 17
     - aldric__inv_2 at 1500 ps with equal fixture voltages. A device-off rule at 1e-3 of the fixture conductance logs a fallback on every edge, misses a singular pair while both devices conduct, and holds g_pd flat while V(A) moves 0.3 V.
     - medium
     - Conditioning uses the column-scaled condition number over the conducting devices (limit 1e3), and an off device is recorded as a state, not as a fallback. The 20 mV test applies only where the device carries 1 % of VDD / (2 R_fix) (ALDRIC architecture, section 4.2).
     - The IBIS-view part has ``tests/test_model.py`` ``test_equal_fixture_voltages`` and ``test_condition_limit``. The drive view has ``tests/test_drive.py`` ``test_equal_fixture_voltages_fall_back`` (10 ps and 1500 ps), ``test_condition_limit``, ``test_off_device_counted_without_fallback``, ``test_off_limit`` and ``test_inverter_levels_follow_input`` (the 20 mV test).
   * - 18
     - aldric__buf_16 gate sweep with A = 0. The pre-driver's current into the forcing source is counted in Ipu, about 0.45 mA at full drive where the real pullup carries nothing.
     - medium
     - The probe copy gives each stage that drives a forced net its own supply sources (ALDRIC architecture, section 3.1).
     - ``aldric/probe.py`` writes the probe copy, and ``tests/test_probe.py`` holds it on the two-stage netlist ``tests/cases/two_stage_buffer.spice``: the family at full drive equals the output stage's I-V curves within 1 % for both parts, and ``test_shared_supply_counts_pre_driver`` shows the pre-driver current that a shared supply would count. ``tests/test_buffer.py`` ``test_probe_copy_exposes_gate_and_keeps_devices`` compares the device lines of the aldric__buf_16 probe copy with its schematic.

4. Findings on the three-state index and internal power
-------------------------------------------------------

The two findings on the three-state index and on internal power are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered here by
   * - 19
     - The index_2 axis starts at 0.5 fF for every table, while three-state tables are simulated at the index minus the off-state C_comp. A tri-state output with 2.754 fF off-state capacitance would need -2.254 fF in its first column.
     - high
     - A three-state table's index_2 starts at 0.5 fF plus the off-state C_comp, and its max_capacitance is the external limit plus the same value. A negative external load is refused (ALDRIC architecture, section 5.1).
     - ``tests/test_calculator.py`` ``test_lumped_delay_refused`` refuses a -1 fF load, and ``tests/test_cli.py`` ``test_parse_load_refused`` refuses loads of 0 fF and -3 fF. The table rule is not built, because no three-state cell exists (``plan:liberty:three_state_index``).
   * - 20
     - Internal power had no definition and no check. A writer that integrates the whole supply current counts the load's C VDD^2 a second time (0.324 pJ for 100 fF at 1.80 V).
     - high
     - Internal energy is the supply energy over the edge, less leakage over the same time and less 0.5 C VDD^2 of the total output capacitance (three-state pin capacitance included). Internal power and leakage each get a one-point independent check that catches a factor of 2 (ALDRIC architecture, section 7).
     - Not built, because no internal_power or leakage_power groups are written (``plan:liberty:internal_power``, ``plan:liberty:leakage_power``). The same one-point check exists for input capacitance in ``tests/test_figures.py`` ``test_input_capacitance_second_simulation``.


5. Findings against the internal-node, kit-baseline and budget change
--------------------------------------------------------------------

The plan's change for internal nodes, the kit baseline and the budget was reviewed by one reviewer who had the requirements and the changed plan. Its five findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered here by
   * - 21
     - The characterisation line of 16 min on two cores was 10.6 min for 40 edges, and the full library has 74 edges before power and disable templates, stack-node tables, extracted netlists and the routed block, which had no line.
     - high
     - A measured step rule for captures and direct runs, and a routed-block line in the budget.
     - The step rule of single-stage cells is built and held by ``tests/test_steprule.py`` ``test_fine_step_sample``. The two-core stage times are in the closing note of each landing, and the missed target stands in ``signoff/pending`` as ``miss:ci:two_core_target``.
   * - 22
     - aldric__inv_8 into a 30 kohm, 140 fF ladder at ss_125C_1v60 reaches 3.45 ns at the receiver, where OpenSTA extrapolates without a max_transition violation, so a rule that left points beyond default_max_transition unjudged would drop p009 and p019.
     - high
     - index_1 holds every capture slew from 2 ps to 4 ns, and only points beyond max_capacitance are left out of the lookup gate, listed with their error.
     - The Liberty lookup gate of ``aldric verify`` judges p009 and p019, and ``tests/test_verify.py`` ``test_beyond_max_capacitance`` holds the points beyond max_capacitance to a listed error.
   * - 23
     - An exact output-voltage table played back into aldric__inv_2 with 5 fF puts the receiver's output 7.1 ps to 9.5 ps late at 650 ps to 1500 ps, because the receiver input charges less before its threshold than over its swing.
     - medium
     - The playback check settles the receiver convention first.
     - Not built. It stands in ``signoff/pending`` as ``plan:check:playback`` and ``plan:liberty:output_voltage``.
   * - 24
     - A fine-step check held within 0.1 % allows 0.005 ps on a -4.77 ps entry and nothing near a zero crossing.
     - medium
     - The sample, with the entry nearest zero delay of every edge, is held within 0.1 % or 0.02 ps, whichever is larger.
     - ``tests/test_steprule.py`` ``test_sample_corners_and_nearest_zero``, ``test_compare_allowance`` and ``test_fine_step_sample``.
   * - 25
     - Kit corners left out with their libraries removed are never measured again, and a median computed by the project would judge what the sign-off command checks.
     - medium
     - CI runs the sign-off command's reference check on a variant with every kit corner and reads its report.
     - Not built, because no kit cell is characterised yet (``plan:cell:sky130_fd_sc_hd__ebufn_2``, ``plan:cell:sky130_fd_sc_hd__bufbuf_8``).


6. Findings against the step rule, the output sets and the slew axis
--------------------------------------------------------------------

The repairs of the direct-run step, the output sets, the limit corners and the signal stop were reviewed by one reviewer who had the requirements and the plan, and who worked cases against the code and the logs of the step-rule study. Its five findings are listed below, with what covers each one here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered here by
   * - 26
     - The step rule changed the V-t line of the capture deck, and the planted truncated-waveform patch still removed the old line. The sign-off command plants a fault with ``patch -p1 --batch --forward`` and cannot run the fault's check when a hunk fails, so the faults item could not pass.
     - high
     - Regenerate the patch against the new line, and dry-run every patch in the unit tests so that a change to a patched line fails there first.
     - ``tests/faults/truncated_waveform.patch`` was regenerated. ``tests/test_faults.py`` ``test_fault_applies`` dry-runs every patch under ``tests/faults``, and ``test_stale_fault_is_caught`` holds a stale hunk to a failure.
   * - 27
     - The kit library of three corners would count as a partial run against the four corners of the own library, and a second library installed as the set would remove ``build/lib/aldric``. The limit corners would also capture the kit cells at ss_125C_1v60, where the kit ships no table.
     - high
     - A set folder, a current link and a corner list per library.
     - Not built, because no kit cell is characterised yet. It stands in ``signoff/pending`` as ``plan:outputs:set_per_library``.
   * - 28
     - A capture at 4 ns takes an 8 ps step under the rule, and the fine-step sample reruns only the direct runs, so a shift of a written entry caused by the capture step is checked only by the table audit at 5 % or 2 ps.
     - medium
     - Capture the sampled slews twice, at the reference step and under the rule, and hold the crossing times of both fixture waveforms to the same allowance.
     - Not built. The table audit measures the written entries against direct runs at every sign-off corner. The missing capture sample stands in ``signoff/pending`` as ``plan:check:capture_step_sample``.
   * - 29
     - aldric__buf_16 keeps the reference step, and its direct runs took 871 s of the 2,041 s of the five reference sessions of the study, so the audit saves less than the probe of section 13 promised.
     - medium
     - Time ``.ci/run`` on two cores with the rule, end the first window of a direct run at the end of the input ramp, and run the longest sessions first.
     - The first window of a direct run now ends 200 ps after the input ramp (``aldric/verify.py`` ``direct_deck``), and ``verify.session_order`` starts the session of most expected time points first (``tests/test_verify.py`` ``test_session_order_longest_first``). The two-core stage times are in the closing note of the landing.
   * - 30
     - The sample is taken from the written tables, so an edge that ``signoff/pending`` leaves out (aldric__nand2_4 B to Y rise at ss_125C_1v60) is not sampled, and a test that checks only the set of cells still passes.
     - low
     - Take the sampled cells, arcs and edges from the library's cell list, and place a left-out edge on the axes of the written edge of its arc.
     - The sample takes every cell, arc and edge of the library's cell list, and an edge that the library leaves out is sampled on the delays that the calculator gives on its model over the axes of its cell's written tables (``aldric/steprule.py`` ``sample``). ``tests/test_steprule.py`` ``test_sample_holds_left_out_edge`` holds aldric__nand2_4 B to Y in the sample, and ``test_fine_step_sample`` runs the sample, left-out edges included, at tt_025C_1v80 and ss_125C_1v60.

The slew axis was then reviewed by one more reviewer, who had the requirement of the axis, the plan and the measurement that led to the capture slews 2200 and 3000 ps (16 capture slews, all of them in index_1), and who ran the calculator on the installed models. With sixteen slews the reviewer found the worst lookup miss between 1500 ps and 4 ns at 0.60 of the bound, against 4.48 with fourteen. Its five findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered here by
   * - 31
     - The only lumped unseen points above 1500 ps were p009 and p019 (aldric__inv_2 at 2600 ps into 12.6 fF), so the last intervals of index_1 were not judged for the other cells, including aldric__nand2_4 A to Y fall, whose delay into 12.6 fF crosses zero between 3000 ps and 4 ns.
     - medium
     - Add lumped unseen points per class at tt_025C_1v80 and ss_125C_1v60 near 1850 ps and 3500 ps, at loads near 3 and 12.6 fF.
     - ``tests/cases/unseen_points.toml`` gains p189 to p200, one point per cell and corner at 1850 or 3750 ps into 3.3 or 12.9 fF, chosen before the sixteen-slew models were run (the 3750 ps points were at 3500 ps until 3500 ps became a capture slew). The Liberty lookup gate judges them.
   * - 32
     - The load-axis refinement measures its residue at slew and load centres. With sixteen slews a residue along the slew axis (1.21 ps on aldric__inv_2 cell_fall near 3500 ps and 12.6 fF, 2.4 times the grid rule) still drives every table to the 12-point cap, and the residue is printed but not judged against the 5 % or 2 ps bound.
     - medium
     - Judge the load rule at the index_1 rows by load centres, and the slew residue at slew centres by the index_2 columns against the bound.
     - The load rule is judged on the index_1 rows halfway between loads, a load point is added in the interval where a bilinear lookup halfway in both axes comes nearest the 5 % or 2 ps bound, and the residue halfway between index_1 rows is measured at every load of the final axis and held to that bound, so a characterisation that misses it fails (``aldric/liberty.py`` ``refine_load_axis``, ``aldric/characterise.py`` ``slew_residue_check``). ``tests/test_liberty.py`` ``test_grid_slew_residue_leaves_load_axis_alone`` keeps a table curved only in slew at 7 loads, ``test_grid_slew_residue_by_hand`` holds the residue of a quadratic to its analytic chord residue in both table orders, ``test_grid_split_by_bound`` splits the interval that the bound ranks first where the grid rule ranks another, and ``test_slew_residue_check`` refuses a ratio just past 1 and a missing one. The characterisation summary gives both residues per table.
   * - 33
     - The audit region grows from 3,341 to 4,041 direct runs and by about 38 % in time points with the two slews, and a capture of aldric__buf_16 at 3000 ps runs at the reference step.
     - medium
     - Time ``.ci/run`` on two cores in this landing.
     - The two-core stage times are in the closing note of the landing.
   * - 34
     - A model captured at fourteen slews was served under the sixteen-slew code without a refusal, because neither the schema nor the hashes covered the capture slews.
     - low
     - Refuse a model whose capture settings differ from the current ones.
     - The model hashes hold the capture slews and the step rule (``aldric/model.py`` ``capture_hash``), and ``tests/test_model.py`` ``test_model_of_other_capture_slews_is_stale`` refuses a model of the fourteen slews.
   * - 35
     - The plan still gives fourteen capture slews, and the slew interpolation test of section 4.4 checks only 150 ps, not the slow intervals where delays cross zero.
     - low
     - Update the plan to the capture slews in use and add a case in the slowest interval held to 1 % or 0.5 ps.
     - The plan now gives the seventeen capture slews. The sign-off command's arcs check found a lookup 2.03 ps off at 3500 ps, so 3500 ps became a capture slew, and the slowest interval runs from 3500 ps to 4 ns. ``tests/test_slew_capture.py`` ``test_interpolated_slow_slew_matches_capture`` captures aldric__nand2_4 at 3500 ps, 3750 ps and 4 ns at tt_025C_1v80 and holds the model interpolated at 3750 ps to the direct capture within 1 % or 0.5 ps, on both edges into 1 fF and 12.6 fF, where the falling delay crosses zero. The unseen points p190, p191, p194, p196, p197 and p200 judge the calculator at 3750 ps against direct runs.


7. Findings against the cost change
-----------------------------------

The plan's change after run c2a44575d61e (seventeen capture slews, the compiled kernel, the load axis of up to 20 points, the residue-centre audit, split pin and far-end runs, a step rule for multi-stage cells, a measured AC grid and shared test fixtures) was reviewed by one reviewer who had the requirements and the plan. Its five findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered here by
   * - 36
     - aldric__buf_16 A to X at ss_125C_1v60, 4000 ps into 0.5 fF. A step from the larger of the input slew and the output transition would be 8 ps, with 3 to 6 points across a 22.7 ps output edge, and a step taken from the model under audit makes the reference depend on what it judges.
     - high
     - The step of a multi-stage cell comes from the output stage's edge as ngspice recorded it in the fixture captures, or from a tighter trtol under a larger maximum step, chosen by measurement, and no direct run takes its step from the model under audit. aldric__buf_16 keeps 0.5 ps until then.
     - aldric__buf_16 keeps the 0.5 ps reference step in its captures and direct runs (``tests/test_steprule.py`` ``test_max_step``). The measured rule is not built and stands in ``signoff/pending`` as ``plan:steprule:multi_stage``, for the capture and direct-run cost issue.
   * - 37
     - The two-core budget of the whole library with the three cost changes comes to about 57 min, with 3 min of margin before templates, stack nodes and extraction.
     - high
     - The budget is measured again once the changes land, and a shortfall changes the plan by review, never by reducing a check's coverage.
     - The two-core stage times of each landing are in its closing note, and the missed target stands in ``signoff/pending`` as ``miss:ci:two_core_target``.
   * - 38
     - numba for the one-off ``aldric delay`` costs 1.07 s for a whole process with a warm cache and 8.5 s of compilation with an empty one, and a cache folder that cannot be written fails at decoration.
     - medium
     - The kernel is written in Cython and compiled by the install step.
     - The kernel is compiled from ``aldric/_kernel.pyx`` by ``scripts/install.sh`` with the package, with the interpreter's flags, ``-ffp-contract=off`` and ``-fno-fast-math``, and a missing or stale kernel stops the calculator with exit status 2 (``tests/test_kernel.py`` ``test_delay_stops_without_a_current_kernel``). The one-off ``aldric delay`` measured by ``aldric bench`` is given in the README's status.
   * - 39
     - A slew residue of 2 % to 3 % between 282 ps and 651 ps on aldric__inv_8 lies above the grid rule and below 5 %, so the table is written, and with the model's own error a lookup there can reach 5.1 % to 5.8 %, which a residue cannot see.
     - medium
     - The audit runs, per table, the Liberty lookup at the cell centre of the worst load residue and of the worst slew residue against direct ngspice, and a table that misses there leaves the library.
     - The characterisation records the worst load and slew residue of every written table in its set, and ``aldric audit`` looks the written table up at the centre of each grid cell beside them, and at the worst residue halfway in both axes, and runs ngspice there, under the audit's gate (``tests/test_audit.py`` ``test_residue_lookups_by_hand``, ``test_residue_centre_miss_fails_the_gate``, ``test_missing_residue_file_fails``). A slew residue is cut only by a capture slew added for every cell.
   * - 40
     - An AC grid thinned by a measurement on the schematic cells would serve aldric__ebufn_4, the kit's extracted cells and the extracted own cells, where no full grid was ever compared.
     - low
     - The thinned grid is keyed to the netlist's hash in the model file, and a netlist without a measurement runs the full grid.
     - Not built. Every cell runs the full AC grid, and the thinned grid stands in ``signoff/pending`` as ``plan:ccomp:ac_grid_thinning``, for the capture and direct-run cost issue.


8. Findings against the repairs of the direct runs, the load axis and the identity cases
----------------------------------------------------------------------------------------

The repairs that left the plan's words (the split rule of the far-end runs, an edge left out on its index_1-row residue as well as halfway in both axes, the residue centres and their file, identity cases on the models of the run's own set, and the step-rule sample of a left-out edge) were reviewed by one reviewer who had the requirements and the plan and worked cases against the code. The reviewer found the far-end step floor sound (the 20 % to 80 % time of a ladder's far end is at least 0.568 of its time constant, and a receiver only raises it), a split far end of aldric__inv_8 into rc:50,10k,100f at tt_025C_1v80 within 0.01 of the allowance of one run at the reference step, and the sample positions taken from a model harmless, because the figures compared are ngspice at two steps. Its five findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered here by
   * - 41
     - The identity figures pass through LAPACK (``np.linalg.inv`` in the calculator's wire elimination and ``np.linalg.svd`` in the conditioning of the solve). With the OpenBLAS kernels of an AVX2-only processor in place of the AVX-512 ones, 105 delays, 124 slews and 160 waveform digests of the tt_025C_1v80 cases moved by up to 3.5e-13 relative, so a before-file made on one processor fails on another. A landing that moves the captures must also regenerate the file, so it no longer holds the solve across such a landing.
     - high
     - Take LAPACK out of the bit-exact path, and until then name the machine in the before-file.
     - Each before-file names its processor and OpenBLAS core setting, one per processor in ``tests/cases/identity/``, and the identity stage compares with the one of its own processor and fails where there is none (``tests/test_identity.py`` ``test_before_file_of_another_processor_fails``, ``test_before_file_without_machine_fails``, ``test_before_file_not_one_of_this_machine_fails``, ``test_folder_without_this_machine_fails``). The compiled kernel calls no LAPACK; the solve's condition numbers still do, which stands in ``signoff/pending`` as ``miss:identity:lapack_kernels``.
   * - 42
     - The model hashes cover every deck under ``decks/``, so a change of a direct-run deck alone (``direct.ctl`` and ``direct_node.ctl`` in this repair) refuses every model as stale, forces a whole characterisation and changes every model digest of the identity cases.
     - medium
     - Hash only the decks that the captures use.
     - Not built. It stands in ``signoff/pending`` as ``miss:model:verification_decks_hashed``.
   * - 43
     - aldric__inv_8 A to Y cell_fall at tt_025C_1v80 on 20 loads: 22 of 304 cell centres lie at 0.5 of the bound or more, all of one sign, and the worst centre residue (2600 ps, 298.2 fF, 0.62) was not among the centres beside the worst load and slew residues. A model error of -2.5 %, inside the 3 % target, would put the lookup at (1245 ps, 16.1 fF) near 5 %, where no audit entry runs.
     - medium
     - Audit the worst residue halfway in both axes as well, and rank every centre by its residue plus the measured errors of its audited corner entries, running ngspice at the worst of each table.
     - ``aldric audit`` also looks up the worst residue halfway in both axes of every table (``tests/test_audit.py`` ``test_residue_lookups_by_hand``, ``tests/test_liberty.py`` ``test_residue_centres``). The ranking by measured corner errors is not built and stands in ``signoff/pending`` as ``miss:audit:centres_not_ranked_by_error``.
   * - 44
     - A table with a slew kink at light load and a knee near 300 fF on the 4 ns row: the split goes where a lookup halfway in both axes comes nearest the bound, so all 13 added points land below 2 fF, and the knee is left at 1.15 of the bound on its row, so the edge leaves the library, where splits by the grid rule alone converge at 13 points.
     - low
     - Choose the interval by the larger of its row and centre ratios against the bound, and split only intervals whose row residue still fails the grid rule.
     - ``tests/test_liberty.py`` ``test_kink_and_knee_keeps_its_edge`` is a listed miss (``miss:liberty:split_spent_on_slew_kink``), beside ``test_grid_rule_alone_meets_kink_and_knee``. On the written aldric__inv_8 table at tt_025C_1v80 the present choice ends better than the grid rule alone (0.62 of the bound against 0.71).
   * - 45
     - The split looks only at the time constant against twice the pin's window: aldric__buf_16 at 4 ns into rc:20,5k,2.7p runs unsplit for 135,400 steps of 0.5 ps, where rc:20,5k,2.8p splits into about 5,400 steps, and no unseen point splits. The fine-step sample holds lumped loads only, so no run at every landing holds the far-end step.
     - low
     - Split wherever the far-end step exceeds the pin step, and add a pi point and a ladder point to the fine-step sample.
     - Not built. It stands in ``signoff/pending`` as ``miss:steprule:far_run_not_sampled``. ``tests/test_direct.py`` ``test_pin_into_far_load_matches_lumped_pin`` holds one split far end to ln 2 of its time constant within 1 %.

