* ---- input pin charge %(label)s
alter rfix = 1e12
alter vfix dc = 0
alter @vfix[pwl] = [ 0 0 1 0 ]
alter vin dc = %(v0)s
alter @vin[pulse] = [ %(v0)s %(v1)s %(delay)s %(ramp)s %(ramp)s 1 2 ]
destroy all
tran %(tstep)s %(stop)s 0 %(tstep)s
write %(label)s.raw v(in) i(vin) v(out)
