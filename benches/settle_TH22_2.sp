settle_TH22_2 settle time of TH22_2 into 2 fF, from the edge of the input that completes a set or a reset

VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* B leads A on both edges, so A completes the set at 1 us and the reset at 5 us
VA A 0 pwl 0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0
VB B 0 pwl 0 0 0.5u 0 0.501u {vdd} 4.5u {vdd} 4.501u 0
XDUT A B Y VPWR VGND VPB VNB TH22_2
CLOAD Y 0 2f

.tran 1n 9u
.meas tran rise_at when v(y)={0.9*vdd} rise=1
.meas tran fall_at when v(y)={0.1*vdd} fall=1
.meas tran set_ns param='1e9*(rise_at - 1.0005e-6)'
.meas tran reset_ns param='1e9*(fall_at - 5.0005e-6)'

.end
