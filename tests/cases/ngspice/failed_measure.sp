a measure that cannot be met
v1 in 0 pulse(0 1 0 1n 1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
tran 0.1n 40n
meas tran peak max v(out)
meas tran never when v(out)=5
.endc
.end
