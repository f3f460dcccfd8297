* TH33_1 seed: the set nfets at 0.8 um, the narrowest on a 0.05 um step at which the slowest set (C at fs, 924.31 ns) settles before the slowest reset (A at sf, 999.73 ns) on the extracted layout, where 0.75 um sets in 1017.8 ns ("signoff sim signoff/hebal.toml settle_TH33_1" at the five 0.5 V corners), the reset pfets at 1.19 um, just under the 1.195 um room, because that reset is the slowest settle of the cell, the hold devices at the least width of 0.42 um and the output inverter at the INV_1 seed widths
* devices sized together by the tuning loop
* group set: MNSETA MNSETB MNSETC
* group reset: MPRESETA MPRESETB MPRESETC
* group hold_n: MNHOLD MNHOLDA MNHOLDB MNHOLDC
* group hold_p: MPHOLD MPHOLDA MPHOLDB MPHOLDC
* group out_n: MNOUT
* group out_p: MPOUT
* widths before make accept: hold_n 0.420, hold_p 0.420, out_n 0.650, out_p 1.000, reset 1.190, set 0.800
.subckt TH33_1 A B C Y VPWR VGND VPB VNB
MNSETA Z A set_a VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETB set_a B set_b VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETC set_b C VGND VNB nfet_01v8_lvt W=0.800 L=0.15
MPRESETA reset_a A VPWR VPB pfet_01v8 W=0.710 L=0.15
MPRESETB reset_b B reset_a VPB pfet_01v8 W=0.710 L=0.15
MPRESETC Z C reset_b VPB pfet_01v8 W=0.710 L=0.15
MNHOLD Z Y hold_n VNB nfet_01v8_lvt W=0.420 L=0.15
MNHOLDA hold_n A VGND VNB nfet_01v8_lvt W=0.420 L=0.15
MNHOLDB hold_n B VGND VNB nfet_01v8_lvt W=0.420 L=0.15
MNHOLDC hold_n C VGND VNB nfet_01v8_lvt W=0.420 L=0.15
MPHOLD Z Y hold_p VPB pfet_01v8 W=0.420 L=0.15
MPHOLDA hold_p A VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDB hold_p B VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDC hold_p C VPWR VPB pfet_01v8 W=0.420 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.650 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=0.800 L=0.15
.ends TH33_1
