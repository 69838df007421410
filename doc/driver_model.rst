ALDRIC driver model
===================

1. Design
---------

A cell output is modelled in two views of the same captures. Both are solved from a pair of V-t waveforms captured with a fixture resistor R_fix to VGND and to VPWR, with no fixture capacitor, and every current is taken out of the cell at the output pin.

The drive view writes the Liberty tables and answers ``aldric delay``. It holds the pin current as a family over the gate voltage g of the output stage and the pin voltage V, split into the part delivered by VPWR and VPB (Ipu) and the part delivered by VGND and VNB (Ipd), and solves at every time point the gate levels g_pu(t) and g_pd(t) of the two devices from

    Ipu(g_pu, V) + Ipd(g_pd, V) + C_m(g, V) dg/dt = C_out(g, V) dV/dt + (V - V_fix) / R_fix

for both fixtures. g in the coupling term C_m dg/dt and in the pin capacitance C_out is the recorded input waveform and never the solved levels. Both capacitances come from AC tables on the bias grid, so a partly switched output stage under a slow input is described as it is.

The IBIS view (``--view ibis``) scales the full-drive I-V curves by two switching coefficients Ku(t) and Kd(t) and uses one die capacitance C_comp, so the driver supplies Ku Ipu(V) + Kd Ipd(V), and a static high output solves to Ku = 1, Kd = 0. It is what an IBIS file carries, and its error is reported beside the drive view's as a score.

2. Capture settings
-------------------

The settings below are used for every cell and corner. They are held in aldric/capture.py.

=====================  ===========================================================
Quantity               Value
=====================  ===========================================================
Input stimulus         straight ramp, 20 % to 80 % slew, t = 0 at the 50 % crossing
Capture slews          2, 10, 23, 35, 53, 80, 122, 185, 282, 430, 651, 990, 1500,
                       2200, 3000, 3500 and 4000 ps
Liberty index_1        every capture slew
R_fix                  VDD / 2 over the smaller current at VDD / 2, rounded to 1 ohm
Time step              at most slew / 500 or the reference step (0.5 ps or slew / 50,
                       whichever is smaller), whichever is larger, and the reference
                       step alone for a multi-stage cell
Settling               last 10 % of the window within 1 mV, final value within 5 mV
                       of the DC solution, up to 6 doublings of the window
I-V sweep              -VDD to 2 VDD in 10 mV steps
ngspice                one thread, started with -n so that no .spiceinit is read
C_comp                 ramp method at 1 V/ns, mean over 0 to VDD, rule "once"
Drive sweep            gate -0.5 V to VDD + 0.5 V in 50 mV steps by pin -VDD to
                       2 VDD in 10 mV steps, supply currents kept apart
AC tables              1 mV at 10 MHz, 100 MHz and 1 GHz, gate by pin from -0.2 V to
                       VDD + 0.2 V in 100 mV steps, source on the pin (C_out) and on
                       the gate (C_m), tables at 100 MHz
AC die capacitance     pin source at 0.1 VDD steps in the static states, mean at
                       100 MHz within 10 % of the ramp value or reported
Multi-stage gate       output-stage gate net a port of a probe copy, open through
                       1 Tohm for I-V and V-t (recorded in every waveform), forced
                       through 1 milliohm for the drive sweep and AC runs, and
                       swept against the input in 10 mV steps for the first stage;
                       gate currents of the pin, gate and input AC sources give
                       C_gd, C_gg and C_ag
Input capacitance      charge over one swing at a 53 ps input slew
=====================  ===========================================================

The Liberty index_1 axis holds every capture slew, so every slew of an ordinary path lies inside the table and no table entry carries slew interpolation. default_max_transition stays 1.5 ns. The slews 2200, 3000 and 3500 ps are captured because linear interpolation in slew between 1500 ps and 4 ns alone misses the calculator by up to 4.48 times the 5 % or 2 ps bound (aldric__nand2_4 A to Y fall at tt_025C_1v80 into 12.6 fF), where the rows at 2200 and 3000 ps bring it to 0.55 or less over aldric__inv_2, aldric__nand2_4 and aldric__inv_8 at 0.5 to 60 fF (``scripts/slew_axis.py`` on the models of run commit 71792b438765, 'aldric characterise --quiet'). The row at 3500 ps followed from the sign-off command's arcs check on the library of run commit dd0fb9a7cbd7, which found aldric__inv_2 A to Y cell_fall at tt_025C_1v80 looked up at 8.876 ps between its grid points (3500 ps, 10.59 fF) where ngspice gave 10.91 ps, 2.03 ps off against 2 ps allowed. The load axis of a table starts at 7 points from 0.5 fF to max_capacitance and gains points, at most 20 in all, until linear interpolation in load meets 1 % or 0.5 ps on every index_1 row. Each new point goes into the interval where a bilinear lookup halfway between two index_1 rows and two loads comes nearest the 5 % or 2 ps bound, because the cap is reached in most tables once index_1 reaches 4 ns. The residue halfway between neighbouring index_1 rows, at every load of the table, is held to the same bound, and a characterisation fails when a table misses it.

A table whose bilinear lookup still misses the 5 % or 2 ps bound at its final load points, halfway in both axes or on an index_1 row halfway between two loads, is not written, and the characterisation report gives the left:arc row of its edge and corner with the residue. An edge whose table also misses between index_1 rows is not left out this way, because the characterisation fails on it as above. The characterisation records, for every written table, its worst load residue (on an index_1 row, halfway between two loads) and its worst slew residue (on an index_2 column, halfway between two index_1 rows), both against the bound, in reports/table_residues.json of its output set, with its worst residue halfway in both axes. The cell centre of a residue is the centre of every grid cell whose edge holds it, which gives two cells, or one where the residue lies on the first or last row or column. The table audit looks the written table up at each of these centres, and at the worst residue halfway in both axes, which is itself a cell centre, and runs ngspice at the same slew into the same lumped load.

The maximum time step of the captures and of the direct runs follows a rule fixed by measurement. The reference step is 0.5 ps, or slew / 50 for a faster ramp. The rule takes slew / 500 where that is larger, and keeps the reference step for a multi-stage cell, whose output stage switches at its own rate however slow the input. The study behind the rule (``scripts/step_rule.py --corners tt_025C_1v80 --divisors 50,100,150,200,300``, on the library of run commit 73fea3d01baf) ran the table-audit entries of tt_025C_1v80 and both ends of the capture range, 750 points, at the reference step and under slew / N for every cell. The last two rows ran the same points under the rule with a floor on the step of the window over 20000 and over 5000 points, which the direct runs no longer take, and were compared with the same reference run. The results are given below against the allowance of 0.1 % or 0.02 ps, whichever is larger.

========================  ===========  =====================================================
Rule                      Time points  Worst figure against the reference, share of allowance
========================  ===========  =====================================================
reference                 4,733,738
slew / 150, every cell    1,044,265    52.1 (aldric__buf_16 rise slew, 4 ns into 0.5 fF)
slew / 300, every cell    1,360,505    10.0 (aldric__buf_16 rise slew, 4 ns into 0.5 fF)
slew / 500, reference     2,251,926    0.67 (aldric__nand2_4 B to Y fall delay, 1500 ps
step for aldric__buf_16,               into 0.5 fF)
window over 20000
as above, window over     1,644,155    0.67 (the same entry), 0.22 on aldric__buf_16
5000
========================  ===========  =====================================================

The fine-step sample of ``tests/test_steprule.py`` holds the rule to the same allowance at every run, at tt_025C_1v80 and ss_125C_1v60: every cell, arc and edge of the library's cell list at the fastest and slowest slew into the lightest and heaviest load, and the entry nearest zero delay. An edge that the library leaves out is sampled on the delays that the calculator gives on its model over the axes of its cell's written tables.

A direct run keeps the rule's step however far its window grows. The window ends 200 ps after the input ramp, and five time constants of the wire later for a far end, and it doubles up to 16 times until the node that it waits for lies within 1 % of VDD of its final level. Where the wire's time constant R (C_wire + C_receiver) exceeds twice the pin's own window (20 ps, the ramp and 200 ps), the pin and the far end are measured in separate runs. The pin run waits for the pin at the rule's step. The far-end run takes the rule's step for an edge of half the wire's time constant, which the far end of no ladder undercuts (1.39 time constants for a pi load and 0.57 for a long ladder without a receiver), so neither figure rests on a step chosen for the other node and neither step comes from the model under test. With a floor of the window over 5000 on its step, the pin of aldric__buf_16 falling from a 2 ps input into pi 1 fF, 1 Mohm, 1 pF at ss_125C_1v60 gave a slew of 31.52 ps, where the same pin into 1 fF alone gives 22.67 ps. Measured apart, it gives 22.69 ps at 0.04 ps steps, while its far end takes 1 ns steps. From one to fifty pin windows of time constant (aldric__buf_16 and aldric__inv_8 into pi loads and a ladder), the far-end figures of a separate run agree with those of one run at the pin's step within 0.10 of the allowance.

Every window stops a whole number of steps after the input ramp's last corner. ngspice restarts its steps there at a tenth of the maximum and doubles them, so in a quiet tail its points lie one and a half steps after the corner and whole steps on, and a stop among them (aldric__nand2_4 B to Y falling from 12 ps into rc:9,350,120f,4f at ss_125C_1v60, 457 ps at 0.24 ps steps) was missed by the rounding of some 1,900 summed steps, which left a last step of 1e-23 s that ended the run with 'Timestep too small'.

3. Drive solve
--------------

Each point is a 2 x 2 system in g_pu and g_pd, solved by Newton iteration from the input waveform. A device whose current stays below 1e-3 of VDD / (2 R_fix) in both rows at a point is off there. It keeps its level, is counted as a state of the edge, and the other device is fitted to both rows. A switching device whose row still leaves a current above that limit after Newton (a turn-on from a zero slope) is found by bisection on its own row, and Newton then runs again. Conditioning is judged by the column-scaled condition number over the devices that conduct, with the limit 1e3. An edge above it falls back to the single waveform in which the switching device's current spans the wider range, and every fallback is logged and counted.

A multi-stage cell is driven differently in the calculator, because the gate net of its output stage follows the load through the output stage's gate-drain capacitance, so a record from the fixture captures does not hold into other loads. The gate net is a second node, charged by the first stage's current I1(A, g), taken from a sweep of the input A against the forced gate net, and by the input coupling C_ag(A, g) dA/dt:

    C_gg(g, V) dg/dt - C_gd(g, V) dV/dt = I1(A, g) + C_ag(A, g) dA/dt

The pin takes Ipu(g, V) + Ipd(g, V) + C_m(g, V) dg/dt at C_out(g, V). C_gd (the gate current of a pin source) and C_m (the pin current of a gate source) are measured apart, because the device charges are not reciprocal. Both nodes are solved by one Newton iteration per step with the wire nodes eliminated.

The C_out and C_m tables hold their edge values beyond the bias grid, because a fast input into a light load throws the pin further past the rail than the grid's 0.2 V. The family itself refuses a gate or pin voltage outside its sweep.

4. Slew interpolation
---------------------

Between two capture slews, the times at which a coefficient or a drive level reaches 2 %, 5 %, 10 % to 90 % in steps of 5 %, 95 % and 98 % of its swing are interpolated linearly in slew. Between those times the curve keeps its shape as a fraction of each interval, and the two curves are blended in proportion to their local time stretch. A plain blend of values would count the Miller kick, whose height goes as 1 / slew, at the wrong height. The stretch-weighted blend keeps its area, and tests/test_slew_capture.py holds the interpolated model within 1 % of a direct capture at 150 ps on aldric__inv_2, and within 1 % or 0.5 ps at 3750 ps, in the last capture interval, on aldric__nand2_4 A to Y, whose falling delay into 12.6 fF crosses zero there.

5. Model file
-------------

One JSON file per cell and corner is written under build/models/CORNER/. Its schema version is 2. A file of another version, with a missing field, or whose hashes differ from the current netlist, device model section or deck templates is refused.

==================  ==============================================================
Field               Contents
==================  ==============================================================
schema, run         schema version and run identifier
view, hashes        netlist view (schematic) and SHA-256 of netlist, models, decks
ccomp               rule, method, value and the ramp curves of both states
input_capacitance   rise and fall capacitance of each input
arcs                per arc: R_fix, I-V curves, drive family, C_out and C_m tables
                    with their frequency spread, and per edge the coefficient and
                    drive-level curves and the input waveform of every capture slew
                    on a uniform grid
ccomp               also the AC curves of both states at the three frequencies
fallbacks           single-waveform fallbacks of the IBIS view, with the worst
                    condition number
drive_fallbacks     single-waveform fallbacks of the drive view, likewise
excursions          coefficients outside -0.05 to 1.05, which are kept unclipped
==================  ==============================================================

6. Calculator
-------------

The calculator integrates either view into a linear RC network with the trapezoidal rule, through one driver interface (the pin current and its slope in V at a time and voltage, and the pin capacitance). The pin node holds C_comp and the near capacitance of the load, the drive view adds C_out - C_comp as the trapezoidal companion current of a capacitor, and the wire nodes follow the load specification below, which the command line and tests/cases/unseen_points.toml share.

=========================  ==================================================================
Specification              Network
=========================  ==================================================================
c:C (or C alone)           one capacitor at the pin
pi:C_NEAR,R,C_FAR          C_NEAR at the pin, R in series, C_FAR at the far node
rc:N,R,C[,C_RECEIVER]      N segments of R / N in series, each with C / N at its far node,
                           and C_RECEIVER at the last node
=========================  ==================================================================

Capacitances carry a unit (f, p, n, u or m), and resistances are in ohms with an optional k or meg. A whole load lies above 0 and at most 100 pF, R above 0 and at most 1 Mohm, and a ladder has 1 to 200 segments. A step is linear in the wire nodes, so they are eliminated through the inverse of C / h + G / 2, which is kept per step size, and Newton iteration runs on the pin voltage and the view's internal nodes alone. A batch of loads of one arc, edge and slew shares one time grid, and the step is the smallest that any load asks for, while each load iterates Newton until its own step falls below 0.1 uV. Delay and slew are measured at the pin and at the far end, by cubic Hermite interpolation of the recorded points. The Liberty tables are written the same way, one batch of loads per slew and edge, and every slew and edge of one evaluation of the grid rule goes to the kernel in one call.

The stepping loop, the wire elimination, the table lookups, the blending of the driver curves between capture slews, the IBIS view's static point and the measurement run in one compiled kernel (aldric/_kernel.pyx, Cython, compiled by scripts/install.sh with the package). The kernel reads arrays alone. A view describes itself to the kernel as tables on uniform grids, time curves, the input ramp and a list of terms, each of which adds sign x (T(x, y) - shift) x m to the current balance of one node.

=======================  ===================================================================
Part of a term           Choices
=======================  ===================================================================
node                     0 (the pin, whose terms sum to the current into the load) or an
                         internal node 1 to 7 (whose terms sum to zero)
x, y                     a node voltage, a time curve, the input ramp, or none for the row
                         axis of a one-row table
T                        a table with its lookup rule: refused past the edge slack, held at
                         the edge within it, or held at the edge beyond the grid
m                        one, a time curve, the input ramp's slope, or the trapezoidal
                         companion slope 2 (x - x_before) / h - slope_before of a node
Jacobian                 whether the table's own slopes enter Newton's Jacobian
=======================  ===================================================================

The IBIS view is two terms, Ku(t) Ipu(V) and Kd(t) Ipd(V). The drive view of a single-stage cell is four, the pullup and pulldown families at the solved levels, C_m dA/dt, and -(C_out - C_comp) dV/dt. The gate net of aldric__buf_16 is internal node 1, with I1(A, g), C_ag dA/dt, -C_gg dg/dt and C_gd dV/dt, and the pin carries C_m dg/dt. A stack node takes the same form. The capacitance terms leave their table slopes out of the Jacobian, as the earlier loop did, and a Newton step that does not converge or a local error over 0.1 mV halves the step for the whole batch. A view with more than one internal node solves its Newton step by Gauss-Jordan elimination with partial pivoting, as the wire elimination inverts C / h + G / 2, and a linear chain of one to three internal nodes is held to an implicit solver within 0.5 % (tests/test_kernel.py). NaN, infinite and negative inputs are refused before the kernel runs, and a kernel missing or built from another source stops every verb with exit status 2.

The kernel replaced a pure-Python loop. Before that loop was removed, both computed every delay, slew, table entry and transition limit of the identity cases and every figure of the unseen points on the models of run commit 120f8940e9a1. The pure-Python figures came from the tree of commit 9a98549 with scripts/kernel_agreement.py copied in, the kernel's from the tree that holds it. tests/cases/identity_python/intel_xeon_2_00ghz.json (first written as tests/cases/identity_python.json) was written again the same way on the models of run 47b4e1f169b4, whose figures equal those of run 120f8940e9a1, with the two session-clock decks of that run copied into the tree as well, so that it accepts their deck hashes, and its figures equal the first writing's. The largest relative difference was 3.0e-12 over 1,364 unseen-point figures (p052, drive view, far-end delay) and 1.0e-7 over 3,041 identity figures (an entry of the cell_fall table of aldric__inv_2 at tt_025C_1v80), against 1e-6. The differences below 1e-11 come from rounding, and the larger ones from the per-load Newton stop, which leaves a load's last iterate within 0.1 uV where the earlier loop iterated every load until the slowest converged. The models of a set differ between processors (every model digest of the identity cases differed between an Intel Xeon and an AMD EPYC), and the solve's condition numbers are the only model figures that pass through LAPACK, so tests/cases/identity_python/ holds one file of pure-Python figures per processor, each with the digests of the models that it was written from, and the identity stage holds the kernel within 1e-6 to the file of the same models and fails where there is none. tests/cases/identity_python/amd_epyc.json was written the same way, on an AMD EPYC, from the models of run c53c7c4e2295 ('aldric characterise --quiet' in a clean-clone .ci/run): its largest relative difference from the kernel was again 1.0e-7 over the 3,041 identity figures, at the same cell_fall entry. On the two processors the kernel gave every figure of the identity cases bit for bit equal, while the pure-Python loop, whose wire elimination called LAPACK, gave 468 of the 3,041 differently.

The direct ngspice runs of one cell, arc and corner share one deck and one session. The cell in the deck drives a capacitor at its pin, a ladder as long as the longest in the point list, and a receiver capacitor at the far node. The load of each point is set by alterparam, with a reset only where the load changes. Ladder segments beyond the point's count carry 1 milliohm and no capacitance, so the far node sits at the last used segment.

7. Known limits
---------------

The IBIS view misses the 5 % or 2 ps bound at input slews of 800 ps and more into loads of a few femtofarads, where the output follows the inverter's DC transfer curve during the input ramp and no pair of scale factors on the full-drive curves describes the partly switched devices. The drive view meets the bound there (run commit ab8075924841, 'aldric verify --report reports/unseen_points.md --summary reports/error_summary.md --separability reports/separability.md', reports/unseen_points.md). At a 10 ps slew the solved levels of a synthetic inverter miss its gate ramp by up to 10 mV next to the ramp corners, because the slopes come from the 0.2 ps common grid, and that case stands in signoff/pending as a listed miss.

The solved levels of a multi-stage cell are kept in the model but not used by the calculator, and the 20 mV rule of the levels is held only on the inverters. The AC die capacitance of aldric__buf_16 lies 24 % to 31 % below its ramp value, because the ramp runs with the first stage driving the gate net while the AC tables hold it forced, and that finding stands in signoff/pending. The edges of aldric__nand2_4 from B miss the bound at fast inputs and, rising, at the ss corners, and README section 4 lists which are left out of the library. The cause is not settled. The node between the two series nfets is a candidate, because the family holds it at its DC level.

The input capacitance is the charge over the whole swing, more than a driving stage sees before its 50 % point, so a stage that drives the input of aldric__inv_8 or aldric__buf_16 is timed slow, and a one-cell path into such an input misses the 10 % path bound.
