* INV_1 at its seed widths with its groups, a copy for the tests of the loop
* devices sized together by the tuning loop
* group n: MN0
* group p: MP0
.subckt INV_1 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.65 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends INV_1
