VIN_%(dut)s in_%(dut)s 0 DC %(vstatic)s PULSE(%(vstatic)s %(vstatic)s 0 1p 1p 1 2)
XDUT_%(dut)s %(ports)s %(cell)s
CL_%(dut)s out_%(dut)s 0 1f
