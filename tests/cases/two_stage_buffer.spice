* aldric_test__buf_2 schematic
* ==========================================================================
* two_stage_buffer.spice  two-stage buffer test netlist, sky130_fd_pr devices
* ==========================================================================
* Diffusion area and perimeter assume a 0.29 um drain and source extension.

.subckt aldric_test__buf_2 A VGND VNB VPB VPWR X

* Pre-driver
XMN0 net1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 net1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* Output stage
XMN1 X net1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2 X net1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1 X net1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP2 X net1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
.ends
