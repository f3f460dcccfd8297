* model library whose section never ends

.lib tt
.param mc_mm_switch=0
.include "corners/tt.spice"
