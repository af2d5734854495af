* stand-in post amplifier of known gain, pole, input capacitance, third-order term, clip, level and supply
* global parameters, so that a test's own .param lines after them win
.param stand_gain=2.5 stand_cubic=0 stand_clip=10 stand_r=200 stand_cin=20f stand_miller=5f stand_inner=3
.param stand_offset=30m stand_idd=2m

.subckt vga_post VDD VSS INP INN OUTP OUTN VREF VOCM IB

* input capacitance, and a Miller capacitance to an inner node at -stand_inner times each input
cgp INP VSS {stand_cin}
cgn INN VSS {stand_cin}
bmp mp VSS v=-stand_inner*(V(INP)-V(INN))/2
bmn mn VSS v=stand_inner*(V(INP)-V(INN))/2
cmp INP mp {stand_miller}
cmn INN mn {stand_miller}

* each side carries half of g x - k (g x)^3, clipped, and one resistor makes the output pole
bop op VSS v=V(VOCM) + stand_offset + max(-stand_clip, min(stand_clip, (stand_gain*(V(INP)-V(INN)) - stand_cubic*(stand_gain*(V(INP)-V(INN)))^3)/2))
bon on VSS v=V(VOCM) + stand_offset - max(-stand_clip, min(stand_clip, (stand_gain*(V(INP)-V(INN)) - stand_cubic*(stand_gain*(V(INP)-V(INN)))^3)/2))
rop op OUTP {stand_r}
ron on OUTN {stand_r}

isupply VDD VSS {stand_idd}
rib IB VSS 10k
.ends vga_post
