.param cnear_%(dut)s=1f nseg_%(dut)s=0 rseg_%(dut)s=1 cseg_%(dut)s=0 crecv_%(dut)s=0
VIN_%(dut)s in_%(dut)s 0 DC %(vstatic)s PULSE(%(vstatic)s %(vstatic)s 0 1p 1p 1 2)
XDUT_%(dut)s %(ports)s %(cell)s
CL_%(dut)s out_%(dut)s 0 {cnear_%(dut)s}
CR_%(dut)s far_%(dut)s 0 {crecv_%(dut)s}
