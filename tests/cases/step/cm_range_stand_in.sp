* behavioural stand-in for stage 1 in the input common-mode range
.param vcm=1.2 ymax=0.19 y=0 vic={vcm}
.csparam vcm={vcm}
.csparam ymax={ymax}
vinp inp 0 dc {vic} ac 0.5
vinn inn 0 dc {vic} ac -0.5
vctl ctl 0 {y}
vcmin nic 0 {vic}

* gain in dB against the input common mode, from the test's table
* Away from y = -y_max the gain is scaled up, so that the band is left at once.
.include gain.inc
bscaled ns 0 v=v(ngain)*(1 + 1000*abs(v(ctl) + {ymax}))
boutp outp 0 v=0.5*pow(10, v(ns)/20)*v(inp, inn)
boutn outn 0 v=-v(outp)

.include stage1_cm_range.inc
.end
