* garbled: MN0 has no L
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.65
.ends X
