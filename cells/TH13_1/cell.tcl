dict create \
    inputs {A B C} \
    outputs {Y} \
    supplies {VPWR VGND VPB VNB} \
    function {Y {A|B|C}} \
    arcs {
        A {rise !B&!C fall !B&!C}
        B {rise !A&!C fall !A&!C}
        C {rise !A&!B fall !A&!B}
    }
