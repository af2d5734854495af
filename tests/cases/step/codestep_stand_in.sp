* behavioural stand-in for stage 1 in the code step
.param vcm=1.2 ymax=0.19 y=0 ystep=0 ydelay=100n yedge=10n ywidth=1u code_step_max=0.2n
.csparam code_step_max={code_step_max}
.csparam ymax={ymax}
.csparam ydelay={ydelay}
.csparam yedge={yedge}
.csparam ywidth={ywidth}
vcm vcm 0 {vcm}
vctl ctl 0 dc {y} pulse({y} {y+ystep} {ydelay} {yedge} {yedge} {ywidth} 1)

* gains of the rising and the falling edge, from the test
.include edges.inc

* the output common mode leaves VCM by a 100 ns high-pass of the control input, scaled apart for each sense
chp ctl nh 1p
rhp nh 0 100k
bcm nc 0 v=v(vcm) + {rise_gain}*max(v(nh), 0) + {fall_gain}*min(v(nh), 0)
boutp outp 0 v=v(nc) + 0.1
boutn outn 0 v=v(nc) - 0.1

.include stage1_codestep.inc
.end
