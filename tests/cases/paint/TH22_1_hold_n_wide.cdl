* TH22_1 with the n hold stripe 5 nm wider than its floorplan allows
.subckt TH22_1 A B Y VPWR VGND VPB VNB
MNSETA Z A set_stack VNB nfet_01v8_lvt W=0.9 L=0.15
MNSETB set_stack B VGND VNB nfet_01v8_lvt W=0.9 L=0.15
MPRESETA Z A reset_stack VPB pfet_01v8 W=1.08 L=0.15
MPRESETB reset_stack B VPWR VPB pfet_01v8 W=1.08 L=0.15
MNHOLD Z Y hold_n VNB nfet_01v8_lvt W=1.095 L=0.15
MNHOLDA hold_n A VGND VNB nfet_01v8_lvt W=1.095 L=0.15
MNHOLDB hold_n B VGND VNB nfet_01v8_lvt W=1.095 L=0.15
MPHOLD Z Y hold_p VPB pfet_01v8 W=0.42 L=0.15
MPHOLDA hold_p A VPWR VPB pfet_01v8 W=0.42 L=0.15
MPHOLDB hold_p B VPWR VPB pfet_01v8 W=0.42 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.65 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends TH22_1
