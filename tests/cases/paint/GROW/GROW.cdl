* GROW: a test cell of tests/floorplan.test and tests/tune.test, not a
* library cell. It is painted in three sites up to an n width of 0.67 um and
* in four sites beyond.
* group n: MN0
* group p: MP0
.subckt GROW A Y VPWR VGND VPB VNB
MN0 Y A VGND VNB nfet_01v8_lvt W=0.65 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.0 L=0.15
.ends GROW
