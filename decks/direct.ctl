* ---- point %(label)s
%(reload)sset stop = %(stop)s
set doublings = 0
while 1
  destroy all
  let tmax = $stop / %(window_points)s
  if tmax lt %(tstep)s
    let tmax = %(tstep)s
  end
  tran $&tmax $stop 0 $&tmax
  let last = length(time) - 1
  let final = v(far_%(dut)s)[last]
  if abs(final - %(vend)s) lt %(settle)s
    break
  end
  if $doublings ge %(doublings)s
    break
  end
  let next = $doublings + 1
  set doublings = "$&next"
  let longer = 2 * $stop
  set stop = "$&longer"
end
meas tran delay trig v(in_%(dut)s) val=%(vhalf)s %(in_sense)s=1 targ v(out_%(dut)s) val=%(vhalf)s %(out_sense)s=1
meas tran tlow when v(out_%(dut)s)=%(vlow)s %(out_sense)s=1
meas tran thigh when v(out_%(dut)s)=%(vhigh)s %(out_sense)s=1
let slew = abs(thigh - tlow)
meas tran far_delay trig v(in_%(dut)s) val=%(vhalf)s %(in_sense)s=1 targ v(far_%(dut)s) val=%(vhalf)s %(out_sense)s=1
meas tran far_tlow when v(far_%(dut)s)=%(vlow)s %(out_sense)s=1
meas tran far_thigh when v(far_%(dut)s)=%(vhigh)s %(out_sense)s=1
let far_slew = abs(far_thigh - far_tlow)
let steps = length(time)
echo "point %(label)s delay=$&delay slew=$&slew far_delay=$&far_delay far_slew=$&far_slew final=$&final stop=$stop steps=$&steps"
