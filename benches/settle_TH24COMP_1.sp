settle_TH24COMP_1 settle time of TH24COMP_1 into 2 fF, from the edge of the input that completes a set or a reset

VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* Each input completes one set and one reset, after an input of the other
* pair: A after C (1 us and 6.5 us), B after D (12 us and 17.5 us), C after A
* (23 us and 28.5 us) and D after B (34 us and 39.5 us). A is at the VPWR end
* of the reset stack, so its reset also charges the nodes of the stack. Each
* completing edge is followed by 5 us without an input edge.
VA A 0 pwl 0 0 1u 0 1.001u {vdd} 6.5u {vdd} 6.501u 0 22.5u 0 22.501u {vdd} 28u {vdd} 28.001u 0
VB B 0 pwl 0 0 12u 0 12.001u {vdd} 17.5u {vdd} 17.501u 0 33.5u 0 33.501u {vdd} 39u {vdd} 39.001u 0
VC C 0 pwl 0 0 0.5u 0 0.501u {vdd} 6u {vdd} 6.001u 0 23u 0 23.001u {vdd} 28.5u {vdd} 28.501u 0
VD D 0 pwl 0 0 11.5u 0 11.501u {vdd} 17u {vdd} 17.001u 0 34u 0 34.001u {vdd} 39.5u {vdd} 39.501u 0
XDUT A B C D Y VPWR VGND VPB VNB TH24COMP_1
CLOAD Y 0 2f

.tran 1n 45u
.meas tran rise_a when v(y)={0.9*vdd} rise=1
.meas tran fall_a when v(y)={0.1*vdd} fall=1
.meas tran rise_b when v(y)={0.9*vdd} rise=2
.meas tran fall_b when v(y)={0.1*vdd} fall=2
.meas tran rise_c when v(y)={0.9*vdd} rise=3
.meas tran fall_c when v(y)={0.1*vdd} fall=3
.meas tran rise_d when v(y)={0.9*vdd} rise=4
.meas tran fall_d when v(y)={0.1*vdd} fall=4
.meas tran set_a_ns param='1e9*(rise_a - 1.0005e-6)'
.meas tran reset_a_ns param='1e9*(fall_a - 6.5005e-6)'
.meas tran set_b_ns param='1e9*(rise_b - 12.0005e-6)'
.meas tran reset_b_ns param='1e9*(fall_b - 17.5005e-6)'
.meas tran set_c_ns param='1e9*(rise_c - 23.0005e-6)'
.meas tran reset_c_ns param='1e9*(fall_c - 28.5005e-6)'
.meas tran set_d_ns param='1e9*(rise_d - 34.0005e-6)'
.meas tran reset_d_ns param='1e9*(fall_d - 39.5005e-6)'

.end
