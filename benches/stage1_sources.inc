* sources of the stage-1 benches: supplies, control currents and amplifier bias
.param vcm=1.2 ymax=0.19 y=0 i0v=0.22 ib0=10u
.csparam ymax={ymax}
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

* steps of the stage common mode and of the control input, flat unless a bench sizes them
* The control input y is the voltage on ctl, so alterparam y still sets its level, and a step of ystep
* moves the stage and its load together, as the VGA's code moves both stages.
.param vcmstep=0 vcmdelay=20n vcmedge=0.1n
.param ystep=0 ydelay=100n yedge=10n ywidth=1.5u
.csparam vcmdelay={vcmdelay}
.csparam ydelay={ydelay}
.csparam yedge={yedge}
.csparam ywidth={ywidth}
vcm vcm 0 dc {vcm} pulse({vcm} {vcm+vcmstep} {vcmdelay} {vcmedge} {vcmedge} 1 2)
vctl ctl 0 dc {y} pulse({y} {y+ystep} {ydelay} {yedge} {yedge} {ywidth} 1)

* I0 follows the resistor corner, as the bias block's reference does
vref nref 0 {i0v}
xrref nref nrs 0 sky130_fd_pr__res_high_po_0p35 l=10
vrs nrs 0 0
bi1 vddb i1 i=i(vrs)*(1+v(ctl))*(1+v(ctl))
bi2 vddb i2 i=i(vrs)*(1-v(ctl))*(1-v(ctl))
bi1l vddb i1l i=i(vrs)*(1+v(ctl))*(1+v(ctl))
bi2l vddb i2l i=i(vrs)*(1-v(ctl))*(1-v(ctl))

* amplifier bias, proportional to absolute temperature as the PTAT core's
bib vddb ib i={ib0}*(temper+273.15)/300.15
bibl vddb ibl i={ib0}*(temper+273.15)/300.15
