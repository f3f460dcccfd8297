* integ measure whose window closes at a control variable
v1 a 0 pwl(0 0 2n 0 3n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 0.1n 20n
meas tran settle when v(b)=0.999 rise=1
let finish = settle
meas tran charge integ i(v1) from=2n to=$&finish
.endc
.end
