dict create \
    inputs {A B C} \
    outputs {Y} \
    supplies {VPWR VGND VPB VNB} \
    internal Z \
    statetable {
        {1 1 1} 1
        {0 0 0} 0
        {1 1 0} hold
        {1 0 1} hold
        {0 1 1} hold
        {1 0 0} hold
        {0 1 0} hold
        {0 0 1} hold
    } \
    arcs {
        A {rise B&C fall !B&!C}
        B {rise A&C fall !A&!C}
        C {rise A&B fall !A&!B}
    }
