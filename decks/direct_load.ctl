alterparam cnear_%(dut)s = %(cnear)s
alterparam nseg_%(dut)s = %(nseg)d
alterparam rseg_%(dut)s = %(rseg)s
alterparam cseg_%(dut)s = %(cseg)s
alterparam crecv_%(dut)s = %(crecv)s
reset
