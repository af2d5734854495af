figures of an rc step
.param vdd=1.8
v1 in 0 pulse(0 {vdd} 0 1n 1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
op
let x = 1.0e-3
tran 0.1n 40n
meas tran rise_time trig v(out) val=0.18 rise=1 targ v(out) val=1.62 rise=1
meas tran peak max v(out)
meas tran mean avg v(out) from=0 to=20n
print op1.x
print const.pi
echo "gain_db = 12.5"
.endc
.end
