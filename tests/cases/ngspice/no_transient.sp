* transient measure in a deck without a transient analysis
v1 top 0 1
r1 top out 3k
r2 out 0 1k
.control
op
meas tran ratio find v(out) at=1n
.endc
.end
