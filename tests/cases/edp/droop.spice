* an inverter of ideal elements whose output rises to the supply and then sags by 2 % with a time constant of 50 ns
.subckt DROOP A Y VPWR VGND VPB VNB
ca A VGND 1f
bs high VGND v = v(VPWR) - v(A)
rs high sag 50k
cs sag VGND 1p
by Y VGND v = (v(VPWR) - v(A)) * (1 - 0.02 * v(sag) / v(VPWR))
.ends DROOP
