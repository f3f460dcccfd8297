* A tie-high cell of resistors, with HI on VPWR through 10 kohm and a 10 Mohm path from VPWR to VGND.
.subckt TIEHI HI VPWR VGND VPB VNB
rtie VPWR HI 10k
rleak VPWR VGND 10meg
.ends TIEHI
