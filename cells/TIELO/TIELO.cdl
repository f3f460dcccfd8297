* TIELO seed: the pull-down nfet at 1.19 um as design review R25 asks, as two fingers of 0.595 um because the n stripe holds 1.035 um, since one nfet of 0.42 um rises 23.3 mV at fs under the 1 nA of tie_TIELO, over the 10 mV bound, and the two fingers rise 4.07 mV (schematic, signoff sim --schematic), and the hold pfet at the least width of 0.42 um
* devices sized together by the tuning loop
* group pull: MNOUTA MNOUTB
* group hold: MPHOLD
.subckt TIELO LO VPWR VGND VPB VNB
MNOUTA LO high VGND VNB nfet_01v8_lvt W=0.595 L=0.15
MNOUTB LO high VGND VNB nfet_01v8_lvt W=0.595 L=0.15
MPHOLD high LO VPWR VPB pfet_01v8 W=0.42 L=0.15
.ends TIELO
