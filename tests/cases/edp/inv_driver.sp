edp_TH22_1 with the library's INV_1 as driver and load, which signoff would replace by the tuned INV_1

vdriver vdriver 0 {vdd}
vcell vcell 0 {vdd}
vload vload 0 {vdd}
vramp ramp 0 pwl(0 {vdd} 20n {vdd} 23.333333n 0)
vb b 0 {vdd}
xdriver ramp a vdriver 0 vdriver 0 INV_1
xdut a b y vcell 0 vcell 0 TH22_1
xload1 y load1 vload 0 vload 0 INV_1
xload2 y load2 vload 0 vload 0 INV_1
xload3 y load3 vload 0 vload 0 INV_1
xload4 y load4 vload 0 vload 0 INV_1
.ic v(y)=0

.control
tran 0.01n 1000n 0 0.2n
meas tran delay trig v(ramp) val=0.25 td=20n fall=1 targ v(y) val=0.25 td=20n rise=1
.endc

.end
