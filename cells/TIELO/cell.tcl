dict create inputs {} outputs {LO} supplies {VPWR VGND VPB VNB} function {LO 0} arcs {}
