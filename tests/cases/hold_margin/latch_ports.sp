* The TH22_1 stand-in of latch.sp with Y after the supplies.
.subckt TH22_1 A B VPWR VGND VPB VNB Y
BY Y VGND V = v(VPWR,VGND)/2*(1 - tanh({s1}*(v(Z,VGND) - {m1})))
BZ VGND Z I = {g}*({loop}*v(VPWR,VGND)/2*(1 - tanh({s2}*(v(Y,VGND) - {m2} - {d}*(v(A,VGND) - v(B,VGND))/v(VPWR,VGND))))
+ + (1 - {loop})*v(VPWR,VGND)/2 - v(Z,VGND))
+ + {set_pull}*(1 + tanh({k}*(v(A,VGND) - v(VPWR,VGND)/2)))*(1 + tanh({k}*(v(B,VGND) - v(VPWR,VGND)/2)))/4*(0 - v(Z,VGND))
+ + {reset_pull}*(1 - tanh({k}*(v(A,VGND) - v(VPWR,VGND)/2)))*(1 - tanh({k}*(v(B,VGND) - v(VPWR,VGND)/2)))/4*(v(VPWR,VGND) - v(Z,VGND))
CZ Z VGND 1f
.ends TH22_1
