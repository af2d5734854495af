.subckt divider top mid bottom
r1 top mid 10k
r2 mid bottom 10k
.ends divider
