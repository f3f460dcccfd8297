* TH34W2_1 seed: the set nfets at 1.0 um, so that the series path through B, C and D sets at fs, 0.45 V and 125 C under mismatch, the reset pfets at 1.19 um, just under the 1.195 um that the floorplan leaves, the hold pfets at the least width of 0.42 um, the hold nfets at 1.0 um, so that the hold stack keeps a stored 1 there, and the output inverter at the INV_1 seed widths
* devices sized together by the tuning loop
* group set: MNSETA MNSETAB MNSETAC MNSETAD MNSETB MNSETC MNSETD
* group reset: MPRESETA MPRESETB MPRESETC MPRESETD
* group hold_n: MNHOLD MNHOLDA MNHOLDB MNHOLDC MNHOLDD
* group hold_p: MPHOLD MPHOLDA MPHOLDAB MPHOLDAC MPHOLDAD MPHOLDB MPHOLDC MPHOLDD
* group out_n: MNOUT
* group out_p: MPOUT
* widths before make accept: hold_n 1.000, hold_p 0.420, out_n 0.650, out_p 1.000, reset 1.190, set 1.000
* hold_n and set are wider than at the best point of reports/tune/TH34W2_1.csv, so that the cell keeps and takes its values at fs, 0.45 V and 125 C, and make accept would narrow them again (Sizing loop, section Widths set after tuning)
.subckt TH34W2_1 A B C D Y VPWR VGND VPB VNB
MNSETA Z A set_a VNB nfet_01v8_lvt W=1.000 L=0.15
MNSETAB set_a B VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MNSETAC set_a C VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MNSETAD set_a D VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MNSETB set_b B VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MNSETC set_c C set_b VNB nfet_01v8_lvt W=1.000 L=0.15
MNSETD Z D set_c VNB nfet_01v8_lvt W=1.000 L=0.15
MPRESETB reset_b B VPWR VPB pfet_01v8 W=0.950 L=0.15
MPRESETA reset_a A reset_b VPB pfet_01v8 W=0.950 L=0.15
MPRESETC reset_c C reset_a VPB pfet_01v8 W=0.950 L=0.15
MPRESETD Z D reset_c VPB pfet_01v8 W=0.950 L=0.15
MNHOLD Z Y hold_n VNB nfet_01v8_lvt W=1.000 L=0.15
MNHOLDA hold_n A VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MNHOLDB hold_n B VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MNHOLDC hold_n C VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MNHOLDD hold_n D VGND VNB nfet_01v8_lvt W=1.000 L=0.15
MPHOLD Z Y hold_p VPB pfet_01v8 W=0.420 L=0.15
MPHOLDA hold_p A hold_q VPB pfet_01v8 W=0.420 L=0.15
MPHOLDAB hold_p B hold_b VPB pfet_01v8 W=0.420 L=0.15
MPHOLDAC hold_b C hold_c VPB pfet_01v8 W=0.420 L=0.15
MPHOLDAD hold_c D hold_q VPB pfet_01v8 W=0.420 L=0.15
MPHOLDB hold_q B VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDC hold_q C VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDD hold_q D VPWR VPB pfet_01v8 W=0.420 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.650 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=0.700 L=0.15
.ends TH34W2_1
