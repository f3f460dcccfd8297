dict create \
    inputs {A B} \
    outputs {Y} \
    supplies {VPWR VGND VPB VNB} \
    function {Y {A|B}} \
    arcs {
        A {rise !B fall !B}
        B {rise !A fall !A}
    }
