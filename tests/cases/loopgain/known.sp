known loop: an inverting two-pole amplifier whose output resistance drives a resistor and capacitor through the cut
.param a0=1000 p1=1k p2=1meg rs=10k rl=20k cl=1p sense=1
.param tau=6.283185307179586

* gain, then one pole at p1 and one at p2, each behind a buffer
e1 n1 0 0 known_load {sense*a0}
r1 n1 n2 1
c1 n2 0 {1/(tau*p1)}
e2 n3 0 n2 0 1
r2 n3 n4 1
c2 n4 0 {1/(tau*p2)}
e3 n5 0 n4 0 1
rs n5 known_drive {rs}

vknown known_load known_drive dc 0 ac 0
iknown 0 known_drive dc 0 ac 0
rl known_load 0 {rl}
cl known_load 0 {cl}

.control
set wr_singlescale
set wr_vecnames
echo "loop_settings = 1"
echo "y_00 = 0"
alter @vknown[acmag] = 1
ac dec 40 1 1e10
wrdata known_v_00 v(known_drive) v(known_load)
destroy all
alter @vknown[acmag] = 0
alter @iknown[acmag] = 1
ac dec 40 1 1e10
wrdata known_i_00 i(vknown)
.endc
.end
