* stage 1: output common mode through a full-range code step, 10 ns edges, the stage and its load moved together as the VGA's code moves both stages
.include stage1_bench.inc
.param code_step_max=8n
.csparam code_step_max={code_step_max}
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

.include stage1_codestep.inc
.end
