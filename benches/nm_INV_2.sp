nm_INV_2 hold noise margin of INV_2 from its static transfer curve

* supplies and wells
VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* input sweep with Y unloaded
VA A 0 0
XDUT A Y VPWR VGND VPB VNB INV_2
.dc VA 0 {vdd} {vdd/1000}

.control
run

* outermost points of unity gain
let gain = deriv(v(y))
let size = length(gain)
let steep = gain lt -1
let place = vector(size)
let first = vecmin(place + size*(1 - steep))
let last = vecmax(place*steep - (1 - steep))

* A curve that starts or ends steeper than -1 lacks one of its two points, so it counts as having none.
let found = (first gt 0) and (last lt size - 1) and (first le last)

* Each branch tests the flag itself, because after a failed run ngspice takes the else branch of an if on a missing vector.
if found
  let low = first - 1
  let high = last + 1
  let rise = (-1 - gain[low])/(gain[first] - gain[low])
  let fall = (-1 - gain[last])/(gain[high] - gain[last])
  let vil_mv = 1000*(v(a)[low] + rise*(v(a)[first] - v(a)[low]))
  let voh_mv = 1000*(v(y)[low] + rise*(v(y)[first] - v(y)[low]))
  let vih_mv = 1000*(v(a)[last] + fall*(v(a)[high] - v(a)[last]))
  let vol_mv = 1000*(v(y)[last] + fall*(v(y)[high] - v(y)[last]))
  let nml_mv = vil_mv - vol_mv
  let nmh_mv = voh_mv - vih_mv
  let hold_mv = nml_mv
  if nmh_mv lt nml_mv
    let hold_mv = nmh_mv
  end
  print vil_mv voh_mv vih_mv vol_mv nml_mv nmh_mv hold_mv
end

if found eq 0
  let peak = -vecmin(gain)
  echo "note: input A with no side inputs has no unity-gain point on one or both edges (peak gain $&peak), so the hold margin is 0 mV"
  let hold_mv = 0
  print hold_mv
end
.endc

.end
