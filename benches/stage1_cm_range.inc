* stage 1: input common-mode range, where the gain at 1 MHz at the lowest setting stays within 0.5 dB of its value at the stage common mode
* The including deck sets vcm and ymax in the const plot, drives inp and inn at dc vic with ac 0.5 and -0.5,
* and holds VCM at vcm.
.control
* made in the const plot, so that they outlive destroy all
let cm_gain_db = 0
let away = 0
let vedge = 0

let ylow = -ymax
alterparam y = $&ylow
alterparam vic = $&vcm
reset
ac lin 1 1e6 1e6
let cm_gain_db = db(v(outp) - v(outn))
destroy all

* walk down, then up, in 10 mV steps to 0.4 V and 1.8 V, and interpolate where the gain leaves the 0.5 dB band
let vstep = 0.01
let side = 0
while side < 2
  let direction = -1
  let vbound = 0.4
  if side eq 1
    let direction = 1
    let vbound = 1.8
  end
  let vlast = vcm
  let dlast = 0
  let vnext = vcm + direction*vstep
  let hit = 0
  while direction*(vbound - vnext) > -vstep/2
    alterparam vic = $&vnext
    reset
    ac lin 1 1e6 1e6
    let away = abs(db(v(outp) - v(outn)) - cm_gain_db)
    destroy all
    if away > 0.5
      let vedge = vlast + (vnext - vlast)*(0.5 - dlast)/(away - dlast)
      let hit = 1
      break
    end
    let vlast = vnext
    let dlast = away
    let vnext = vnext + direction*vstep
  end
  if side eq 0
    let cm_low_v = vedge
    let low_found = hit
  else
    let cm_high_v = vedge
    let high_found = hit
  end
  let side = side + 1
end

* an end that the walk did not reach is at least as far as its bound
* The nearer end is taken only when it was reached, since an end beyond its bound may be nearer still.
let cm_below_mv = (vcm - cm_low_v)*1e3
let cm_above_mv = (cm_high_v - vcm)*1e3
print cm_gain_db
if low_found
  print cm_low_v cm_below_mv
else
  let cm_below_mv = (vcm - 0.4)*1e3
  echo the gain stays within 0.5 dB down to 0.4 V: the low end is not measured
end
if high_found
  print cm_high_v cm_above_mv
else
  let cm_above_mv = (1.8 - vcm)*1e3
  echo the gain stays within 0.5 dB up to 1.8 V: the high end is not measured
end

* half-width to the nearer end
let cm_half_width_mv = cm_below_mv
let nearer_found = low_found
if cm_above_mv < cm_below_mv
  let cm_half_width_mv = cm_above_mv
  let nearer_found = high_found
end
if nearer_found
  print cm_half_width_mv
else
  echo the nearer end lies beyond the walk: cm_half_width is not measured
end
.endc
