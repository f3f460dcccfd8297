* TH22_1 seed: the design review R11 sizing with the set nfets at 0.9 um and the reset pfets at 1.08 um, so that the gate contacts of both stacks fit between them, the hold pfets at the least width of 0.42 um, the hold nfets at 1.0 um, so that the hold stack keeps a stored 1 at fs, 0.45 V and 125 C under mismatch, and the output inverter at the INV_1 seed widths
* devices sized together by the tuning loop
* group set: MNSETA MNSETB
* group reset: MPRESETA MPRESETB
* group hold_n: MNHOLD MNHOLDA MNHOLDB
* group hold_p: MPHOLD MPHOLDA MPHOLDB
* group out_n: MNOUT
* group out_p: MPOUT
* widths before make accept: hold_n 1.000, hold_p 0.420, out_n 0.650, out_p 1.000, reset 1.080, set 0.900
* hold_n is wider than at the best point of reports/tune/TH22_1.csv, and make accept would narrow it again (Sizing loop, section Widths set after tuning)
.subckt TH22_1 A B Y VPWR VGND VPB VNB
MNSETA Z A set_stack VNB nfet_01v8_lvt W=0.810 L=0.15
MNSETB set_stack B VGND VNB nfet_01v8_lvt W=0.810 L=0.15
MPRESETA Z A reset_stack VPB pfet_01v8 W=0.750 L=0.15
MPRESETB reset_stack B VPWR VPB pfet_01v8 W=0.750 L=0.15
MNHOLD Z Y hold_n VNB nfet_01v8_lvt W=1.000 L=0.15
MNHOLDA hold_n A VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MNHOLDB hold_n B VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MPHOLD Z Y hold_p VPB pfet_01v8 W=0.420 L=0.15
MPHOLDA hold_p A VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDB hold_p B VPWR VPB pfet_01v8 W=0.420 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.650 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=0.700 L=0.15
.ends TH22_1
