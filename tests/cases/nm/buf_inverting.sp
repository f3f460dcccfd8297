* BUF_2 stand-in that inverts, vdd/2 (1 - tanh(slope (A - vm))), so that its gain never reaches +1
.subckt BUF_2 A Y VPWR VGND VPB VNB
BY Y VGND V = v(VPWR,VGND)/2*(1 - tanh({slope}*(v(A,VGND) - {vm})))
.ends BUF_2
