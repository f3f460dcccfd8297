* INV_1 at the slew of 30 ns and the load of 4 fF, both edges
vpwr vpwr 0 0.5
vgnd vgnd 0 0
va a 0 pwl(0 0 10n 0 60n 0.5 1000n 0.5 1050n 0)
x1 a y vpwr vgnd vpwr vgnd INV_1
cload y 0 4f
.tran 0.1n 2000n 0 0.2n
.meas tran fall trig v(a) val=0.25 rise=1 targ v(y) val=0.25 fall=1
.meas tran rise trig v(a) val=0.25 fall=1 targ v(y) val=0.25 rise=1
.meas tran held find i(vpwr) at=1000n
.meas tran charge integ i(vpwr) from=1000n to=2000n
.meas tran settled find v(y) at=2000n
.end
