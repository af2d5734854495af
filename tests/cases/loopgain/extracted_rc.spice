* the same cell with the resistance of nhd, in the spelling of tanvo.parasitics
.subckt level VDD VSS CMS VCM IB VSRC
X0 te IB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 ye CMS te VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 te VCM nhd__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 ye ye VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X4 nhd__t1 ye VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 VDD nhd__t2 VSRC VDD sky130_fd_pr__pfet_01v8 ad=1.86 pd=12.62 as=0.99 ps=6.33 w=6 l=0.15
X6 VSRC nhd__t3 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X7 nze nhd__t4 VSS sky130_fd_pr__res_high_po_0p35 l=8
X8 nze VDD sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Rw0 nhd nhd__t0 12.5
Rw1 nhd nhd__t1 14
Rw2 nhd__t0 nhd__t1 30
Rw3 nhd nhd__n0 40
Rw4 nhd__n0 nhd__t2 8
Rw5 nhd__n0 nhd__t3 8
Rw6 nhd nhd__t4 25
Cw0 VDD nhd__t2 2e-15
Cw1 VDD nhd 2.02e-15
Cw2 nhd VSRC 8.57e-16
Cw3 CMS te 1.2e-16
.ends
