* stage 1: neutraliser capacitance against the input pair's gate-drain capacitance, by ac and by a ramp
.param wpair=16 nfpair=4 wneutral=8 nfneutral=2 lpair=0.25 vcm=1.2 vsource=0.27

* neutraliser off, its drain and source at the stage common mode
vgate gate 0 dc {vcm}
vside side 0 dc {vcm} ac 1 pwl(0 {vcm} 1n {vcm} 2n {vcm+0.1})
xneutral side gate side 0 sky130_fd_pr__nfet_01v8_lvt w={wneutral} l={lpair} nf={nfneutral}

* one input device in saturation
vpairgate pairgate 0 dc {vcm}
vdrain drain 0 dc {vcm} ac 1
vsource source 0 dc {vsource}
xpair drain pairgate source 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} nf={nfpair}

.control
ac lin 1 1e8 1e8
let neutraliser_ff = imag(i(vgate))/(2*pi*1e8)*1e15
let pair_cgd_ff = imag(i(vpairgate))/(2*pi*1e8)*1e15
print neutraliser_ff pair_cgd_ff
destroy all

* the gate current during a 0.1 V ramp of 1 ns is C times 0.1 V/ns
tran 10p 2n 0 10p
meas tran iramp avg i(vgate) from=1.3n to=1.7n
let neutraliser_ramp_ff = iramp*1e-9/0.1*1e15
print neutraliser_ramp_ff
.endc
.end
