* TH23_1 seed: the set nfets at 0.675 um, at which, with the hold nfets at 0.42 um, the slowest set at fs and the slowest reset at sf both settled within 1000 ns, the reset pfets at 1.185 um, the widest that the gate contacts below them leave, the hold pfets at the least width of 0.42 um, the hold nfets at 0.97 um, the room of the floorplan, so that the hold stack keeps a stored 1 at fs, 0.45 V and 125 C under mismatch, and the output inverter at the INV_1 seed widths
* devices sized together by the tuning loop
* group set: MNSETA MNSETAB MNSETAC MNSETB MNSETBC
* group reset: MPRESETA MPRESETB MPRESETC
* group hold_n: MNHOLD MNHOLDA MNHOLDB MNHOLDC
* group hold_p: MPHOLD MPHOLDA MPHOLDAB MPHOLDAC MPHOLDB MPHOLDBC
* group out_n: MNOUT
* group out_p: MPOUT
* widths before make accept: hold_n 0.970, hold_p 0.420, out_n 0.650, out_p 1.000, reset 1.185, set 0.675
* hold_n and set are wider than at the best point of reports/tune/TH23_1.csv, so that the cell keeps and takes its values at fs, 0.45 V and 125 C, and make accept would narrow them again (Sizing loop, section Widths set after tuning)
.subckt TH23_1 A B C Y VPWR VGND VPB VNB
MNSETA Z A set_a VNB nfet_01v8_lvt W=0.850 L=0.15
MNSETAB set_a B VGND VNB nfet_01v8_lvt W=0.850 L=0.15
MNSETAC set_a C VGND VNB nfet_01v8_lvt W=0.850 L=0.15
MNSETB Z B set_bc VNB nfet_01v8_lvt W=0.850 L=0.15
MNSETBC set_bc C VGND VNB nfet_01v8_lvt W=0.850 L=0.15
MPRESETA Z A reset_a VPB pfet_01v8 W=0.705 L=0.15
MPRESETB reset_a B reset_b VPB pfet_01v8 W=0.705 L=0.15
MPRESETC reset_b C VPWR VPB pfet_01v8 W=0.705 L=0.15
MNHOLD Z Y hold_n VNB nfet_01v8_lvt W=0.970 L=0.15
MNHOLDA hold_n A VGND VNB nfet_01v8_lvt W=0.970 L=0.15
MNHOLDB hold_n B VGND VNB nfet_01v8_lvt W=0.970 L=0.15
MNHOLDC hold_n C VGND VNB nfet_01v8_lvt W=0.970 L=0.15
MPHOLD Z Y hold_p VPB pfet_01v8 W=0.420 L=0.15
MPHOLDA hold_p A hold_a VPB pfet_01v8 W=0.420 L=0.15
MPHOLDAB hold_a B VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDAC hold_a C VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDB hold_p B hold_bc VPB pfet_01v8 W=0.420 L=0.15
MPHOLDBC hold_bc C VPWR VPB pfet_01v8 W=0.420 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.650 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=0.700 L=0.15
.ends TH23_1
