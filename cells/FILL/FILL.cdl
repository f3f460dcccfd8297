* FILL: rails, well and implants only
.subckt FILL VPWR VGND VPB VNB
.ends FILL
