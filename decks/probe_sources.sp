* Probe of the output-stage gate net
* RGATE is made 1 mohm for the drive sweep and the AC runs, so that VGATE sets the gate.
VPROBE_VPWR probe_vpwr 0 %(vdd)s
VPROBE_VGND probe_vgnd 0 0
VPROBE_VPB  probe_vpb  0 %(vdd)s
VPROBE_VNB  probe_vnb  0 0
RGATE gate gsrc 1e12
VGATE gsrc 0 DC 0 AC 0
