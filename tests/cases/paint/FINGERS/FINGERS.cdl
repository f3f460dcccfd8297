* FINGERS: a test cell of tests/fingers.test, not a library cell. Its n
* device is two parallel fingers of 0.65 um.
.subckt FINGERS A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.65 L=0.15
MN1 Y A VGND VNB nfet_01v8_lvt W=0.65 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends FINGERS
