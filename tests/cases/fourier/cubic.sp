* behavioural amplifier with known second and third harmonics
vin in 0 sin(0 0.5 20e6)
bout out 0 v=v(in) + 0.4*v(in)*v(in) - 0.2*v(in)*v(in)*v(in)
rload out 0 1k

.control
set fourgridsize=1024
tran 10p 100n 0 10p
let tone = v(out)
fourier 20e6 tone
linearize tone
wrdata cubic.txt tone
.endc
.end
