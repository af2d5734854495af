* stage 1: gain at 1 MHz against the control input y, 21 settings from -y_max to +y_max
.include stage1_bench.inc
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5

.control
let k = 0
foreach name 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20
  let yk = -ymax + k*ymax/10
  alterparam y = $&yk
  reset
  ac lin 1 1e6 1e6
  let g = db(v(outp) - v(outn))
  echo "y_$name = $&yk"
  echo "gain_$name = $&g"
  destroy all
  let k = k + 1
end
.endc
.end
