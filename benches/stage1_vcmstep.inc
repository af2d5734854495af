* stage 1: overshoot of the output common mode after a 50 mV step of VCM with a 0.1 ns edge, 11 settings from -y_max to +y_max
* The including deck sets ymax, vcmdelay and vcm_step_max in the const plot and steps vcm by vcmstep at vcmdelay,
* with edges of vcmedge.
.control
let vcm_overshoot_pct = 0
let vcm_overshoot_y = -ymax
let followed = 1
let vstep = 0.05
let tstep = vcmdelay
let tbefore = vcmdelay - 10n
let tend = vcmdelay + 200n
alterparam vcmstep = 0.05
alterparam vcmedge = 0.1n

* the overshoot is taken over the whole response, from the value before the step to the value at the end
let k = 0
while k < 11
  let yk = -ymax + k*ymax/5
  alterparam y = $&yk
  reset
  tran $&vcm_step_max $&tend 0 $&vcm_step_max
  let vc = (v(outp) + v(outn))/2
  meas tran vinitial avg vc from=$&tbefore to=$&tstep
  meas tran vfinal find vc at=$&tend
  meas tran vpeak max vc from=$&tstep to=$&tend
  let rise = vfinal - vinitial
  if rise < vstep/2
    echo the output common mode moved by $&rise V at y = $&yk, less than half the step
    let followed = 0
  else
    let over = (vpeak - vfinal)/rise*100
    if over > vcm_overshoot_pct
      let vcm_overshoot_pct = over
      let vcm_overshoot_y = yk
    end
  end
  destroy all
  let k = k + 1
end

if followed
  print vcm_overshoot_pct vcm_overshoot_y
else
  echo vcm_overshoot is not measured
end
.endc
