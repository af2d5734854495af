* post amplifier: gain, bandwidth, input capacitance, output common mode and supply
.include post_bench.inc
vsig sig 0 dc 0 ac 1

.control
op
let idd_ma = -i(vdd)*1e3
let cm_error_mv = abs((v(outp) + v(outn))/2 - out_level)*1e3
print idd_ma cm_error_mv

* gain from the input pins, so the driving stage's own pole stays out of it
ac dec 20 1e5 1e10
let g = db((v(outp) - v(outn))/(v(pinp) - v(pinn)))
meas ac gain_db find g at=1e6
meas ac gmax max g
let g3 = gain_db - 3
meas ac bw when g=g3 fall=1

* input admittance of one side under the differential drive, so the Miller part is in it
let cin = imag(i(vsp)/v(pinp))/(2*pi*real(frequency))
meas ac cin_300 find cin at=300e6

let bw_mhz = bw/1e6
let peaking_db = gmax - gain_db
let cin_ff = cin_300*1e15
print gain_db bw_mhz peaking_db cin_ff
.endc
.end
