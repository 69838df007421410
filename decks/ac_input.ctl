alter vin dc = %(a)s
alter vgate dc = %(g)s
destroy all
ac dec 1 1e7 1e9
let n0 = imag(i(vgate)[0])
let n1 = imag(i(vgate)[1])
let n2 = imag(i(vgate)[2])
echo "acg %(label)s $&n0 $&n1 $&n2"
