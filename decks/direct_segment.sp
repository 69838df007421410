R%(index)d_%(dut)s %(near)s %(far)s {%(index)d <= nseg_%(dut)s ? rseg_%(dut)s : 1e-3}
C%(index)d_%(dut)s %(far)s 0 {%(index)d <= nseg_%(dut)s ? cseg_%(dut)s : 0}
