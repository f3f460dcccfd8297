* INV_1 with a narrow nfet, painted on a template without the LVTN band
.subckt INV_1 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB special_nfet_01v8 W=0.41 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends INV_1
