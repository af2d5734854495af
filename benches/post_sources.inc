* sources of the post-amplifier benches: supplies, references, amplifier bias and the driving stage
* The stage common mode comes from a resistor string on VDD and follows it, while VOCM comes from the
* tail reference and does not.
.param vcm={1.2*vdd/1.8} vocm=0.87 out_level=0.6 vref=0.22 ib0=10u
.csparam out_level={out_level}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vref}
vocm vocm 0 {vocm}
vcmb vcmb 0 {vcm}

* amplifier bias, proportional to absolute temperature as the PTAT core's
bib vddb ib i={ib0}*(temper+273.15)/300.15

* Stage 1 at its highest setting drives the input as a Norton source. Its output impedance per side,
* 1.65 kohm in series with 260 nH and 150 fF across both, was fitted to the tt schematic from 1 MHz to
* 3 GHz, less the 54 fF per side that its load stage presents, so the open-circuit input is the voltage on sig.
.param rdrive=1650 ldrive=260n cdrive=150f
gdp vcmb inp sig 0 {0.5/rdrive}
gdn vcmb inn sig 0 {-0.5/rdrive}
rdp inp ldp {rdrive}
ldp ldp vcmb {ldrive}
cdp inp 0 {cdrive}
rdn inn ldn {rdrive}
ldn ldn vcmb {ldrive}
cdn inn 0 {cdrive}
