* ---- V-t waveform %(label)s
alter rfix = $rfix_%(arc)s
alter vfix dc = %(vfix)s
alter @vfix[pwl] = [ 0 %(vfix)s 1 %(vfix)s ]
alter vin dc = %(v1)s
alter @vin[pulse] = [ %(v1)s %(v1)s 0 1p 1p 1 2 ]
destroy all
op
let settled = v(out)
set dc = "$&settled"
alter vin dc = %(v0)s
alter @vin[pulse] = [ %(v0)s %(v1)s %(delay)s %(ramp)s %(ramp)s 1 2 ]
set stop = %(stop)s
set doublings = 0
while 1
  destroy all
  tran %(tstep)s $stop 0 %(tstep)s
  let last = length(time) - 1
  let final = v(out)[last]
  let window = %(window)s * $stop
  meas tran highest max v(out) from=$&window to=$stop
  meas tran lowest min v(out) from=$&window to=$stop
  let flat = (highest - lowest) * 1000
  let steady = abs(final - $dc) * 1000
  if flat lt %(flat_mv)s
    if steady lt %(steady_mv)s
      break
    end
  end
  if $doublings ge %(doublings)s
    break
  end
  let next = $doublings + 1
  set doublings = "$&next"
  let longer = 2 * $stop
  set stop = "$&longer"
end
write %(label)s.raw v(out) v(in) $record
echo "settle %(label)s stop=$stop doublings=$doublings final=$&final dc=$dc flat_mv=$&flat steady_mv=$&steady"
