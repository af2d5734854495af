* stage 1: load and replica currents at the highest setting and the bypass drive at the lowest, on the schematic only
.include stage1_bench.inc
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5

.control
alterparam y = $&ymax
reset
op

* device currents are read by instance name, which the extracted netlist does not keep
let load_ua = (abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmpb.msky130_fd_pr__pfet_01v8[id]))/2*1e6
let replica_ua = abs(@m.xdut.xmpr.msky130_fd_pr__pfet_01v8[id])*1e6
let law_a_ua = abs(@m.xdut.xmla.msky130_fd_pr__nfet_01v8[id])*1e6
let law_b_ua = abs(@m.xdut.xmlb.msky130_fd_pr__pfet_01v8[id])*1e6
let generator_ua = law_a_ua - law_b_ua
print load_ua replica_ua law_a_ua law_b_ua generator_ua

ac lin 1 1e6 1e6
let gain_high_db = db(v(outp) - v(outn))
print gain_high_db
destroy all

let ylow = -ymax
alterparam y = $&ylow
reset
op
let bypass_drive_mv = (v(xdut.nbg) - v(xdut.mid))*1e3
let share_low_ua = abs(@m.xdut.xmha.msky130_fd_pr__pfet_01v8[id])*1e6
print bypass_drive_mv share_low_ua
ac lin 1 1e6 1e6
let gain_low_db = db(v(outp) - v(outn))
print gain_low_db
.endc
.end
