* a cell whose output is the inverse of its input 7 ns late
.subckt DELAY_LINE A Y VPWR VGND VPB VNB
t1 A VGND late VGND z0=1k td=7n
rlate late VGND 1k
by Y VGND v = v(VPWR) - v(late)
.ends DELAY_LINE
