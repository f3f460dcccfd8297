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
    } \
    arcs {
        A {rise (B|C|D)&!(B&C&D) fall !B&!C&!D}
        B {rise A&!C&!D|!A&C&D fall !A&!C&!D}
        C {rise A&!B&!D|!A&B&D fall !A&!B&!D}
        D {rise A&!B&!C|!A&B&C fall !A&!B&!C}
    }
