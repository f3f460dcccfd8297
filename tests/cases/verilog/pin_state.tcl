dict create \
    inputs {A state} \
    outputs {Y} \
    supplies {VPWR VGND VPB VNB} \
    statetable {
        {1 1} 1
        {0 0} 0
        {1 0} hold
        {0 1} hold
    }
