* model library with two corners

.lib tt
.param mc_mm_switch=0
* models
.include "corners/tt.spice"
.endl tt

.lib tt_mm
.param mc_mm_switch=1
.include "corners/tt_mm.spice"
.endl tt_mm
