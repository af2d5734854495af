stage 1: VCM to the sensed and the output common mode, with both loops closed
.include ../../../benches/stage1_bench.inc
.param setting=2
.csparam setting={setting}
vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

.control
set wr_singlescale
set wr_vecnames
let yk = -ymax + setting*ymax/5
alterparam y = $&yk
reset
echo "y_closed = $&yk"
alter @vcm[acmag] = 1
ac dec 40 1 1e10
wrdata closed v(xdut.cms) v(outp) v(outn)
.endc
.end
