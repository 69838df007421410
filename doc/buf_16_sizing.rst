.. ==========================================================================
.. buf_16_sizing.rst  first-stage sizing of aldric__buf_16
.. ==========================================================================

ALDRIC aldric__buf_16 first-stage sizing
========================================

1. Design
---------

aldric__buf_16 is a non-inverting buffer (X = A) for long wires, built from two inverters. The output stage has 16 fingers of sky130_fd_pr__nfet_01v8 at w = 0.65 um and 16 fingers of sky130_fd_pr__pfet_01v8_hvt at w = 1.0 um, all at l = 0.15 um, and its gate is the internal net ``net_gate``. The first stage drives ``net_gate`` from A with the same finger sizes, and its number of fingers was chosen by the study below. The schematic is held in ``cells/aldric__buf_16.spice``.

2. First-stage sizing
---------------------

First stages of 2, 4, 6 and 8 fingers of each device were compared, which drive the output stage at fan-outs of 8, 4, 2.7 and 2. Each candidate drove 500 fF at tt_025C_1v80, because the cell is meant for long wires, and was itself driven by an aldric__inv_2 from an input ramp with a 53 ps slew, so that a larger first stage pays for its own input capacitance. Delay is measured from the 50 % crossing of the ramp to the 50 % crossing of X, buffer delay from the 50 % crossing of A, and slew from 20 % to 80 % of the output swing. All times are in ps.

===================  =======  ==========  ==========  =====  ===========  ===========  =========  =========
First-stage fingers  Fan-out  Rise delay  Fall delay  Mean   Buffer rise  Buffer fall  Rise slew  Fall slew
===================  =======  ==========  ==========  =====  ===========  ===========  =========  =========
2                    8.0      405.2       354.3       379.7  353.6        325.1        343.3      162.2
4                    4.0      388.1       274.1       331.1  322.3        237.4        341.1      146.2
6                    2.7      395.8       252.8       324.3  315.7        210.0        340.5      142.0
8                    2.0      408.9       246.9       327.9  314.1        198.8        340.2      140.3
===================  =======  ==========  ==========  =====  ===========  ===========  =========  =========

The first stage of 6 fingers gives the smallest mean of rise and fall delay through the driving inverter and is used in the cell. The buffer delay alone keeps falling as the first stage grows, and the 8-finger stage loses that gain in the driving inverter. The output slews are set by the output stage and change little with the first stage.

3. Run
------

The figures come from one ngspice session of the deck ``decks/buf_sizing.sp``, started by ``build/venv/bin/python scripts/buf_sizing.py`` at commit a2fd38a75eac, with its run folder under ``build/runs/buf_sizing``.
