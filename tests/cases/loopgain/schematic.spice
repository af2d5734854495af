* a level loop's amplifier and header, as tanvo netlist spells a cell
.subckt bias VDD VSS IB NB
XMB NB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
.subckt level VDD VSS CMS VCM IB VSRC
XMET TE IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME1 YE CMS TE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME2 NHD VCM TE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEL1 YE YE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEL2 NHD YE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHD VSRC NHD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XRZE NHD NZE VSS sky130_fd_pr__res_high_po_0p35 l=8
XCCE NZE VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends level
