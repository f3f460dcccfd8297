* TH12_1 seed: the widths of sky130_fd_sc_hd__or2_1 in the base device pair, the NOR pfets at its 0.42 um, at which the schematic keeps a margin of at least 82.1 mV (fs) and settles within 790.2 ns (sf) at the five 0.5 V corners, so no pfet is widened
* devices sized together by the tuning loop
* group pull_up: MPA MPB
* group pull_down: MNA MNB
* group out_n: MNOUT
* group out_p: MPOUT
* widths before make accept: out_n 0.650, out_p 1.000, pull_down 0.420, pull_up 0.420
* out_n and pull_down are wider than at the best point of reports/tune/TH12_1.csv, so that Y keeps its low and Z falls at fs, 0.45 V and 125 C, and make accept would narrow them again (Sizing loop, section Widths set after tuning)
.subckt TH12_1 A B Y VPWR VGND VPB VNB
MPA stack A VPWR VPB pfet_01v8 W=0.620 L=0.15
MPB Z B stack VPB pfet_01v8 W=0.620 L=0.15
MNA Z A VGND VNB nfet_01v8_lvt W=0.600 L=0.15
MNB Z B VGND VNB nfet_01v8_lvt W=0.600 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.960 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=0.700 L=0.15
.ends TH12_1
