dict create \
    inputs {A B} \
    outputs {Y} \
    supplies {VPWR VGND VPB VNB} \
    internal Z
