* garbled: a resistor is not a MOS device
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.65 L=0.15
R1 Y VGND 1k
.ends X
