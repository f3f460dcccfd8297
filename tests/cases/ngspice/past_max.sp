* max measure whose window lies past the end of the transient
v1 a 0 pwl(0 0 2n 0 3n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 0.1n 20n
meas tran final find v(b) at=20n
meas tran peak max v(b) from=25n to=30n
.endc
.end
