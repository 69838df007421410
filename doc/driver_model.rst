ALDRIC driver model
===================

1. Design
---------

A cell output is modelled by its pullup and pulldown I-V curves, two switching coefficients Ku(t) and Kd(t), and one die capacitance C_comp. Both curves are current out of the cell at the output pin, so the driver supplies Ku Ipu(V) + Kd Ipd(V), and a static high output solves to Ku = 1, Kd = 0. The coefficients are solved from a pair of V-t waveforms captured with a fixture resistor R_fix to VGND and to VPWR, with no fixture capacitor.

2. Capture settings
-------------------

The settings below are used for every cell and corner. They are held in aldric/capture.py.

=====================  ===========================================================
Quantity               Value
=====================  ===========================================================
Input stimulus         straight ramp, 20 % to 80 % slew, t = 0 at the 50 % crossing
Capture slews          2 ps, the 12 Liberty index_1 values, 4 ns
Liberty index_1        10, 23, 35, 53, 80, 122, 185, 282, 430, 651, 990, 1500 ps
R_fix                  VDD / 2 over the smaller current at VDD / 2, rounded to 1 ohm
Time step              at most 0.5 ps or slew / 50, whichever is smaller
Settling               last 10 % of the window within 1 mV, final value within 5 mV
                       of the DC solution, up to 6 doublings of the window
I-V sweep              -VDD to 2 VDD in 10 mV steps
ngspice                one thread, started with -n so that no .spiceinit is read
C_comp                 ramp method at 1 V/ns, mean over 0 to VDD, rule "once"
Input capacitance      charge over one swing at a 53 ps input slew
=====================  ===========================================================

The Liberty index_1 axis holds 12 capture slews instead of the kit's seven, so that bilinear interpolation between neighbouring slews stays inside the bound at the unseen points. Every Liberty slew is a capture slew, so no table entry carries slew interpolation.

3. Slew interpolation
---------------------

Between two capture slews, the times at which a coefficient reaches 2 %, 5 %, 10 % to 90 % in steps of 5 %, 95 % and 98 % of its swing are interpolated linearly in slew. Between those times the curve keeps its shape as a fraction of each interval, and the two curves are blended in proportion to their local time stretch. A plain blend of values would count the Miller kick, whose height goes as 1 / slew, at the wrong height. The stretch-weighted blend keeps its area, and tests/test_slew_capture.py holds the interpolated model within 1 % of a direct capture at 150 ps.

4. Model file
-------------

One JSON file per cell and corner is written under build/models/CORNER/. Its schema version is 1. A file of another version, with a missing field, or whose hashes differ from the current netlist, device model section or deck templates is refused.

==================  ==============================================================
Field               Contents
==================  ==============================================================
schema, run         schema version and run identifier
view, hashes        netlist view (schematic) and SHA-256 of netlist, models, decks
ccomp               rule, method, value and the ramp curves of both states
input_capacitance   rise and fall capacitance of each input
arcs                per arc: R_fix, I-V curves, and per edge the coefficient curves
                    of every capture slew on a uniform grid
fallbacks           single-waveform fallbacks with the worst condition number
excursions          coefficients outside -0.05 to 1.05, which are kept unclipped
==================  ==============================================================

5. Calculator
-------------

The calculator integrates the driver into a linear RC network with the trapezoidal rule. The pin node holds C_comp and the near capacitance of the load, and the wire nodes follow the load specification below, which the command line and tests/cases/unseen_points.toml share.

=========================  ==================================================================
Specification              Network
=========================  ==================================================================
c:C (or C alone)           one capacitor at the pin
pi:C_NEAR,R,C_FAR          C_NEAR at the pin, R in series, C_FAR at the far node
rc:N,R,C[,C_RECEIVER]      N segments of R / N in series, each with C / N at its far node,
                           and C_RECEIVER at the last node
=========================  ==================================================================

Capacitances carry a unit (f, p, n, u or m), and resistances are in ohms with an optional k or meg. A whole load lies above 0 and at most 100 pF, R above 0 and at most 1 Mohm, and a ladder has 1 to 200 segments. A step is linear in the wire nodes, so they are eliminated through the inverse of C / h + G / 2, which is kept per step size, and Newton iteration runs on the pin voltage alone. A batch of loads of one arc, edge and slew shares one time grid, and the step is the smallest that any load asks for. Delay and slew are measured at the pin and at the far end. A lumped load on its own takes the scalar integrator that writes the Liberty tables.

Each direct ngspice run of a class and corner shares one deck. Every cell in the deck drives a capacitor at its pin, a ladder as long as the longest in the point list, and a receiver capacitor at the far node. The load of each point is set by alterparam, with a reset only where the load changes. Ladder segments beyond the point's count carry 1 milliohm and no capacitance, so the far node sits at the last used segment.

6. Known limit
--------------

At input slews of 800 ps and more into loads of a few femtofarads the output follows the inverter's DC transfer curve during the input ramp. The two static I-V curves then do not describe the partly switched devices, and the model misses the 5 % or 2 ps bound (run commit 48c9de67c811, 'aldric verify --report reports/unseen_points.md --summary reports/error_summary.md --separability reports/separability.md', reports/unseen_points.md). The four edges that miss are left out of the written library and stand in signoff/pending. The separability report (reports/separability.md) gives the error at the lightest and the heaviest unseen load of each cell and corner with the fixture resistance used. The fixture rule is taken as final only together with the drive view, which stands in signoff/pending.
