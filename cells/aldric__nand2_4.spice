* aldric__nand2_4 schematic
* ==========================================================================
* aldric__nand2_4.spice  two-input NAND schematic, sky130_fd_pr devices
* ==========================================================================
* Diffusion area and perimeter assume a 0.29 um drain and source extension.
* A drives the nfet next to Y and B the nfet next to VGND.

.subckt aldric__nand2_4 A B VGND VNB VPB VPWR Y
XMNA0 Y A net_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNA1 Y A net_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNA2 Y A net_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNA3 Y A net_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNB0 net_stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNB1 net_stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNB2 net_stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNB3 net_stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPA2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPA3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPB0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPB2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMPB3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
.ends
