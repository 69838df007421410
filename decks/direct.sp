* ALDRIC direct runs %(arc_class)s %(corner)s
* ==========================================================================
* direct.sp  transistor-level reference runs into C, pi and RC loads
* ==========================================================================
.lib "%(models)s" %(process)s
%(includes)s
.temp %(temp)s
.option reltol=1e-4

* Supplies
VPWR vpwr 0 %(vdd)s
VGND vgnd 0 0
VPB  vpb  0 %(vdd)s
VNB  vnb  0 0

* Cells under test, one input source and one load each
%(instances)s

.control
set num_threads=1
%(points)s
quit
.endc
.end
