nm_TH12_1 hold noise margin of TH12_1 from the static transfer curve of each input with the other input low

* supplies and wells
VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* One source sweeps A of one instance and B of the other, each with the other input low and Y unloaded.
VIN SWEEP 0 0
XDUTA SWEEP VGND YA VPWR VGND VPB VNB TH12_1
XDUTB VGND SWEEP YB VPWR VGND VPB VNB TH12_1
.dc VIN 0 {vdd} {vdd/1000}

.control
run

* outermost points of unity gain, where the gain of the non-inverting curve is +1
let gain_a = deriv(v(ya))
let gain_b = deriv(v(yb))
let size = length(gain_a)
let place = vector(size)
let steep_a = gain_a gt 1
let steep_b = gain_b gt 1
let first_a = vecmin(place + size*(1 - steep_a))
let last_a = vecmax(place*steep_a - (1 - steep_a))
let first_b = vecmin(place + size*(1 - steep_b))
let last_b = vecmax(place*steep_b - (1 - steep_b))

* A curve that starts or ends steeper than +1 lacks one of its two points, so it counts as having none.
let found_a = (first_a gt 0) and (last_a lt size - 1) and (first_a le last_a)
let found_b = (first_b gt 0) and (last_b lt size - 1) and (first_b le last_b)

* Each branch tests the flags itself, because after a failed run ngspice takes the else branch of an if on a missing vector.
if found_a
  let low = first_a - 1
  let high = last_a + 1
  let rise = (1 - gain_a[low])/(gain_a[first_a] - gain_a[low])
  let fall = (1 - gain_a[last_a])/(gain_a[high] - gain_a[last_a])
  let vil_a_mv = 1000*(v(sweep)[low] + rise*(v(sweep)[first_a] - v(sweep)[low]))
  let vol_a_mv = 1000*(v(ya)[low] + rise*(v(ya)[first_a] - v(ya)[low]))
  let vih_a_mv = 1000*(v(sweep)[last_a] + fall*(v(sweep)[high] - v(sweep)[last_a]))
  let voh_a_mv = 1000*(v(ya)[last_a] + fall*(v(ya)[high] - v(ya)[last_a]))
  let nml_a_mv = vil_a_mv - vol_a_mv
  let nmh_a_mv = voh_a_mv - vih_a_mv
  print vil_a_mv vol_a_mv vih_a_mv voh_a_mv nml_a_mv nmh_a_mv
end

if found_b
  let low = first_b - 1
  let high = last_b + 1
  let rise = (1 - gain_b[low])/(gain_b[first_b] - gain_b[low])
  let fall = (1 - gain_b[last_b])/(gain_b[high] - gain_b[last_b])
  let vil_b_mv = 1000*(v(sweep)[low] + rise*(v(sweep)[first_b] - v(sweep)[low]))
  let vol_b_mv = 1000*(v(yb)[low] + rise*(v(yb)[first_b] - v(yb)[low]))
  let vih_b_mv = 1000*(v(sweep)[last_b] + fall*(v(sweep)[high] - v(sweep)[last_b]))
  let voh_b_mv = 1000*(v(yb)[last_b] + fall*(v(yb)[high] - v(yb)[last_b]))
  let nml_b_mv = vil_b_mv - vol_b_mv
  let nmh_b_mv = voh_b_mv - vih_b_mv
  print vil_b_mv vol_b_mv vih_b_mv voh_b_mv nml_b_mv nmh_b_mv
end

* least of both inputs and both edges
if found_a and found_b
  let hold_mv = nml_a_mv
  if nmh_a_mv lt hold_mv
    let hold_mv = nmh_a_mv
  end
  if nml_b_mv lt hold_mv
    let hold_mv = nml_b_mv
  end
  if nmh_b_mv lt hold_mv
    let hold_mv = nmh_b_mv
  end
  print hold_mv
end

if found_a eq 0
  let peak = vecmax(gain_a)
  echo "note: input A with B low has no unity-gain point on one or both edges (peak gain $&peak), so the hold margin is 0 mV"
end
if found_b eq 0
  let peak = vecmax(gain_b)
  echo "note: input B with A low has no unity-gain point on one or both edges (peak gain $&peak), so the hold margin is 0 mV"
end
if (found_a eq 0) or (found_b eq 0)
  let hold_mv = 0
  print hold_mv
end
.endc

.end
