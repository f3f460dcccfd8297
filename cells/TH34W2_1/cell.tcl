dict create \
    inputs {A B C D} \
    outputs {Y} \
    supplies {VPWR VGND VPB VNB} \
    internal Z \
    statetable {
        {1 1 - -} 1
        {1 - 1 -} 1
        {1 - - 1} 1
        {- 1 1 1} 1
        {0 0 0 0} 0
        {1 0 0 0} hold
        {0 1 0 0} hold
        {0 0 1 0} hold
        {0 0 0 1} hold
        {0 1 1 0} hold
        {0 1 0 1} hold
        {0 0 1 1} hold
    }
