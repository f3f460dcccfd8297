* INV_2 with one n finger narrower than the other
.subckt INV_2 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.65 L=0.15
MN1 Y A VGND VNB nfet_01v8_lvt W=0.6 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
MP1 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends INV_2
