.param cnear_%(dut)s=1f nseg_%(dut)s=0 rseg_%(dut)s=1 cseg_%(dut)s=0 crecv_%(dut)s=0
.param v0_%(dut)s=%(vstatic)s v1_%(dut)s=%(vstatic)s ramp_%(dut)s=1p
VIN_%(dut)s in_%(dut)s 0 DC {v0_%(dut)s} PULSE({v0_%(dut)s} {v1_%(dut)s} %(delay)s {ramp_%(dut)s} {ramp_%(dut)s} 1 2)
XDUT_%(dut)s %(ports)s %(cell)s
CL_%(dut)s out_%(dut)s 0 {cnear_%(dut)s}
CR_%(dut)s far_%(dut)s 0 {crecv_%(dut)s}
