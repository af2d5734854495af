divider at half the supply
.lib ../models/sky130.lib.spice tt
.include ../cells/divider.spice
vdd top 0 {vdd}
x1 top mid 0 divider
.control
op
print v(mid)
.endc
.end
this line follows .end
