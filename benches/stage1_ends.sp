* stage 1: gain at 1 MHz at the lowest and the highest setting, for the mismatch rows
.include stage1_bench.inc
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5

.control
let gain_low_db = 0
let gain_high_db = 0
let ylow = -ymax
alterparam y = $&ylow
reset
ac lin 1 1e6 1e6
let gain_low_db = db(v(outp) - v(outn))
destroy all

alterparam y = $&ymax
reset
ac lin 1 1e6 1e6
let gain_high_db = db(v(outp) - v(outn))
print gain_low_db gain_high_db
.endc
.end
