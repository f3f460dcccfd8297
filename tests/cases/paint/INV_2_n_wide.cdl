* INV_2 with n fingers 5 nm wider than its floorplan leaves
.subckt INV_2 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.91 L=0.15
MN1 Y A VGND VNB nfet_01v8_lvt W=0.91 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
MP1 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends INV_2
