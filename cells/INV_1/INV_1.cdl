* INV_1 seed: the widths of sky130_fd_sc_hd__inv_1 in the base device pair
* devices sized together by the tuning loop
* group n: MN0
* group p: MP0
* widths before make accept: n 0.650, p 1.000
.subckt INV_1 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.615 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.735 L=0.15
.ends INV_1
