* a cell whose output swings over 90 % of the supply only
.subckt HALF_SWING A Y VPWR VGND VPB VNB
by Y VGND v = 0.9 * (v(VPWR) - v(A))
.ends HALF_SWING
