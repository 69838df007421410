# ==========================================================================
# table_audit.toml  listed entries of the table audit (aldric/audit.py)
# ==========================================================================
# The audit runs written Liberty entries directly in ngspice. Besides the
# light-load region that it selects itself (index_1 of 122 ps or more, index_2
# up to five times C_comp, never fewer than the first three index_2 values),
# it runs the entries listed here. An entry is named by table and position,
# because index_2 is refined per table and its values differ between runs.
#
# Keys of each [[entry]]:
#   cell        cell name
#   table       cell_rise, rise_transition, cell_fall or fall_transition
#   corner      corner name
#   slew_ps     input slew in ps; must be a value of the table's index_1
#   load_index  position in the table's index_2, 0 the lightest; a negative
#               one counts from the end, -1 the heaviest
#   arc         optional, the timing arc such as "A-Y"; needed only for a
#               cell with more than one arc
#
# An entry on an edge that signoff/pending leaves out of the library is
# skipped until the edge returns; every other entry must be in the library.

# ==========================================================================
# Heavy loads
# ==========================================================================
# 16 entries per cell, corner and table: slews 10, 23, 35, 53, 80, 122, 282
# and 990 ps into the heaviest and the third heaviest load, outside the
# light-load region.

# ---- aldric__inv_2 cell_rise tt_025C_1v80
[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_2 rise_transition tt_025C_1v80
[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_2 cell_fall tt_025C_1v80
[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_2 fall_transition tt_025C_1v80
[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_8 cell_rise tt_025C_1v80
[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_8 rise_transition tt_025C_1v80
[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_8 cell_fall tt_025C_1v80
[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_8 fall_transition tt_025C_1v80
[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_2 cell_rise ss_125C_1v60
[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_2 rise_transition ss_125C_1v60
[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_2 cell_fall ss_125C_1v60
[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_2 fall_transition ss_125C_1v60
[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_2"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_8 cell_rise ss_125C_1v60
[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_8 rise_transition ss_125C_1v60
[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_8 cell_fall ss_125C_1v60
[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -3

# ---- aldric__inv_8 fall_transition ss_125C_1v60
[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 10
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 23
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 35
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 53
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 80
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 122
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 282
load_index = -3

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = -3

# ==========================================================================
# Found by an independent testbench with the earlier model
# ==========================================================================
# An independent testbench found these entries outside the bound with the
# earlier model: slews 430, 651, 990 and 1500 ps into the three lightest
# loads, for the rising output of aldric__inv_8 at tt_025C_1v80 and its
# falling output at ss_125C_1v60. They lie in the light-load region as well
# and are run once.

# ---- aldric__inv_8 cell_rise tt_025C_1v80, testbench probe
[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 430
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 430
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 430
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 651
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 651
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 651
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 1500
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 1500
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 1500
load_index = 2

# ---- aldric__inv_8 rise_transition tt_025C_1v80, testbench probe
[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 430
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 430
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 430
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 651
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 651
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 651
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 990
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 1500
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 1500
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 1500
load_index = 2

# ---- aldric__inv_8 cell_fall ss_125C_1v60, testbench probe
[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 430
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 430
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 430
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 651
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 651
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 651
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 1500
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 1500
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "cell_fall"
corner     = "ss_125C_1v60"
slew_ps    = 1500
load_index = 2

# ---- aldric__inv_8 fall_transition ss_125C_1v60, testbench probe
[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 430
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 430
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 430
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 651
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 651
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 651
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 990
load_index = 2

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 1500
load_index = 0

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 1500
load_index = 1

[[entry]]
cell       = "aldric__inv_8"
table      = "fall_transition"
corner     = "ss_125C_1v60"
slew_ps    = 1500
load_index = 2

# ==========================================================================
# Found by CharLib
# ==========================================================================
# A run of the open characteriser CharLib on aldric__inv_2 at tt_025C_1v80
# found these two entries apart from the written table, and a direct ngspice
# run confirmed it: cell_rise at 1500 ps into the lightest load (0.5 fF) and
# rise_transition at 282 ps into the lightest load.

[[entry]]
cell       = "aldric__inv_2"
table      = "cell_rise"
corner     = "tt_025C_1v80"
slew_ps    = 1500
load_index = 0

[[entry]]
cell       = "aldric__inv_2"
table      = "rise_transition"
corner     = "tt_025C_1v80"
slew_ps    = 282
load_index = 0
