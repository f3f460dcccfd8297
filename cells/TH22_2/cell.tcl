dict create \
    inputs {A B} \
    outputs {Y} \
    drive 2 \
    supplies {VPWR VGND VPB VNB} \
    internal Z \
    statetable {
        {1 1} 1
        {0 0} 0
        {1 0} hold
        {0 1} hold
    } \
    arcs {
        A {rise B fall !B}
        B {rise A fall !A}
    }
