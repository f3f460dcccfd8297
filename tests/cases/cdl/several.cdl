* three cells; only the one asked for is read
.subckt A1 A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.1 L=0.15
.ends A1
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.5 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.75 L=0.15
.ends X
.subckt Z VPWR VGND VPB VNB
.ends Z
