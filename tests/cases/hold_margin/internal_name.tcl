dict create \
    inputs {A B} \
    outputs {Y} \
    supplies {VPWR VGND VPB VNB} \
    internal 1Z \
    statetable {
        {1 1} 1
        {0 0} 0
        {1 0} hold
        {0 1} hold
    }
