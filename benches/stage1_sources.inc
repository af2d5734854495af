* sources of the stage-1 benches: supplies, control currents and amplifier bias
.param vcm=1.2 ymax=0.19 y=0 i0v=0.22 ib0=10u
.csparam ymax={ymax}
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm 0 {vcm}

* I0 follows the resistor corner, as the bias block's reference does
vref nref 0 {i0v}
xrref nref nrs 0 sky130_fd_pr__res_high_po_0p35 l=10
vrs nrs 0 0
bi1 vddb i1 i=i(vrs)*(1+y)*(1+y)
bi2 vddb i2 i=i(vrs)*(1-y)*(1-y)
bi1l vddb i1l i=i(vrs)*(1+y)*(1+y)
bi2l vddb i2l i=i(vrs)*(1-y)*(1-y)

* amplifier bias, proportional to absolute temperature as the PTAT core's
bib vddb ib i={ib0}*(temper+273.15)/300.15
bibl vddb ibl i={ib0}*(temper+273.15)/300.15
