a figure that is not finite
v1 in 0 1
r1 in 0 1k
.control
op
let loss = ln(0*v(in))
print loss
.endc
.end
