* post amplifier: third harmonic at 20 MHz with the tone scaled until the output fundamental is 1.00 Vpp differential
.include post_bench.inc
.param amp=0.1 hd3_step=100p hd3_periods=2 target_vpp=1.01
.csparam target_vpp={target_vpp}
.csparam hd3_step={hd3_step}
.csparam hd3_periods={hd3_periods}
vsig sig 0 dc 0 ac 1 sin(0 {amp} 20e6)
.options reltol=1e-4

.control
set fourgridsize=1024
let period = 1/20e6
let hstep = hd3_step
let hstop = hd3_periods*period

* The tone aims 1% above 1.00 Vpp, so that a fundamental that converges to it meets the swing row and
* the third harmonic is read at no less than 1.00 Vpp.
ac lin 1 20e6 20e6
let first = target_vpp/2/mag(v(outp) - v(outn))
set tone = $&first
destroy all

* Two scaling runs, each read over its last period: the second corrects for the compression that
* the first shows. The tone is capped at 1 V peak so that a clipping stage ends the search.
let pass = 0
while pass < 2
  alterparam amp = $tone
  reset
  tran $&hstep $&hstop 0 $&hstep
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  let last = time ge (hstop - period)
  let phase = 2*pi*20e6*time
  let in_phase = mean(out*sin(phase)*last)/mean(last)
  let quadrature = mean(out*cos(phase)*last)/mean(last)
  let fundamental = 2*sqrt(in_phase^2 + quadrature^2)
  let scaled = $tone*target_vpp/2/fundamental
  if scaled > 1
    let scaled = 1
  end
  set tone = $&scaled
  destroy all
  let pass = pass + 1
end

alterparam amp = $tone
reset
tran $&hstep $&hstop 0 $&hstep
let hd3 = v(outp) - v(outn)
fourier 20e6 hd3
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
let last = time ge (hstop - period)
let phase = 2*pi*20e6*time
let in_phase = mean(out*sin(phase)*last)/mean(last)
let quadrature = mean(out*cos(phase)*last)/mean(last)
let out_vpp = 4*sqrt(in_phase^2 + quadrature^2)
let tone_vpk = $tone
print out_vpp tone_vpk
.endc
.end
