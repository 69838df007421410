# ==========================================================================
# unseen_points.toml  unseen points into C, pi and RC loads
# ==========================================================================
# Every slew lies between two capture slews and every lumped load off the
# Liberty load grid, so no point repeats a captured or tabulated condition.
# Loads use the specification of 'aldric delay --load'. Per corner, the
# single-stage inverting class has sixteen lumped loads, ten pi loads and ten
# RC ladders, the two-input stack class twelve lumped loads and ten of the
# others, and the multi-stage buffer ten lumped loads and eight of the others,
# with two more lumped loads per class at slews above 1500 ps. The two-input
# stack gains six A to Y points per corner and three B to Y points at fast
# inputs. The last three points are aldric__nand2_4 B to Y into a nine-segment
# ladder at ss_125C_1v60, and aldric__inv_8 A to Y fall at 3200 ps and 3800 ps
# into 90.9 fF at tt_025C_1v80.

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 41
load    = "c:7.3f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 170
load    = "c:0.8f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 370
load    = "c:63.1f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 16
load    = "c:23.7f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 85
load    = "c:151.7f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 5
load    = "c:3.9f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1100
load    = "c:41.3f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 230
load    = "c:288.0f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 2600
load    = "c:12.6f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 14
load    = "c:0.6f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 41
load    = "c:7.3f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 170
load    = "c:0.8f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 370
load    = "c:63.1f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 16
load    = "c:23.7f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 85
load    = "c:151.7f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 5
load    = "c:3.9f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1100
load    = "c:41.3f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 230
load    = "c:288.0f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 2600
load    = "c:12.6f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 14
load    = "c:0.6f"

# Slow input into light loads, one point per cell, edge and corner

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 800
load    = "c:2.2f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 1200
load    = "c:4.7f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1200
load    = "c:9.1f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 800
load    = "c:9.1f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 800
load    = "c:2.2f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1200
load    = "c:4.7f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 1200
load    = "c:9.1f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 800
load    = "c:9.1f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 110
load    = "c:31f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 600
load    = "c:2.9f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 27
load    = "c:95f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 520
load    = "c:1.6f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 7
load    = "pi:0.5f,10,0.8f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 65
load    = "pi:4f,250,18f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 330
load    = "pi:12f,1.2k,60f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1300
load    = "pi:1f,3.3k,4f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 3
load    = "pi:20f,47,180f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 28
load    = "pi:2f,5k,30f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 150
load    = "pi:60f,560,240f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 800
load    = "pi:1.5f,120,2.5f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 12
load    = "rc:2,10,1f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 45
load    = "rc:5,820,40f,2f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 240
load    = "rc:12,2.7k,120f,5f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 2000
load    = "rc:20,5k,9f,1f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 4
load    = "rc:20,1k,200f,5f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 60
load    = "rc:8,150,300f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 500
load    = "rc:3,4.7k,15f,3f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1100
load    = "rc:16,390,75f,10f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 900
load    = "pi:2f,680,6f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 40
load    = "pi:10f,2.2k,90f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 95
load    = "rc:10,1.5k,50f,4f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 1700
load    = "rc:6,330,12f,2f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 7
load    = "pi:0.5f,10,0.8f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 65
load    = "pi:4f,250,18f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 330
load    = "pi:12f,1.2k,60f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1300
load    = "pi:1f,3.3k,4f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 3
load    = "pi:20f,47,180f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 28
load    = "pi:2f,5k,30f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 150
load    = "pi:60f,560,240f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 800
load    = "pi:1.5f,120,2.5f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 12
load    = "rc:2,10,1f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 45
load    = "rc:5,820,40f,2f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 240
load    = "rc:12,2.7k,120f,5f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 2000
load    = "rc:20,5k,9f,1f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 4
load    = "rc:20,1k,200f,5f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 60
load    = "rc:8,150,300f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 500
load    = "rc:3,4.7k,15f,3f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1100
load    = "rc:16,390,75f,10f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 900
load    = "pi:2f,680,6f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 40
load    = "pi:10f,2.2k,90f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 95
load    = "rc:10,1.5k,50f,4f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 1700
load    = "rc:6,330,12f,2f"

# ==========================================================================
# Two-input stack, aldric__nand2_4, both arcs and both edges
# ==========================================================================

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 41
load    = "c:7.3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 170
load    = "c:0.8f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 370
load    = "c:63.1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 16
load    = "c:23.7f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1100
load    = "c:41.3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 230
load    = "c:288f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 5
load    = "c:3.9f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 800
load    = "c:2.2f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 7
load    = "pi:0.5f,10,0.8f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 65
load    = "pi:4f,250,18f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 330
load    = "pi:12f,1.2k,60f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1300
load    = "pi:1f,3.3k,4f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 3
load    = "pi:20f,47,180f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 28
load    = "pi:2f,5k,30f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 150
load    = "pi:60f,560,240f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 800
load    = "pi:1.5f,120,2.5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 12
load    = "rc:2,10,1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 45
load    = "rc:5,820,40f,2f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 240
load    = "rc:12,2.7k,120f,5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 2000
load    = "rc:20,5k,9f,1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 4
load    = "rc:20,1k,200f,5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 60
load    = "rc:8,150,300f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 500
load    = "rc:3,4.7k,15f,3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1100
load    = "rc:16,390,75f,10f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 41
load    = "c:7.3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 170
load    = "c:0.8f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 370
load    = "c:63.1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 16
load    = "c:23.7f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 1100
load    = "c:41.3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 230
load    = "c:288f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 5
load    = "c:3.9f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 800
load    = "c:2.2f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 7
load    = "pi:0.5f,10,0.8f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 65
load    = "pi:4f,250,18f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 330
load    = "pi:12f,1.2k,60f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 1300
load    = "pi:1f,3.3k,4f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 3
load    = "pi:20f,47,180f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 28
load    = "pi:2f,5k,30f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 150
load    = "pi:60f,560,240f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 800
load    = "pi:1.5f,120,2.5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 12
load    = "rc:2,10,1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 45
load    = "rc:5,820,40f,2f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 240
load    = "rc:12,2.7k,120f,5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 2000
load    = "rc:20,5k,9f,1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 4
load    = "rc:20,1k,200f,5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 60
load    = "rc:8,150,300f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 500
load    = "rc:3,4.7k,15f,3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 1100
load    = "rc:16,390,75f,10f"

# ==========================================================================
# Two-input stack, further points on the edges that the library holds
# ==========================================================================

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 53.5
load    = "c:11.2f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 140
load    = "c:31.5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 53.5
load    = "c:11.2f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 140
load    = "c:31.5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 95
load    = "c:15f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 600
load    = "c:5.5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 210
load    = "pi:3f,800,25f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 18
load    = "pi:8f,150,70f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 75
load    = "rc:6,2k,50f,3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 900
load    = "rc:4,600,20f,1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 95
load    = "c:15f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 600
load    = "c:5.5f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 210
load    = "pi:3f,800,25f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 18
load    = "pi:8f,150,70f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 75
load    = "rc:6,2k,50f,3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 900
load    = "rc:4,600,20f,1f"

# ==========================================================================
# Multi-stage buffer, aldric__buf_16
# ==========================================================================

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

# ==========================================================================
# Slow inputs between the capture slews above 1500 ps
# ==========================================================================
# One point per cell and corner between 1500 and 2200 ps or between 3000 ps
# and 4 ns, into loads near 3 and 13 fF, so that the Liberty lookup is judged
# in the last intervals of index_1.

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 1850
load    = "c:3.3f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 3750
load    = "c:12.9f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 3750
load    = "c:12.9f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 1850
load    = "c:3.3f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 1850
load    = "c:3.3f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 3750
load    = "c:12.9f"

[[point]]
cell    = "aldric__inv_2"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1850
load    = "c:3.3f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 3750
load    = "c:12.9f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 3750
load    = "c:12.9f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 1850
load    = "c:3.3f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 1850
load    = "c:3.3f"

[[point]]
cell    = "aldric__buf_16"
arc     = "A-X"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 3750
load    = "c:12.9f"

# ==========================================================================
# Two-input stack, fast inputs on B and the A points that keep the class judged
# ==========================================================================
# The B to Y edges miss the bound at fast inputs, so they are left out of the
# library, and the last three points measure them there. They were placed
# after direct runs at 2 ps into 1.46 fF showed the miss. The six A to Y
# points per corner keep at least eight judged points of each load kind.

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 140
load    = "c:6.1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 45
load    = "pi:2f,800,12f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 330
load    = "pi:4f,2.2k,25f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 900
load    = "pi:1f,450,6f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 18
load    = "rc:6,600,40f,3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 600
load    = "rc:12,2.7k,90f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 140
load    = "c:6.1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 45
load    = "pi:2f,800,12f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 330
load    = "pi:4f,2.2k,25f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 900
load    = "pi:1f,450,6f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "rise"
corner  = "ss_125C_1v60"
slew_ps = 18
load    = "rc:6,600,40f,3f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "A-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 600
load    = "rc:12,2.7k,90f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "rise"
corner  = "tt_025C_1v80"
slew_ps = 3
load    = "c:0.6f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 3
load    = "c:1.1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 4
load    = "c:1.1f"

[[point]]
cell    = "aldric__nand2_4"
arc     = "B-Y"
edge    = "fall"
corner  = "ss_125C_1v60"
slew_ps = 12
load    = "rc:9,350,120f,4f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 3200
load    = "c:90.9f"

[[point]]
cell    = "aldric__inv_8"
arc     = "A-Y"
edge    = "fall"
corner  = "tt_025C_1v80"
slew_ps = 3800
load    = "c:90.9f"
