kind = "cells"
kit = "sky130"

[library]
cells = ["INV_1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.cdl"
