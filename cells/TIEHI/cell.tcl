dict create inputs {} outputs {HI} supplies {VPWR VGND VPB VNB} function {HI 1} arcs {}
