* behavioural stand-in for stage 1 in the search for the highest gain code at or below -3 dB
.param ymax=0.19 y=0 hd3_step=0.5n hd3_periods=2
.csparam ymax={ymax}
.csparam hd3_step={hd3_step}
.csparam hd3_periods={hd3_periods}
vinp inp 0 dc 0 ac 0.5 sin(0 0.25 20e6)
vinn inn 0 dc 0 ac -0.5 sin(0 -0.25 20e6)

* gain in dB against the code, from the test's table
vcode ncode 0 {floor((y + ymax)*63/(2*ymax) + 0.5)}
.include gain.inc

* a mild cubic gives the fourier table a third harmonic
boutp outp 0 v=0.5*pow(10, v(ngain)/20)*(v(inp,inn) - 0.1*v(inp,inn)^3)
boutn outn 0 v=-v(outp)

.control
set fourgridsize=1024
let hstep = hd3_step
let hstop = hd3_periods/20e6
.endc

.include stage1_near0.inc
.end
