* TH33_1 seed: the set nfets as two equal stacks in parallel, every finger at 0.8 um, so that the set stack wins against the leakage of the hold pfets at fs, 0.45 V and 125 C under mismatch, the reset pfets at 1.19 um, just under the 1.195 um room, because that reset is the slowest settle of the cell, the hold pfets at the least width of 0.42 um, the hold nfets at 1.05 um, so that the hold stack keeps a stored 1 there, and the output inverter at the INV_1 seed widths
* devices sized together by the tuning loop
* group set: MNSETA0 MNSETB0 MNSETC0 MNSETA1 MNSETB1 MNSETC1
* group reset: MPRESETA MPRESETB MPRESETC
* group hold_n: MNHOLD MNHOLDA MNHOLDB MNHOLDC
* group hold_p: MPHOLD MPHOLDA MPHOLDB MPHOLDC
* group out_n: MNOUT
* group out_p: MPOUT
* widths before make accept: hold_n 1.050, hold_p 0.420, out_n 0.650, out_p 1.000, reset 1.190, set 0.800
* hold_n is wider than at the best point of reports/tune/TH33_1.csv, where the set stack had one finger, and make accept would narrow hold_n again (Sizing loop, section Widths set after tuning)
.subckt TH33_1 A B C Y VPWR VGND VPB VNB
MNSETA0 Z A set_a0 VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETB0 set_a0 B set_b0 VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETC0 set_b0 C VGND VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETA1 Z A set_a1 VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETB1 set_a1 B set_b1 VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETC1 set_b1 C VGND VNB nfet_01v8_lvt W=0.800 L=0.15
MPRESETA reset_a A VPWR VPB pfet_01v8 W=0.710 L=0.15
MPRESETB reset_b B reset_a VPB pfet_01v8 W=0.710 L=0.15
MPRESETC Z C reset_b VPB pfet_01v8 W=0.710 L=0.15
MNHOLD Z Y hold_n VNB nfet_01v8_lvt W=1.050 L=0.15
MNHOLDA hold_n A VGND VNB nfet_01v8_lvt W=1.050 L=0.15
MNHOLDB hold_n B VGND VNB nfet_01v8_lvt W=1.050 L=0.15
MNHOLDC hold_n C VGND VNB nfet_01v8_lvt W=1.050 L=0.15
MPHOLD Z Y hold_p VPB pfet_01v8 W=0.420 L=0.15
MPHOLDA hold_p A VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDB hold_p B VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDC hold_p C VPWR VPB pfet_01v8 W=0.420 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.650 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=0.800 L=0.15
.ends TH33_1
