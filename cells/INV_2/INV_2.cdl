* INV_2 seed: the widths of sky130_fd_sc_hd__inv_2 in the base device pair, two fingers a side at the INV_1 seed's widths, so that it starts as two INV_1 seeds in parallel
* devices sized together by the tuning loop
* group n: MN0 MN1
* group p: MP0 MP1
* widths before make accept: n 0.650, p 1.000
.subckt INV_2 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.630 L=0.15
MN1 Y A VGND VNB nfet_01v8_lvt W=0.630 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.625 L=0.15
MP1 Y A VPWR VPB pfet_01v8 W=0.625 L=0.15
.ends INV_2
