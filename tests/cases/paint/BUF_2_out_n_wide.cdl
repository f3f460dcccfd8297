* BUF_2 with output nfets 5 nm wider than its floorplan leaves
.subckt BUF_2 A Y VPWR VGND VPB VNB
MNIN inverted A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MPIN inverted A VPWR VPB pfet_01v8 W=0.64 L=0.15
MNOUT0 Y inverted VGND VNB nfet_01v8_lvt W=0.91 L=0.15
MNOUT1 Y inverted VGND VNB nfet_01v8_lvt W=0.91 L=0.15
MPOUT0 Y inverted VPWR VPB pfet_01v8 W=1.0 L=0.15
MPOUT1 Y inverted VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends BUF_2
