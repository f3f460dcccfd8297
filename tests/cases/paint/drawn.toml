kind = "cells"
kit = "sky130"

[library]
cells = ["CELL", "TAP"]
layout = "build/gds/{cell}.gds"
schematic = "schematic/{cell}.cdl"
lef = "build/lef/{cell}.lef"
tap = "TAP"

[[cell]]
name = "TAP"
verilog = ""
ports = "VPWR VGND VPB VNB"
reason = "a tap cell has no logic"
