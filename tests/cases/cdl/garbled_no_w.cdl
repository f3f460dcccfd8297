* garbled: MN0 has no W
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt L=0.15
.ends X
