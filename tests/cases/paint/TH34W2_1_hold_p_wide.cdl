* TH34W2_1 with the hold pfets 5 nm wider than its floorplan allows
.subckt TH34W2_1 A B C D Y VPWR VGND VPB VNB
MNSETA Z A set_a VNB nfet_01v8_lvt W=0.85 L=0.15
MNSETAB set_a B VGND VNB nfet_01v8_lvt W=0.85 L=0.15
MNSETAC set_a C VGND VNB nfet_01v8_lvt W=0.85 L=0.15
MNSETAD set_a D VGND VNB nfet_01v8_lvt W=0.85 L=0.15
MNSETB set_b B VGND VNB nfet_01v8_lvt W=0.85 L=0.15
MNSETC set_c C set_b VNB nfet_01v8_lvt W=0.85 L=0.15
MNSETD Z D set_c VNB nfet_01v8_lvt W=0.85 L=0.15
MPRESETA reset_a A VPWR VPB pfet_01v8 W=1.19 L=0.15
MPRESETB reset_b B reset_a VPB pfet_01v8 W=1.19 L=0.15
MPRESETC reset_c C reset_b VPB pfet_01v8 W=1.19 L=0.15
MPRESETD Z D reset_c VPB pfet_01v8 W=1.19 L=0.15
MNHOLD Z Y hold_n VNB nfet_01v8_lvt W=0.42 L=0.15
MNHOLDA hold_n A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MNHOLDB hold_n B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MNHOLDC hold_n C VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MNHOLDD hold_n D VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MPHOLD Z Y hold_p VPB pfet_01v8 W=0.525 L=0.15
MPHOLDA hold_p A hold_q VPB pfet_01v8 W=0.525 L=0.15
MPHOLDAB hold_p B hold_b VPB pfet_01v8 W=0.525 L=0.15
MPHOLDAC hold_b C hold_c VPB pfet_01v8 W=0.525 L=0.15
MPHOLDAD hold_c D hold_q VPB pfet_01v8 W=0.525 L=0.15
MPHOLDB hold_q B VPWR VPB pfet_01v8 W=0.525 L=0.15
MPHOLDC hold_q C VPWR VPB pfet_01v8 W=0.525 L=0.15
MPHOLDD hold_q D VPWR VPB pfet_01v8 W=0.525 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.65 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends TH34W2_1
