* FINGERS with fingers of 1.035 um, as wide as the n stripe
.subckt FINGERS A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=1.035 L=0.15
MN1 Y A VGND VNB nfet_01v8_lvt W=1.035 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends FINGERS
