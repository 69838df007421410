* ALDRIC capture session %(cell)s %(corner)s
* ==========================================================================
* capture.sp  I-V, V-t, ramp, pin charge, drive and AC session of one cell
* ==========================================================================
.lib "%(models)s" %(process)s
.include "%(netlist)s"
.temp %(temp)s
.option reltol=1e-4

* Supplies
VPWR vpwr 0 %(vdd)s
VGND vgnd 0 0
VPB  vpb  0 %(vdd)s
VNB  vnb  0 0

* Related input, side inputs
VIN in 0 DC 0 AC 0 PULSE(0 0 0 1p 1p 1 2)
%(side)s

* Cell under test
XDUT %(ports)s %(cell)s
%(probe)s
* Fixture and output drive
* RFIX is made 1 mohm for the I-V sweeps and the ramp, so that VFIX sets the pin.
RFIX out fix 1e12
VFIX fix 0 DC 0 AC 0 PWL(0 0 1 0)

.control
set num_threads=1
set filetype=binary
set record = "%(record)s"
%(blocks)s
quit
.endc
.end
