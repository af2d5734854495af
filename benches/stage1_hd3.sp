* stage 1: third harmonic at 20 MHz, 0.5 V peak differential input, at the lowest setting, two gain codes above and the highest code at or below -3 dB
.include stage1_bench.inc
.param hd3_step=400p hd3_periods=6
.csparam hd3_step={hd3_step}
.csparam hd3_periods={hd3_periods}
vinp inp 0 dc {vcm} ac 0.5 sin({vcm} 0.25 20e6)
vinn inn 0 dc {vcm} ac -0.5 sin({vcm} -0.25 20e6)
.options reltol=1e-4

.control
set fourgridsize=1024
let hstep = hd3_step
let hstop = hd3_periods/20e6
echo transient of $&hstop s in steps of $&hstep s

* fourier reads the last period, once the loops have settled
let ylow = -ymax
alterparam y = $&ylow
reset
tran $&hstep $&hstop 0 $&hstep
let hd3_low = v(outp) - v(outn)
fourier 20e6 hd3_low
destroy all

let ycode2 = -ymax + 4*ymax/63
alterparam y = $&ycode2
reset
tran $&hstep $&hstop 0 $&hstep
let hd3_code2 = v(outp) - v(outn)
fourier 20e6 hd3_code2
destroy all
.endc

.include stage1_near0.inc
.end
