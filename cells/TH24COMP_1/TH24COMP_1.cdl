* TH24COMP_1 seed: the reset pfets at the room of 1.185 um, one finger each, at which the extracted reset from A settled in 1621.2 ns at sf on the first floorplan, the set nfets at 0.65 um, at which the set from C settled in 1035.1 ns at fs, because with the reset pfets at 1.19 um set nfets of 0.85 um slowed that reset from 1425.9 to 1477.1 ns, the hold pfets at the least width of 0.42 um, the hold nfets at 1.05 um, so that the hold stack keeps a stored 1 at fs, 0.45 V and 125 C under mismatch, and the output inverter at the INV_1 seed widths
* devices sized together by the tuning loop
* group set: MNSETA MNSETB MNSETC MNSETD
* group reset: MPRESETA MPRESETB MPRESETC MPRESETD
* group hold_n: MNHOLD MNHOLDA MNHOLDB MNHOLDC MNHOLDD
* group hold_p: MPHOLD MPHOLDA MPHOLDB MPHOLDC MPHOLDD
* group out_n: MNOUT
* group out_p: MPOUT
* widths before make accept: hold_n 1.050, hold_p 0.420, out_n 0.650, out_p 1.000, reset 1.185, set 0.650
* hold_n, set and reset are wider than at the best point of reports/tune/TH24COMP_1.csv, so that the cell takes its values at fs, 0.45 V and 125 C and resets within 2250 ns at sf, and make accept would narrow them again (Sizing loop, section Widths set after tuning)
.subckt TH24COMP_1 A B C D Y VPWR VGND VPB VNB
MNSETA Z A set_m VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETB Z B set_m VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETC set_m C VGND VNB nfet_01v8_lvt W=0.800 L=0.15
MNSETD set_m D VGND VNB nfet_01v8_lvt W=0.800 L=0.15
MPRESETB reset_b B VPWR VPB pfet_01v8 W=0.950 L=0.15
MPRESETA reset_a A reset_b VPB pfet_01v8 W=0.950 L=0.15
MPRESETC reset_c C reset_a VPB pfet_01v8 W=0.950 L=0.15
MPRESETD Z D reset_c VPB pfet_01v8 W=0.950 L=0.15
MNHOLD Z Y hold_n VNB nfet_01v8_lvt W=1.050 L=0.15
MNHOLDA hold_n A VGND VNB nfet_01v8_lvt W=1.050 L=0.15
MNHOLDB hold_n B VGND VNB nfet_01v8_lvt W=1.050 L=0.15
MNHOLDC hold_n C VGND VNB nfet_01v8_lvt W=1.050 L=0.15
MNHOLDD hold_n D VGND VNB nfet_01v8_lvt W=1.050 L=0.15
MPHOLD Z Y hold_p VPB pfet_01v8 W=0.420 L=0.15
MPHOLDA hold_p A hold_ab VPB pfet_01v8 W=0.420 L=0.15
MPHOLDB hold_ab B VPWR VPB pfet_01v8 W=0.420 L=0.15
MPHOLDC hold_p C hold_cd VPB pfet_01v8 W=0.420 L=0.15
MPHOLDD hold_cd D VPWR VPB pfet_01v8 W=0.420 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.650 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=0.700 L=0.15
.ends TH24COMP_1
