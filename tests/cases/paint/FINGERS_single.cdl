* FINGERS with its n device given as one device of 1.30 um, wider than the n stripe
.subckt FINGERS A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=1.30 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends FINGERS
