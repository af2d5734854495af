* stage 1 at its highest setting: operating point and one ac sweep, for comparing extractions
.include stage1_bench.inc
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5

.control
set filetype=ascii
alterparam y = $&ymax
reset
op
write operating_point.raw all
let idd_ma = -i(vdd)*1e3
let out_cm_v = (v(outp) + v(outn))/2
print idd_ma out_cm_v

ac dec 20 1e5 2e10
let g = db(v(outp) - v(outn))
meas ac gain_db find g at=1e6
let g3 = gain_db - 3
meas ac bw when g=g3 fall=1
let bw_mhz = bw/1e6
print bw_mhz
.endc
.end
