* stage 1 standing in for stage 2: input common-mode range at the lowest setting, the gain at 1 MHz within 0.5 dB of its value at the stage common mode
.include stage1_bench.inc
.param vic={vcm}
.csparam vcm={vcm}
vinp inp 0 dc {vic} ac 0.5
vinn inn 0 dc {vic} ac -0.5

.include stage1_cm_range.inc
.end
