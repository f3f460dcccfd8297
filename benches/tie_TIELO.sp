tie_TIELO rise of LO above VGND under a load of 1 nA from VPWR

* supplies and wells
VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* the load, driven from VPWR into LO
ILOAD VPWR LO 1n
XDUT LO VPWR VGND VPB VNB TIELO

* After a power-up ramp of 1 us this ideal load holds LO high for up to 2.6 ms
* (ss, extracted seed), so the operating point is solved in DC from the tie's
* own value. A start from the stuck value reached the same point.
.nodeset v(lo)=0 v(xdut.high)={vdd}

* A drop of a few mV lies within the default tolerances of ngspice, under
* which TIEHI's drop at sf moved by 0.41 mV with the starting value, so the
* operating point is solved to about 1 uV.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
op
let drop_mv = 1000*(v(lo) - v(vgnd))
print drop_mv
.endc

.end
