* integ measure whose window ends 1 ns past the end of the transient
v1 a 0 pwl(0 0 2n 0 40n 1)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 20n
.meas tran charge_to_stop integ i(v1) from=10n to=20n
.meas tran charge integ i(v1) from=10n to=21n
.end
