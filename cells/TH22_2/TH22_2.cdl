* TH22_2 seed: TH22_1's networks at its tuned widths with the hold nfets at 1.0 um, as in TH22_1, and an output inverter of two fingers a side, each finger at TH22_1's tuned output widths, so that it starts as TH22_1 with twice the output drive
* devices sized together by the tuning loop
* group set: MNSETA MNSETB
* group reset: MPRESETA MPRESETB
* group hold_n: MNHOLD MNHOLDA MNHOLDB
* group hold_p: MPHOLD MPHOLDA MPHOLDB
* group out_n: MNOUT0 MNOUT1
* group out_p: MPOUT0 MPOUT1
* widths before make accept: hold_n 1.000, hold_p 0.420, out_n 0.650, out_p 0.700, reset 0.750, set 0.810
* hold_n and out_n are wider than at the best point of reports/tune/TH22_2.csv, so that the cell keeps its values at fs, 0.45 V and 125 C, and make accept would narrow them again (Sizing loop, section Widths set after tuning)
.subckt TH22_2 A B Y VPWR VGND VPB VNB
MNSETA Z A set_stack VNB nfet_01v8_lvt W=0.890 L=0.15
MNSETB set_stack B VGND VNB nfet_01v8_lvt W=0.890 L=0.15
MPRESETA Z A reset_stack VPB pfet_01v8 W=0.750 L=0.15
MPRESETB reset_stack B VPWR VPB pfet_01v8 W=0.750 L=0.15
MNHOLD Z Y hold_n VNB nfet_01v8_lvt W=1.000 L=0.15
MNHOLDA hold_n A VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MNHOLDB hold_n B VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MPHOLD Z Y hold_p VPB pfet_01v8 W=0.420 L=0.15
MPHOLDA hold_p A VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDB hold_p B VPWR VPB pfet_01v8 W=0.420 L=0.15
MNOUT0 Y Z VGND VNB nfet_01v8_lvt W=0.650 L=0.15
MNOUT1 Y Z VGND VNB nfet_01v8_lvt W=0.650 L=0.15
MPOUT0 Y Z VPWR VPB pfet_01v8 W=0.560 L=0.15
MPOUT1 Y Z VPWR VPB pfet_01v8 W=0.560 L=0.15
.ends TH22_2
