# ==========================================================================
# unseen_points.toml  unseen lumped-load points, single-stage inverting
# ==========================================================================
# Every slew lies between two capture slews and every load off the Liberty
# load grid, so no point repeats a captured or tabulated condition.

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 41
load_ff = 7.3

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 170
load_ff = 0.8

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 370
load_ff = 63.1

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 16
load_ff = 23.7

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 85
load_ff = 151.7

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 5
load_ff = 3.9

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1100
load_ff = 41.3

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 230
load_ff = 288.0

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 2600
load_ff = 12.6

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 14
load_ff = 0.6

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 41
load_ff = 7.3

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 170
load_ff = 0.8

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 370
load_ff = 63.1

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 16
load_ff = 23.7

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 85
load_ff = 151.7

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 5
load_ff = 3.9

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1100
load_ff = 41.3

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 230
load_ff = 288.0

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 2600
load_ff = 12.6

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 14
load_ff = 0.6

# Slow input into light loads, one point per cell, edge and corner

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 800
load_ff = 2.2

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 1200
load_ff = 4.7

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1200
load_ff = 9.1

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 800
load_ff = 9.1

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 800
load_ff = 2.2

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1200
load_ff = 4.7

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 1200
load_ff = 9.1

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 800
load_ff = 9.1

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 110
load_ff = 31

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 600
load_ff = 2.9

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 27
load_ff = 95

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 520
load_ff = 1.6
