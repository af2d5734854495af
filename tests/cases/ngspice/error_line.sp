an instance of an unknown cell
v1 in 0 1
r1 in out 1k
x1 out 0 nosuchcell
.control
op
print v(out)
.endc
.end
