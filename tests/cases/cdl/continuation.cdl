* a device and the port list continued on + lines
.subckt X A Y VPWR VGND
+ VPB VNB
MN0 Y A VGND VNB
* a comment between continuation lines
+ nfet_01v8_lvt
+ W=0.65 L=0.15
.ends X
