* FINGERS with an n device of four fingers of 0.9 um, more than four sites hold
.subckt FINGERS A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.9 L=0.15
MN1 Y A VGND VNB nfet_01v8_lvt W=0.9 L=0.15
MN2 Y A VGND VNB nfet_01v8_lvt W=0.9 L=0.15
MN3 Y A VGND VNB nfet_01v8_lvt W=0.9 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends FINGERS
