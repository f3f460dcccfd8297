* INV_1 with MN0 5 nm wider than its floorplan allows
.subckt INV_1 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.675 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends INV_1
