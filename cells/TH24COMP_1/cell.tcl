dict create \
    inputs {A B C D} \
    outputs {Y} \
    supplies {VPWR VGND VPB VNB} \
    internal Z \
    statetable {
        {1 - 1 -} 1
        {1 - - 1} 1
        {- 1 1 -} 1
        {- 1 - 1} 1
        {0 0 0 0} 0
        {1 0 0 0} hold
        {0 1 0 0} hold
        {1 1 0 0} hold
        {0 0 1 0} hold
        {0 0 0 1} hold
        {0 0 1 1} hold
    } \
    arcs {
        A {rise !B&(C|D) fall !B&!C&!D}
        B {rise !A&(C|D) fall !A&!C&!D}
        C {rise !D&(A|B) fall !A&!B&!D}
        D {rise !C&(A|B) fall !A&!B&!C}
    }
