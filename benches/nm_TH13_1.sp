nm_TH13_1 hold noise margin of TH13_1 from its static transfer curves, each input swept with the other inputs low

* supplies and wells
VPWR VPWR 0 {vdd}
VGND VGND 0 0
VPB VPB VPWR 0
VNB VNB VGND 0

* One source sweeps the input of each copy, whose other inputs are held low, and each Y is unloaded.
VIN IN 0 0
XDUTA IN 0 0 YA VPWR VGND VPB VNB TH13_1
XDUTB 0 IN 0 YB VPWR VGND VPB VNB TH13_1
XDUTC 0 0 IN YC VPWR VGND VPB VNB TH13_1
.dc VIN 0 {vdd} {vdd/1000}

.control
run

* A curve counts in seen only when it is read whole, so that a failed run or a missing output prints no hold_mv.
let seen = 0
let short = 0
let hold_mv = 1e6

foreach pin A B C
  * Each curve's vectors are reset first, so that a curve that cannot be read never reuses the last input's.
  let gain = 0
  let output = 0
  let gain = deriv(v(y$pin))
  let output = v(y$pin)
  let whole = length(gain) eq length(v(in))

  if whole
    let size = length(gain)
    let steep = gain gt 1
    let place = vector(size)
    let first = vecmin(place + size*(1 - steep))
    let last = vecmax(place*steep - (1 - steep))

    * A curve that starts or ends steeper than +1 lacks one of its two points, so it counts as having none.
    let found = (first gt 0) and (last lt size - 1) and (first le last)

    if found
      let low = first - 1
      let high = last + 1
      let rise = (1 - gain[low])/(gain[first] - gain[low])
      let fall = (1 - gain[last])/(gain[high] - gain[last])
      let vil_mv = 1000*(v(in)[low] + rise*(v(in)[first] - v(in)[low]))
      let vol_mv = 1000*(output[low] + rise*(output[first] - output[low]))
      let vih_mv = 1000*(v(in)[last] + fall*(v(in)[high] - v(in)[last]))
      let voh_mv = 1000*(output[last] + fall*(output[high] - output[last]))
      let nml_mv = vil_mv - vol_mv
      let nmh_mv = voh_mv - vih_mv
      let vil_{$pin}_mv = vil_mv
      let vol_{$pin}_mv = vol_mv
      let vih_{$pin}_mv = vih_mv
      let voh_{$pin}_mv = voh_mv
      let nml_{$pin}_mv = nml_mv
      let nmh_{$pin}_mv = nmh_mv
      print vil_{$pin}_mv vol_{$pin}_mv vih_{$pin}_mv voh_{$pin}_mv nml_{$pin}_mv nmh_{$pin}_mv
      if nml_mv lt hold_mv
        let hold_mv = nml_mv
      end
      if nmh_mv lt hold_mv
        let hold_mv = nmh_mv
      end
    end

    if found eq 0
      let peak = vecmax(gain)
      echo "note: input $pin with the other inputs low has no unity-gain point on one or both edges (peak gain $&peak), so the hold margin is 0 mV"
      let short = 1
    end
    let seen = seen + 1
  end
end

if seen eq 3
  if short
    let hold_mv = 0
  end
  print hold_mv
end
.endc

.end
