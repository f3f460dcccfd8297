* a cell whose output never leaves ground
.subckt STUCK A Y VPWR VGND VPB VNB
ry Y VGND 1k
.ends STUCK
