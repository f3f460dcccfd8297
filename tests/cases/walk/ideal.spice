* Ideal cells for tests/walk.test. INV_1 switches at load_threshold times
* VPWR. TH22_1 keeps its state on a 1 pF node, charged towards VPWR through
* set_g when A and B are high and towards VGND through 1 uS when both are low.
* At a hold vector the node leaks to VGND through leak_g, and Y stands below
* the node by drop_a (A high) or drop_b (B high) times the node's level.
* TH12_1 drives Y to VPWR when A or B is high, and else to low_level times
* VPWR.

.param load_threshold=0.5 set_g=1e-6 leak_g=0 drop_a=0 drop_b=0 low_level=0

.subckt INV_1 A Y VPWR VGND VPB VNB
BY Y VGND V = v(a) > {load_threshold}*v(vpwr) ? 0 : v(vpwr)
.ends INV_1

.subckt TH22_1 A B Y VPWR VGND VPB VNB
CSTATE state VGND 1p
BSET VPWR state I = (v(a) > 0.5*v(vpwr)) && (v(b) > 0.5*v(vpwr)) ? {set_g}*(v(vpwr) - v(state)) : 0
BRESET state VGND I = (v(a) < 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) ? 1e-6*v(state) : 0
BLEAK state VGND I = (v(a) > 0.5*v(vpwr)) != (v(b) > 0.5*v(vpwr)) ? {leak_g}*v(state) : 0
BY Y VGND V = v(state)*(1 - ((v(a) > 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) ? {drop_a} : 0)
+ - ((v(a) < 0.5*v(vpwr)) && (v(b) > 0.5*v(vpwr)) ? {drop_b} : 0))
.ends TH22_1

.subckt TH12_1 A B Y VPWR VGND VPB VNB
BY Y VGND V = (v(a) > 0.5*v(vpwr)) || (v(b) > 0.5*v(vpwr)) ? v(vpwr) : {low_level}*v(vpwr)
.ends TH12_1
