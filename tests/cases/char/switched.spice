* An inverter of ideal switches that never conduct together, with a 10 fF node
* that follows the output and a 10 Mohm path from VPWR to VGND.
.subckt SWITCHED A Y VPWR VGND VPB VNB
sup VPWR Y VPWR A ideal
sdown Y VGND A VGND ideal
sinternal VPWR inside VPWR A ideal
sdischarge inside VGND A VGND ideal
cinside inside VGND 10f
rleak VPWR VGND 10meg
.model ideal sw vt=0.35 vh=0 ron=1meg roff=1e15
.ends SWITCHED
