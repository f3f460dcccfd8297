* model library with a subcircuit call in its section

.lib tt
.param mc_mm_switch=0
.include "corners/tt.spice"
xcell a b cell
.endl tt
