* vga_post, written by tanvo netlist from design/sizes.toml, which is the file to edit
.subckt vga_post VDD VSS INP INN OUTP OUTN VREF VOCM IB
XM1A XN INP SA VSS sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XM1B XP INN SB VSS sky130_fd_pr__nfet_01v8 w=36 l=0.18 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMTA SA ND VSS VSS sky130_fd_pr__nfet_01v8 w=78 l=0.5 nf=39 ad=11.6 as=11.6 pd=91.6 ps=91.6
XMTB SB ND VSS VSS sky130_fd_pr__nfet_01v8 w=78 l=0.5 nf=39 ad=11.6 as=11.6 pd=91.6 ps=91.6
XMPA XN NCM VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.35 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
XMPB XP NCM VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.35 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
XMFA VDD XN OUTN OUTN sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
XMFB VDD XP OUTP OUTP sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
XMSA OUTN ND VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8
XMSB OUTP ND VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8
XMPR VR NRF VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC ND NRF VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=1 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMND ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMEA EA VR TE VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMEB NRF VREF TE VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMLA EA EA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMLB NRF EA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMIB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIT PT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPE TE PT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT TC IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCA CD SX TC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB NCM VOCM TC VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL CD CD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCM NCM CD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD1 SA SB VSS sky130_fd_pr__res_high_po_0p35 l=0.8
XRD2 SA SB VSS sky130_fd_pr__res_high_po_0p35 l=0.8
XRLA VDD XN VSS sky130_fd_pr__res_high_po_0p35 l=2
XRLB VDD XP VSS sky130_fd_pr__res_high_po_0p35 l=2
XRRF VR VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA XN SX VSS sky130_fd_pr__res_high_po_0p35 l=20
XRSB XP SX VSS sky130_fd_pr__res_high_po_0p35 l=20
XRSC OUTN SX VSS sky130_fd_pr__res_high_po_0p35 l=20
XRSD OUTP SX VSS sky130_fd_pr__res_high_po_0p35 l=20
XCNA XP INP sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCNB XN INN sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCDG SA SB sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCCM NCM VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCRF NRF VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends vga_post
