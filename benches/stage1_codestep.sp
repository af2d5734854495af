* stage 1: output common mode through a full-range code step, 10 ns edges, the stage and its load moved together as the VGA's code moves both stages
.include stage1_bench.inc
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

.include stage1_codestep.inc
.end
