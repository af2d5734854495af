a complex value printed as a figure
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
ac lin 1 100meg 100meg
print v(out)
.endc
.end
