* aldric__buf_16 schematic
* ==========================================================================
* aldric__buf_16.spice  two-stage buffer schematic, sky130_fd_pr devices
* ==========================================================================
* Diffusion area and perimeter assume a 0.29 um drain and source extension.

.subckt aldric__buf_16 A VGND VNB VPB VPWR X

* First stage
XMN0 net_gate A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN1 net_gate A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2 net_gate A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN3 net_gate A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN4 net_gate A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN5 net_gate A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP0 net_gate A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP1 net_gate A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP2 net_gate A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP3 net_gate A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP4 net_gate A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP5 net_gate A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58

* Output stage
XMN6 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN7 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN8 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN9 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN10 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN11 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN12 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN13 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN14 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN15 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN16 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN17 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN18 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN19 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN20 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN21 X net_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP6 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP7 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP8 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP9 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP10 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP11 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP12 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP13 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP14 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP15 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP16 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP17 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP18 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP19 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP20 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP21 X net_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
.ends
