* stage 1: output common mode through a full-range code step, y from -y_max to +y_max and back
* The including deck sets ymax, ydelay, yedge, ywidth and code_step_max in the const plot and moves the control
* input by ystep at ydelay, with edges of yedge, holding the top level for ywidth.
.control
let ylow = -ymax
let yswing = 2*ymax
alterparam y = $&ylow
alterparam ystep = $&yswing
reset

* each level is held for ywidth after its edge
let trise = ydelay
let tfall = ydelay + yedge + ywidth
let tend = tfall + yedge + ywidth
let code_step_print = code_step_max/2
tran $&code_step_print $&tend 0 $&code_step_max
let offset = abs((v(outp) + v(outn))/2 - v(vcm))

* largest distance from the first edge on, and from 300 ns after the start of each edge
* A meas max over a window that ends before it starts reads 0 and reports no failure, so a hold
* shorter than the settle window prints no figure.
let tsettle_rise = trise + 300n
let tsettle_fall = tfall + 300n
if tsettle_rise < tfall
  meas tran cm_peak max offset from=$&trise to=$&tend
  meas tran settle_rise max offset from=$&tsettle_rise to=$&tfall
  meas tran settle_fall max offset from=$&tsettle_fall to=$&tend
  let code_step_cm_mv = cm_peak*1e3
  let code_step_settle_mv = settle_rise*1e3
  if settle_fall > settle_rise
    let code_step_settle_mv = settle_fall*1e3
  end
  print code_step_cm_mv code_step_settle_mv
else
  echo each level is held for less than 300 ns after its edge: the code step is not measured
end
.endc
