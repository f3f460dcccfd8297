tie_TIEHI drop of HI below VPWR under a load of 1 nA towards VGND

* supplies and wells
VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* the load, drawn from HI into VGND
ILOAD HI VGND 1n
XDUT HI VPWR VGND VPB VNB TIEHI

* After a power-up ramp of 1 us this ideal load holds HI low for up to 0.40 ms
* (ss, extracted seed), so the operating point is solved in DC from the tie's
* own value. A start from the stuck value reached the same point.
.nodeset v(hi)={vdd} v(xdut.low)=0

* A drop of a few mV lies within the default tolerances of ngspice, under
* which TIEHI's drop at sf moved by 0.41 mV with the starting value, so the
* operating point is solved to about 1 uV.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
op
let drop_mv = 1000*(v(vpwr) - v(hi))
print drop_mv
.endc

.end
