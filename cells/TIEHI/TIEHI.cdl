* TIEHI seed: the pull-up pfet at 1.19 um as design review R25 asks, because at 0.42 um it drops 32.5 mV at sf under the 1 nA of tie_TIEHI, over the 10 mV bound, and at 1.19 um 6.16 mV (schematic, signoff sim --schematic), and the hold nfet at the least width of 0.42 um
* devices sized together by the tuning loop
* group pull: MPOUT
* group hold: MNHOLD
.subckt TIEHI HI VPWR VGND VPB VNB
MPOUT HI low VPWR VPB pfet_01v8 W=1.19 L=0.15
MNHOLD low HI VGND VNB nfet_01v8_lvt W=0.42 L=0.15
.ends TIEHI
