* stage 1 between ideal bias sources, loaded by a second stage
.include stage1_sources.inc

xdut vdd 0 inp inn outp outn i1 i2 ib vcm vga_stage1
xload vddl 0 outp outn loutp loutn i1l i2l ibl vcm vga_stage1
