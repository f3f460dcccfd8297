kind = "cells"
kit = "sky130"

[library]
cells = ["FINGERS"]
layout = "build/gds/{cell}.gds"
schematic = "schematic/{cell}.cdl"
