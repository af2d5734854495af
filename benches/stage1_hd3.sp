* stage 1: third harmonic at 20 MHz, 0.5 V peak differential input, at the lowest setting and two gain codes above
.include stage1_bench.inc
vinp inp 0 dc {vcm} sin({vcm} 0.25 20e6)
vinn inn 0 dc {vcm} sin({vcm} -0.25 20e6)
.options reltol=1e-4

.control
set fourgridsize=1024

* fourier reads the last of ten periods, once the loops have settled
let ylow = -ymax
alterparam y = $&ylow
reset
tran 20p 500n 0 20p
let hd3_low = v(outp) - v(outn)
fourier 20e6 hd3_low
destroy all

let ycode2 = -ymax + 4*ymax/63
alterparam y = $&ycode2
reset
tran 20p 500n 0 20p
let hd3_code2 = v(outp) - v(outn)
fourier 20e6 hd3_code2
.endc
.end
