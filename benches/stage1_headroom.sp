* stage 1: tail headroom with the inputs held at the negative peak of a 0.5 V peak differential swing, lowest setting
.include stage1_bench.inc
vinp inp 0 dc {vcm-0.25}
vinn inn 0 dc {vcm+0.25}

.control
let ylow = -ymax
alterparam y = $&ylow
reset
op
let tail_headroom_mv = (@m.xdut.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmta.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let tail_source_v = v(xdut.sa)
print tail_headroom_mv tail_source_v
.endc
.end
