leak_FILL supply current through FILL, which holds no device

VPWR VPWR 0 {vdd}
VGND VGND 0 0
XDUT VPWR VGND VPWR VGND FILL

.control
op

* The magnitude is printed, because the sign of a current near zero is noise.
let leak_pa = 1e12*abs(i(VPWR))
print leak_pa
.endc

.end
