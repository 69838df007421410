# ==========================================================================
# unseen_points_buffer.toml  unseen points of aldric__buf_16
# ==========================================================================
# aldric__buf_16 is not in the written library yet, because its drive view
# misses the bound at slow inputs into light loads. These points measure it
# with 'aldric verify --points tests/cases/unseen_points_buffer.toml --library
# none', and the miss stands in signoff/pending.

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 41
load    = "c:17.3f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 170
load    = "c:0.8f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 370
load    = "c:463f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 16
load    = "c:93.7f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1100
load    = "c:241f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 230
load    = "c:1288f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 5
load    = "c:3.9f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 800
load    = "c:2.2f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 65
load    = "c:38.5f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 1300
load    = "c:612f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 7
load    = "pi:0.5f,10,0.8f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 65
load    = "pi:4f,250,18f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 330
load    = "pi:12f,1.2k,60f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 1300
load    = "pi:1f,3.3k,4f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 3
load    = "pi:20f,47,180f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 28
load    = "pi:2f,5k,30f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 150
load    = "pi:60f,560,240f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 800
load    = "pi:1.5f,120,2.5f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 12
load    = "rc:2,10,1f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 45
load    = "rc:5,820,40f,2f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 240
load    = "rc:12,2.7k,120f,5f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 2000
load    = "rc:20,5k,9f,1f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 4
load    = "rc:20,1k,200f,5f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 60
load    = "rc:8,150,300f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 500
load    = "rc:3,4.7k,15f,3f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1100
load    = "rc:16,390,75f,10f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 41
load    = "c:17.3f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 170
load    = "c:0.8f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 370
load    = "c:463f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 16
load    = "c:93.7f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 1100
load    = "c:241f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 230
load    = "c:1288f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 5
load    = "c:3.9f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 800
load    = "c:2.2f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 65
load    = "c:38.5f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1300
load    = "c:612f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 7
load    = "pi:0.5f,10,0.8f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 65
load    = "pi:4f,250,18f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 330
load    = "pi:12f,1.2k,60f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1300
load    = "pi:1f,3.3k,4f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 3
load    = "pi:20f,47,180f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 28
load    = "pi:2f,5k,30f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 150
load    = "pi:60f,560,240f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 800
load    = "pi:1.5f,120,2.5f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 12
load    = "rc:2,10,1f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 45
load    = "rc:5,820,40f,2f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 240
load    = "rc:12,2.7k,120f,5f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 2000
load    = "rc:20,5k,9f,1f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 4
load    = "rc:20,1k,200f,5f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 60
load    = "rc:8,150,300f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 500
load    = "rc:3,4.7k,15f,3f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 1100
load    = "rc:16,390,75f,10f"
