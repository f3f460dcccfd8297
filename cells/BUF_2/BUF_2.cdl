* BUF_2 seed: the widths of sky130_fd_sc_hd__buf_2 in the base device pair, an input inverter at the least n width driving an output stage that starts as INV_2 does
* devices sized together by the tuning loop
* group in_n: MNIN
* group in_p: MPIN
* group out_n: MNOUT0 MNOUT1
* group out_p: MPOUT0 MPOUT1
* widths before make accept: in_n 0.420, in_p 0.640, out_n 0.650, out_p 1.000
.subckt BUF_2 A Y VPWR VGND VPB VNB
MNIN inverted A VGND VNB nfet_01v8_lvt W=0.500 L=0.15
MPIN inverted A VPWR VPB pfet_01v8 W=0.705 L=0.15
MNOUT0 Y inverted VGND VNB nfet_01v8_lvt W=0.455 L=0.15
MNOUT1 Y inverted VGND VNB nfet_01v8_lvt W=0.455 L=0.15
MPOUT0 Y inverted VPWR VPB pfet_01v8 W=0.600 L=0.15
MPOUT1 Y inverted VPWR VPB pfet_01v8 W=0.600 L=0.15
.ends BUF_2
