dict create \
    inputs {A} \
    outputs {Y} \
    drive 2 \
    supplies {VPWR VGND VPB VNB} \
    function {Y {A}} \
    arcs {A {rise 1 fall 1}}
