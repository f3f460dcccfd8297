settle_TH34W2_1 settle time of TH34W2_1 into 2 fF, from the edge of the input that completes a set or a reset

VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* B, at the VGND end of the series set stack, completes the set at 1.5 us,
* A the reset at 8.5 us, A the set through A and D at 14 us, and B, at the
* VPWR end of the reset stack, the reset at 20.5 us. Each completing edge is
* followed by 5 us without an input edge, so that no later edge stops a slow
* output.
VA A 0 pwl 0 0 6.5u 0 6.501u {vdd} 8.5u {vdd} 8.501u 0 14u 0 14.001u {vdd} 19.5u {vdd} 19.501u 0
VB B 0 pwl 0 0 1.5u 0 1.501u {vdd} 7u {vdd} 7.001u 0 19u 0 19.001u {vdd} 20.5u {vdd} 20.501u 0
VC C 0 pwl 0 0 1u 0 1.001u {vdd} 7.5u {vdd} 7.501u 0
VD D 0 pwl 0 0 0.5u 0 0.501u {vdd} 8u {vdd} 8.001u 0 13.5u 0 13.501u {vdd} 20u {vdd} 20.001u 0
XDUT A B C D Y VPWR VGND VPB VNB TH34W2_1
CLOAD Y 0 2f

.tran 1n 25.5u
.meas tran rise_at when v(y)={0.9*vdd} rise=1
.meas tran fall_at when v(y)={0.1*vdd} fall=1
.meas tran rise_a_at when v(y)={0.9*vdd} rise=2
.meas tran fall_b_at when v(y)={0.1*vdd} fall=2
.meas tran set_ns param='1e9*(rise_at - 1.5005e-6)'
.meas tran reset_ns param='1e9*(fall_at - 8.5005e-6)'
.meas tran set_a_ns param='1e9*(rise_a_at - 14.0005e-6)'
.meas tran reset_b_ns param='1e9*(fall_b_at - 20.5005e-6)'

.end
