meas tran delay_%(node)s trig v(in_%(dut)s) val=%(vhalf)s %(in_sense)s=1 targ v(%(net)s) val=%(vhalf)s %(out_sense)s=1
meas tran tlow_%(node)s when v(%(net)s)=%(vlow)s %(out_sense)s=1
meas tran thigh_%(node)s when v(%(net)s)=%(vhigh)s %(out_sense)s=1
let slew_%(node)s = abs(thigh_%(node)s - tlow_%(node)s)
let final_%(node)s = v(%(net)s)[last]
echo "point %(label)s run=%(run)d node=%(node)s delay=$&delay_%(node)s slew=$&slew_%(node)s final=$&final_%(node)s stop=$stop steps=$&steps"
