* measure of a level that the node never reaches
v1 a 0 pulse(0 0.5 1n 1n 1n 10n 20n)
r1 a b 1k
c1 b 0 1p
.control
tran 0.1n 20n
meas tran late when v(b)=0.8 rise=1
meas tran early find v(b) at=5n
.endc
.end
