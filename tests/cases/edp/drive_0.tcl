dict create \
    inputs {A} \
    outputs {Y} \
    drive 0 \
    supplies {VPWR VGND VPB VNB} \
    function {Y {!A}} \
    arcs {A {rise 1 fall 1}}
