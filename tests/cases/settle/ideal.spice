* Ideal cells for tests/settle.test. Each pulls Y up through 100 Mohm when its
* set condition holds and down through 50 Mohm when its reset condition holds,
* and holds Y otherwise, so that Y settles into 2 fF with time constants of
* 200 ns rising and 100 ns falling.

.subckt INV_1 A Y VPWR VGND VPB VNB
BUP VPWR Y I = v(a) < 0.5*v(vpwr) ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = v(a) >= 0.5*v(vpwr) ? v(y) / 5e7 : 0
.ends INV_1

.subckt INV_2 A Y VPWR VGND VPB VNB
BUP VPWR Y I = v(a) < 0.5*v(vpwr) ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = v(a) >= 0.5*v(vpwr) ? v(y) / 5e7 : 0
.ends INV_2

.subckt BUF_2 A Y VPWR VGND VPB VNB
BUP VPWR Y I = v(a) > 0.5*v(vpwr) ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = v(a) <= 0.5*v(vpwr) ? v(y) / 5e7 : 0
.ends BUF_2

.subckt TH22_1 A B Y VPWR VGND VPB VNB
BUP VPWR Y I = (v(a) > 0.5*v(vpwr)) && (v(b) > 0.5*v(vpwr)) ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = (v(a) < 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) ? v(y) / 5e7 : 0
.ends TH22_1

.subckt TH22_2 A B Y VPWR VGND VPB VNB
BUP VPWR Y I = (v(a) > 0.5*v(vpwr)) && (v(b) > 0.5*v(vpwr)) ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = (v(a) < 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) ? v(y) / 5e7 : 0
.ends TH22_2

.subckt TH23_1 A B C Y VPWR VGND VPB VNB
BUP VPWR Y I = (v(a) > 0.5*v(vpwr)) + (v(b) > 0.5*v(vpwr)) + (v(c) > 0.5*v(vpwr)) >= 2 ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = (v(a) < 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) && (v(c) < 0.5*v(vpwr)) ? v(y) / 5e7 : 0
.ends TH23_1

.subckt TH34W2_1 A B C D Y VPWR VGND VPB VNB
BUP VPWR Y I = 2 * (v(a) > 0.5*v(vpwr)) + (v(b) > 0.5*v(vpwr)) + (v(c) > 0.5*v(vpwr)) + (v(d) > 0.5*v(vpwr)) >= 3 ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = (v(a) < 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) && (v(c) < 0.5*v(vpwr)) && (v(d) < 0.5*v(vpwr)) ? v(y) / 5e7 : 0
.ends TH34W2_1

.subckt TH12_1 A B Y VPWR VGND VPB VNB
BUP VPWR Y I = (v(a) > 0.5*v(vpwr)) || (v(b) > 0.5*v(vpwr)) ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = (v(a) < 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) ? v(y) / 5e7 : 0
.ends TH12_1

.subckt TH13_1 A B C Y VPWR VGND VPB VNB
BUP VPWR Y I = (v(a) > 0.5*v(vpwr)) || (v(b) > 0.5*v(vpwr)) || (v(c) > 0.5*v(vpwr)) ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = (v(a) < 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) && (v(c) < 0.5*v(vpwr)) ? v(y) / 5e7 : 0
.ends TH13_1

.subckt TH33_1 A B C Y VPWR VGND VPB VNB
BUP VPWR Y I = (v(a) > 0.5*v(vpwr)) && (v(b) > 0.5*v(vpwr)) && (v(c) > 0.5*v(vpwr)) ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = (v(a) < 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) && (v(c) < 0.5*v(vpwr)) ? v(y) / 5e7 : 0
.ends TH33_1

.subckt TH24COMP_1 A B C D Y VPWR VGND VPB VNB
BUP VPWR Y I = ((v(a) > 0.5*v(vpwr)) || (v(b) > 0.5*v(vpwr))) && ((v(c) > 0.5*v(vpwr)) || (v(d) > 0.5*v(vpwr))) ? (v(vpwr) - v(y)) / 1e8 : 0
BDOWN Y VGND I = (v(a) < 0.5*v(vpwr)) && (v(b) < 0.5*v(vpwr)) && (v(c) < 0.5*v(vpwr)) && (v(d) < 0.5*v(vpwr)) ? v(y) / 5e7 : 0
.ends TH24COMP_1
