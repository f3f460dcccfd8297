* special_w0415
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB special_nfet_01v8 W=0.415 L=0.15
.ends X
