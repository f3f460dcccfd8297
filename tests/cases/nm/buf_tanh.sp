* BUF_2 stand-in whose transfer curve is vdd/2 (1 + tanh(slope (A - vm))), with slope and vm given by .param
.subckt BUF_2 A Y VPWR VGND VPB VNB
BY Y VGND V = v(VPWR,VGND)/2*(1 + tanh({slope}*(v(A,VGND) - {vm})))
.ends BUF_2
