* FINGERS with its n group of two fingers, for the loop's trial CDL
* group n: MN0 MN1
* group p: MP0
.subckt FINGERS A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.65 L=0.15
MN1 Y A VGND VNB nfet_01v8_lvt W=0.65 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends FINGERS
