* stage 1: gain, bandwidth, peaking, output common mode and supply over the control range
.include stage1_bench.inc
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5

.control
let ystep = 2*ymax/63
let peak = -1e3
let cmerr = 0
let idd = 0
let ys = vector(5)
let ys[0] = -ymax
let ys[1] = -ymax + 2*ystep
let ys[2] = -ymax/2
let ys[3] = 0
let ys[4] = ymax
let gain_low_db = 0
let gain_high_db = 0
let bw_high_mhz = 0

* supply over 21 settings
let k = 0
while k < 21
  let yk = -ymax + k*ymax/10
  alterparam y = $&yk
  reset
  op
  let i = -i(vdd)
  if i > idd
    let idd = i
  end
  destroy all
  let k = k + 1
end

* ac at five settings, from the lowest up
let k = 0
while k < 5
  let yk = ys[k]
  alterparam y = $&yk
  reset
  op
  let vocm = (v(outp) + v(outn))/2
  let e = abs(vocm - v(vcm))
  if k ne 1
    if k ne 2
      if e > cmerr
        let cmerr = e
      end
    end
  end
  ac dec 20 1e5 2e10
  let g = db(v(outp) - v(outn))
  meas ac g1 find g at=1e6
  meas ac gmax max g
  if gmax - g1 > peak
    let peak = gmax - g1
  end
  if k eq 0
    let gain_low_db = g1
  end
  if k eq 4
    let g3 = g1 - 3
    meas ac bw when g=g3 fall=1
    let gain_high_db = g1
    let bw_high_mhz = bw/1e6
  end
  destroy all
  let k = k + 1
end

let peaking_db = peak
let cm_error_mv = cmerr*1e3
let idd_ma = idd*1e3
print gain_low_db gain_high_db bw_high_mhz peaking_db cm_error_mv idd_ma
.endc
.end
