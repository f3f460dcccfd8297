* hvt_w0415
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB pfet_01v8_hvt W=0.415 L=0.15
.ends X
