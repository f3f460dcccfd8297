* max and integ measures whose windows end at the stop time of the transient
.param tstop=20n
v1 a 0 pwl(0 0 2n 0 40n 1)
r1 a b 1k
c1 b 0 1p
.tran 0.1n {tstop}
.meas tran peak max v(b) from=10n to={tstop}
.meas tran charge integ i(v1) from=10n to=tstop
.end
