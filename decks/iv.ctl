* ---- I-V sweep %(label)s
alter vin dc = %(vin)s
alter @vin[pulse] = [ %(vin)s %(vin)s 0 1p 1p 1 2 ]
alter rfix = 1e-3
alter vfix dc = 0
destroy all
dc vfix %(vstart)s %(vstop)s %(vstep)s
meas dc half find i(vfix) at=%(vhalf)s
set %(label)s_half = "$&half"
write %(label)s.raw v(out) i(vfix)
