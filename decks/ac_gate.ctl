alter %(gate)s dc = %(g)s
alter vfix dc = %(v)s
destroy all
ac dec 1 1e7 1e9
let c0 = imag(i(vfix)[0])
let c1 = imag(i(vfix)[1])
let c2 = imag(i(vfix)[2])
echo "ac %(label)s $&c0 $&c1 $&c2"
let n0 = imag(i(%(gate)s)[0])
let n1 = imag(i(%(gate)s)[1])
let n2 = imag(i(%(gate)s)[2])
echo "acg %(label)s $&n0 $&n1 $&n2"
