* aldric__inv_8 schematic
* ==========================================================================
* aldric__inv_8.spice  inverter schematic, sky130_fd_pr devices
* ==========================================================================
* Diffusion area and perimeter assume a 0.29 um drain and source extension.

.subckt aldric__inv_8 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XMP7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
.ends
