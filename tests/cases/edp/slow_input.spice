* an inverter of ideal elements with 1 pF on its input, which the driver charges from its supply long after Y
* has switched at half the supply
.subckt SLOW_INPUT A Y VPWR VGND VPB VNB
ca A VGND 1p
by Y VGND v = v(VPWR) * (1 - tanh((v(A) - v(VPWR)/2) / 0.01)) / 2
.ends SLOW_INPUT
