* post amplifier: operating point of the gain stage, the followers and the tail reference
.include post_bench.inc
vsig sig 0 dc 0

.control
op
let level_v = (v(xdut.xn) + v(xdut.xp))/2
let output_v = (v(outp) + v(outn))/2
let follower_vgs_v = level_v - output_v
let source_vsd_v = v(vdd) - level_v
let vr_mv = v(xdut.vr)*1e3
print level_v output_v follower_vgs_v source_vsd_v vr_mv
.endc
.end
