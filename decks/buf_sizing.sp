* ALDRIC buf_16 first-stage sizing %(corner)s
* ==========================================================================
* buf_sizing.sp  aldric__buf_16 first-stage candidates into one load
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

* Input ramp shared by every candidate
VIN a 0 DC 0 PULSE(0 %(vdd)s %(delay)s %(ramp)s %(ramp)s 1 2)

* Candidates, each driven by its own aldric__inv_2 and loaded by 500 fF
%(candidates)s

.control
set num_threads=1

* Rising input, falling X
tran %(step)s %(stop)s 0 %(step)s
let last = length(time) - 1
foreach size %(sizes)s
  meas tran delay trig v(a) val=%(vhalf)s rise=1 targ v(x_$size) val=%(vhalf)s fall=1
  meas tran buffer trig v(a_$size) val=%(vhalf)s fall=1 targ v(x_$size) val=%(vhalf)s fall=1
  meas tran thigh when v(x_$size)=%(vhigh)s fall=1
  meas tran tlow when v(x_$size)=%(vlow)s fall=1
  let slew = tlow - thigh
  let final = v(x_$size)[last]
  echo "candidate $size fall delay=$&delay buffer=$&buffer slew=$&slew final=$&final"
end

* Falling input, rising X
alter vin dc = %(vdd)s
alter @vin[pulse] = [ %(vdd)s 0 %(delay)s %(ramp)s %(ramp)s 1 2 ]
destroy all
tran %(step)s %(stop)s 0 %(step)s
let last = length(time) - 1
foreach size %(sizes)s
  meas tran delay trig v(a) val=%(vhalf)s fall=1 targ v(x_$size) val=%(vhalf)s rise=1
  meas tran buffer trig v(a_$size) val=%(vhalf)s rise=1 targ v(x_$size) val=%(vhalf)s rise=1
  meas tran tlow when v(x_$size)=%(vlow)s rise=1
  meas tran thigh when v(x_$size)=%(vhigh)s rise=1
  let slew = thigh - tlow
  let final = v(x_$size)[last]
  echo "candidate $size rise delay=$&delay buffer=$&buffer slew=$&slew final=$&final"
end
quit
.endc
.end
