dict create \
    inputs {A B} \
    outputs {Y} \
    supplies {VPWR VGND VPB VNB} \
    internal Z \
    statetable {
        {1 1} 1
        {0 0} 0
        {1 x} hold
        {0 1} hold
    }
