* ---- first-stage sweep %(label)s
alter @vin[acmag] = 0
destroy all
dc vgate %(gstart)s %(gstop)s %(gstep)s vin %(astart)s %(astop)s %(astep)s
write %(label)s.raw v(gate) v(in) i(vprobe_vpwr) i(vprobe_vpb) i(vprobe_vgnd) i(vprobe_vnb)
