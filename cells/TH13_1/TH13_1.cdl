* TH13_1 seed: the widths of sky130_fd_sc_hd__or3_1 in the base device pair, the NOR's series pfets (A next to VPWR) and its nfets at 0.42 um and the output inverter at 0.65 and 1.0 um, with which the schematic keeps 82.17 mV of margin at fs and settles within 1204.7 ns at sf ("signoff sim signoff/hebal.toml nm_TH13_1 settle_TH13_1 --schematic" at the five 0.5 V corners and tt_025C_1v80), so the pull-up is not widened
* devices sized together by the tuning loop
* group pull_up: MPA MPB MPC
* group pull_down: MNA MNB MNC
* group out_n: MNOUT
* group out_p: MPOUT
* widths before make accept: out_n 0.650, out_p 1.000, pull_down 0.420, pull_up 0.420
* out_n and pull_down are wider than at the best point of reports/tune/TH13_1.csv, so that Y keeps its low and Z falls at fs, 0.45 V and 125 C, and make accept would narrow them again (Sizing loop, section Widths set after tuning)
.subckt TH13_1 A B C Y VPWR VGND VPB VNB
MPA pull_a A VPWR VPB pfet_01v8 W=0.620 L=0.15
MPB pull_b B pull_a VPB pfet_01v8 W=0.620 L=0.15
MPC Z C pull_b VPB pfet_01v8 W=0.620 L=0.15
MNA Z A VGND VNB nfet_01v8_lvt W=0.600 L=0.15
MNB Z B VGND VNB nfet_01v8_lvt W=0.600 L=0.15
MNC Z C VGND VNB nfet_01v8_lvt W=0.600 L=0.15
MNOUT Y Z VGND VNB nfet_01v8_lvt W=0.960 L=0.15
MPOUT Y Z VPWR VPB pfet_01v8 W=0.700 L=0.15
.ends TH13_1
