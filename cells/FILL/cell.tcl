dict create \
    inputs {} \
    outputs {} \
    supplies {VPWR VGND VPB VNB} \
    function {}
