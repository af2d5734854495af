an instance line that ngspice ignores
v1 in 0 1
r1 in
.control
op
print v(in)
.endc
.end
