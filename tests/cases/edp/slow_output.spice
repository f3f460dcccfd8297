* an inverter of ideal elements whose output charges 1 pF from VPWR through 50k, so that Y settles long after the
* driver
.subckt SLOW_OUTPUT A Y VPWR VGND VPB VNB
ca A VGND 1f
cy Y VGND 1p
bup VPWR Y i = (v(VPWR) - v(Y)) / 50k * (1 - v(A) / v(VPWR))
bdown Y VGND i = v(Y) / 50k * v(A) / v(VPWR)
.ends SLOW_OUTPUT
