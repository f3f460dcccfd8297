* model library whose section includes nothing

.lib tt
.param mc_mm_switch=0
.endl tt
