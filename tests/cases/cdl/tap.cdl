* TAP: the n-tap and the p-tap are wires to the wells, so the cell holds no device
.subckt TAP VPWR VGND VPB VNB
.ends TAP
