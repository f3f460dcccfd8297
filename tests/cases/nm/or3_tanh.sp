* TH13_1 stand-in whose transfer curve from each input is vdd/2 (1 + tanh(slope (input - vm))), with the slope and vm
* of each input given by .param, and Y the greatest of the three curves
.subckt TH13_1 A B C Y VPWR VGND VPB VNB
BY Y VGND V = v(VPWR,VGND)/2*(1 + max(max(tanh({slope_a}*(v(A,VGND) - {vm_a})), tanh({slope_b}*(v(B,VGND) - {vm_b}))), tanh({slope_c}*(v(C,VGND) - {vm_c}))))
.ends TH13_1
