* stage 1 at the highest gain code at or below -3 dB at 1 MHz
* The including deck sets ymax, hstep and hstop in the const plot and fourgridsize,
* and drives inp and inn with ac 0.5 and -0.5.
.control
let code_near0 = -1
let gain_near0_db = 0

* gain at every code
* the gain need not rise with the code, so every code is run and the last one that qualifies is kept
let code = 0
while code < 64
  let ycode = -ymax + code*2*ymax/63
  alterparam y = $&ycode
  reset
  ac lin 1 1e6 1e6
  let gain = db(v(outp) - v(outn))
  echo code $&code gain $&gain dB
  if gain le -3.0
    let code_near0 = code
    let gain_near0_db = gain
  end
  destroy all
  let code = code + 1
end

* third harmonic at that code
if code_near0 ge 0
  print code_near0 gain_near0_db
  let ynear0 = -ymax + code_near0*2*ymax/63
  alterparam y = $&ynear0
  reset
  tran $&hstep $&hstop 0 $&hstep
  let hd3_near0 = v(outp) - v(outn)
  fourier 20e6 hd3_near0
  destroy all
else
  echo no gain code is at or below -3 dB at 1 MHz: hd3_near0 is not measured
end
.endc
