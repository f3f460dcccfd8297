* FINGERS with fingers of 1.040 um, 5 nm wider than the n stripe
.subckt FINGERS A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=1.040 L=0.15
MN1 Y A VGND VNB nfet_01v8_lvt W=1.040 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends FINGERS
