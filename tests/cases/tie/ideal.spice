* Tie cells of ideal elements for tests/tie.test. Each output sits on its
* rail through a resistor of {r}, so that a load of 1 nA moves it by
* 1 nA x r from the rail. The internal nodes carry the names that the benches
* set with .nodeset.
.subckt TIEHI HI VPWR VGND VPB VNB
RPULL VPWR HI {r}
RHOLD low VGND 1k
.ends TIEHI

.subckt TIELO LO VPWR VGND VPB VNB
RPULL LO VGND {r}
RHOLD VPWR high 1k
.ends TIELO
