settle_TH12_1 settle time of TH12_1 into 2 fF, from each edge of each input with the other input low

VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* A rises at 1 us and falls at 6 us, then B rises at 11 us and falls at 16 us
VA A 0 pwl 0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0
VB B 0 pwl 0 0 11u 0 11.001u {vdd} 16u {vdd} 16.001u 0
XDUT A B Y VPWR VGND VPB VNB TH12_1
CLOAD Y 0 2f

.tran 1n 21u
.meas tran rise_a when v(y)={0.9*vdd} rise=1 td=1u
.meas tran fall_a when v(y)={0.1*vdd} fall=1 td=6u
.meas tran rise_b when v(y)={0.9*vdd} rise=1 td=11u
.meas tran fall_b when v(y)={0.1*vdd} fall=1 td=16u
.meas tran rise_a_ns param='1e9*(rise_a - 1.0005e-6)'
.meas tran fall_a_ns param='1e9*(fall_a - 6.0005e-6)'
.meas tran rise_b_ns param='1e9*(rise_b - 11.0005e-6)'
.meas tran fall_b_ns param='1e9*(fall_b - 16.0005e-6)'

.end
