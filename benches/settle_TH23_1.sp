settle_TH23_1 settle time of TH23_1 into 2 fF, from the edge of the input that completes a set or a reset

VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* Each input completes one set and one reset: A after B (1 us and 5 us), B
* after C (9 us and 13 us), and C after A (17 us and 21 us).
VA A 0 pwl 0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0 16.5u 0 16.501u {vdd} 20.5u {vdd} 20.501u 0
VB B 0 pwl 0 0 0.5u 0 0.501u {vdd} 4.5u {vdd} 4.501u 0 9u 0 9.001u {vdd} 13u {vdd} 13.001u 0
VC C 0 pwl 0 0 8.5u 0 8.501u {vdd} 12.5u {vdd} 12.501u 0 17u 0 17.001u {vdd} 21u {vdd} 21.001u 0
XDUT A B C Y VPWR VGND VPB VNB TH23_1
CLOAD Y 0 2f

.tran 1n 25u
.meas tran rise_a when v(y)={0.9*vdd} rise=1
.meas tran fall_a when v(y)={0.1*vdd} fall=1
.meas tran rise_b when v(y)={0.9*vdd} rise=2
.meas tran fall_b when v(y)={0.1*vdd} fall=2
.meas tran rise_c when v(y)={0.9*vdd} rise=3
.meas tran fall_c when v(y)={0.1*vdd} fall=3
.meas tran set_a_ns param='1e9*(rise_a - 1.0005e-6)'
.meas tran reset_a_ns param='1e9*(fall_a - 5.0005e-6)'
.meas tran set_b_ns param='1e9*(rise_b - 9.0005e-6)'
.meas tran reset_b_ns param='1e9*(fall_b - 13.0005e-6)'
.meas tran set_c_ns param='1e9*(rise_c - 17.0005e-6)'
.meas tran reset_c_ns param='1e9*(fall_c - 21.0005e-6)'

.end
