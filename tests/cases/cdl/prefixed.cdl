* prefixed
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.18
.ends X
