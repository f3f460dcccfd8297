* lvt_w0425
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.425 L=0.15
.ends X
