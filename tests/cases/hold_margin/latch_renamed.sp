* The TH22_1 stand-in of latch.sp with its node named W in place of Z.
.subckt TH22_1 A B Y VPWR VGND VPB VNB
BY Y VGND V = v(VPWR,VGND)/2*(1 - tanh({s1}*(v(W,VGND) - {m1})))
BW VGND W I = {g}*({loop}*v(VPWR,VGND)/2*(1 - tanh({s2}*(v(Y,VGND) - {m2} - {d}*(v(A,VGND) - v(B,VGND))/v(VPWR,VGND))))
+ + (1 - {loop})*v(VPWR,VGND)/2 - v(W,VGND))
+ + {set_pull}*(1 + tanh({k}*(v(A,VGND) - v(VPWR,VGND)/2)))*(1 + tanh({k}*(v(B,VGND) - v(VPWR,VGND)/2)))/4*(0 - v(W,VGND))
+ + {reset_pull}*(1 - tanh({k}*(v(A,VGND) - v(VPWR,VGND)/2)))*(1 - tanh({k}*(v(B,VGND) - v(VPWR,VGND)/2)))/4*(v(VPWR,VGND) - v(W,VGND))
CW W VGND 1f
.ends TH22_1
