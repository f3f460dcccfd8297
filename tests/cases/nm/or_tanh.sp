* TH12_1 stand-in whose transfer curve from each input is vdd/2 (1 + tanh(slope (input - vm))), with slope_a, vm_a,
* slope_b and vm_b given by .param, and Y the greater of the two curves
.subckt TH12_1 A B Y VPWR VGND VPB VNB
BY Y VGND V = v(VPWR,VGND)/2*(1 + max(tanh({slope_a}*(v(A,VGND) - {vm_a})), tanh({slope_b}*(v(B,VGND) - {vm_b}))))
.ends TH12_1
