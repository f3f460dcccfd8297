* TH22_1 stand-in whose node Z is held by the loop Y = f1(Z), f2(Y) through the conductance g, with f1 and f2
* inverters of the form vdd/2 (1 - tanh(slope (V - middle))). The middle of f2 moves up by d with A high and down by d
* with B high. Both inputs high pull Z to ground through set_pull, both low pull it to VPWR through reset_pull. With
* loop at 0, f2 is vdd/2 whatever Y.
.subckt TH22_1 A B Y VPWR VGND VPB VNB
BY Y VGND V = v(VPWR,VGND)/2*(1 - tanh({s1}*(v(Z,VGND) - {m1})))
BZ VGND Z I = {g}*({loop}*v(VPWR,VGND)/2*(1 - tanh({s2}*(v(Y,VGND) - {m2} - {d}*(v(A,VGND) - v(B,VGND))/v(VPWR,VGND))))
+ + (1 - {loop})*v(VPWR,VGND)/2 - v(Z,VGND))
+ + {set_pull}*(1 + tanh({k}*(v(A,VGND) - v(VPWR,VGND)/2)))*(1 + tanh({k}*(v(B,VGND) - v(VPWR,VGND)/2)))/4*(0 - v(Z,VGND))
+ + {reset_pull}*(1 - tanh({k}*(v(A,VGND) - v(VPWR,VGND)/2)))*(1 - tanh({k}*(v(B,VGND) - v(VPWR,VGND)/2)))/4*(v(VPWR,VGND) - v(Z,VGND))
CZ Z VGND 1f
.ends TH22_1
