settle_TH13_1 settle time of TH13_1 into 2 fF, from each edge of each input with the other inputs low

VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* A rises at 1 us and falls at 6 us, B at 11 and 16 us, C at 21 and 26 us
VA A 0 pwl 0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0
VB B 0 pwl 0 0 11u 0 11.001u {vdd} 16u {vdd} 16.001u 0
VC C 0 pwl 0 0 21u 0 21.001u {vdd} 26u {vdd} 26.001u 0
XDUT A B C Y VPWR VGND VPB VNB TH13_1
CLOAD Y 0 2f

.tran 1n 31u
.meas tran rise_a_at when v(y)={0.9*vdd} rise=1
.meas tran fall_a_at when v(y)={0.1*vdd} fall=1
.meas tran rise_b_at when v(y)={0.9*vdd} rise=2
.meas tran fall_b_at when v(y)={0.1*vdd} fall=2
.meas tran rise_c_at when v(y)={0.9*vdd} rise=3
.meas tran fall_c_at when v(y)={0.1*vdd} fall=3
.meas tran rise_a_ns param='1e9*(rise_a_at - 1.0005e-6)'
.meas tran fall_a_ns param='1e9*(fall_a_at - 6.0005e-6)'
.meas tran rise_b_ns param='1e9*(rise_b_at - 11.0005e-6)'
.meas tran fall_b_ns param='1e9*(fall_b_at - 16.0005e-6)'
.meas tran rise_c_ns param='1e9*(rise_c_at - 21.0005e-6)'
.meas tran fall_c_ns param='1e9*(fall_c_at - 26.0005e-6)'

.end
