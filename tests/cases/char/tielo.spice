* A tie-low cell of resistors, with LO on VGND through 10 kohm and a 20 Mohm path from VPWR to VGND.
.subckt TIELO LO VPWR VGND VPB VNB
rtie LO VGND 10k
rleak VPWR VGND 20meg
.ends TIELO
