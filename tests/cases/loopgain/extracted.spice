* the same cell as Magic extracts it
.subckt level VDD VSS CMS VCM IB VSRC
X0 te IB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 ye CMS te VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 te VCM nhd VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 ye ye VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X4 nhd ye VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 VDD nhd VSRC VDD sky130_fd_pr__pfet_01v8 ad=1.86 pd=12.62 as=0.99 ps=6.33 w=6 l=0.15
X6 VSRC nhd VDD VDD sky130_fd_pr__pfet_01v8
+ ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X7 nze nhd VSS sky130_fd_pr__res_high_po_0p35 l=8
X8 nze VDD sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 VDD nhd 4.02042e-15
C1 nhd VSRC 8.57e-16
C2 CMS te 1.2e-16
.ends
