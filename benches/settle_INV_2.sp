settle_INV_2 settle time of INV_2 into 2 fF, from each edge of A

VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* A rises at 1 us and falls at 6 us
VA A 0 pwl 0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0
XDUT A Y VPWR VGND VPB VNB INV_2
CLOAD Y 0 2f

.tran 1n 11u
.meas tran fall_at when v(y)={0.1*vdd} fall=1
.meas tran rise_at when v(y)={0.9*vdd} rise=1
.meas tran fall_ns param='1e9*(fall_at - 1.0005e-6)'
.meas tran rise_ns param='1e9*(rise_at - 6.0005e-6)'

.end
