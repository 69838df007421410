* ---- die capacitance ramp %(label)s
alter rfix = 1e-3
alter vin dc = %(vin)s
alter @vin[pulse] = [ %(vin)s %(vin)s 0 1p 1p 1 2 ]
alter vfix dc = %(vlow)s
alter @vfix[pwl] = [ 0 %(vlow)s %(t1)s %(vlow)s %(t2)s %(vhigh)s %(t3)s %(vhigh)s %(t4)s %(vlow)s %(t5)s %(vlow)s ]
option reltol=1e-6
destroy all
tran %(tstep)s %(stop)s 0 %(tstep)s
option reltol=1e-4
write %(label)s.raw v(out) i(vfix)
