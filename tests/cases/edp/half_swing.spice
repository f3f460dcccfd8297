* an inverter of ideal elements whose output rises to 90 % of the supply only
.subckt HALF_SWING A Y VPWR VGND VPB VNB
ca A VGND 1f
by Y VGND v = 0.9 * (v(VPWR) - v(A))
.ends HALF_SWING
