* post amplifier behind its driving stage, 1 pF from each output to ground
.include post_sources.inc

* zero-volt sources read the current into the inputs
vsp inp pinp 0
vsn inn pinn 0
xdut vdd 0 pinp pinn outp outn vref vocm ib vga_post
clp outp 0 1p
cln outn 0 1p
