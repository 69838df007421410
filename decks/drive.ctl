* ---- drive sweep %(label)s
alter rfix = 1e-3
alter vfix dc = 0
destroy all
dc vfix %(vstart)s %(vstop)s %(vstep)s %(gate)s %(gstart)s %(gstop)s %(gstep)s
write %(label)s.raw v(%(gnode)s) i(vfix) i(vpwr) i(vpb) i(vgnd) i(vnb)
