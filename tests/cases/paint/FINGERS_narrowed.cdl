* FINGERS with its two n fingers narrowed to 0.45 um, whose total of 0.9 um would fit one finger
.subckt FINGERS A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.45 L=0.15
MN1 Y A VGND VNB nfet_01v8_lvt W=0.45 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends FINGERS
