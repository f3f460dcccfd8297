* w_offgrid_nm
.subckt X A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.421 L=0.15
.ends X
