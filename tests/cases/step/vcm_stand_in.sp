* behavioural stand-in for stage 1 in the VCM step
.param vcm=1.2 ymax=0.19 y=0 vcmstep=0 vcmdelay=20n vcmedge=0.1n vcm_step_max=50p
.csparam vcm_step_max={vcm_step_max}
.csparam ymax={ymax}
.csparam vcmdelay={vcmdelay}
vcm vcm 0 dc {vcm} pulse({vcm} {vcm+vcmstep} {vcmdelay} {vcmedge} {vcmedge} 1 2)
vctl ctl 0 {y}

* damping factor against y, from the test's table
.include damping.inc

* output common mode from VCM through a series RLC of 50 MHz, whose resistor sets the damping
.param inductance=1u capacitance=10p
lcm vcm nl {inductance}
bres nl nc i=v(nl, nc)/(2*v(ndamping)*{sqrt(inductance/capacitance)})
ccm nc 0 {capacitance}
boutp outp 0 v=v(nc) + 0.1
boutn outn 0 v=v(nc) - 0.1

.include stage1_vcmstep.inc
.end
