* w_leading_zero
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=1.08 L=0.15
.ends X
