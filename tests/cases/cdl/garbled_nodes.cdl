* garbled: MN0 is missing its body node
.subckt X A Y VPWR VGND VPB VNB
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
MN0 Y A VGND nfet_01v8_lvt W=0.65 L=0.15
.ends X
