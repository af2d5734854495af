* stage 1: output common mode after a 20 uA common-mode current step into both outputs and where it settles, then after a 50 mV step of VCM
.include stage1_bench.inc
.param istep=20u step_max=2n vcm_step_max=500p
.csparam step_max={step_max}
.csparam vcm_step_max={vcm_step_max}
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}
istepp 0 outp pulse(0 {istep} 200n 1n 1n 1 2)
istepn 0 outn pulse(0 {istep} 200n 1n 1n 1 2)

.control
let step_print = step_max/2
let worst = 0
let settle = 0
let ys = vector(3)
let ys[0] = -ymax
let ys[1] = 0
let ys[2] = ymax
let k = 0
while k < 3
  let yk = ys[k]
  alterparam y = $&yk
  reset
  tran $&step_print 1.5u 0 $&step_max
  let vc = (v(outp) + v(outn))/2
  meas tran vbefore avg vc from=150n to=199n
  meas tran vafter avg vc from=1.4u to=1.5u
  let dev = vc - vafter

* the overshoot is the swing past the settled value, once half of the peak deviation has recovered
  meas tran dpeak max dev from=200n to=1.5u
  let half = dpeak/2
  meas tran trecover when dev=half fall=1 from=200n
  meas tran dpast min dev from=trecover to=1.5u
  let over = 0
  if dpast < 0
    let over = -dpast/dpeak*100
  end
  if over > worst
    let worst = over
  end
  let off = abs(vafter - mean(v(vcm)))
  if off > settle
    let settle = off
  end
  destroy all
  let k = k + 1
end
let cmfb_overshoot_pct = worst
let cm_after_step_mv = settle*1e3
print cmfb_overshoot_pct cm_after_step_mv

* the current step stays off through the VCM steps
alterparam istep = 0
.endc

.include stage1_vcmstep.inc
.end
