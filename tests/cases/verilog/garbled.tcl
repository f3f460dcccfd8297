dict create inputs {A} outputs {Y} supplies {VPWR VGND VPB VNB} function {Y {!A
