* a small cell in the form that Magic writes with extresist on
.subckt pair_flat VDD VSS IN OUT
X0 OUT.t0 IN.t0 VSS.t0 VSS.t1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
X1 OUT.t1 IN.t1 VDD.t0 VDD.t1 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
R0 IN IN.n0 10
R1 IN.n0 IN.n1 20
R2 IN.n1 IN.t0 30
R3 IN.n1 IN.t1 40
R4 OUT OUT.t0 5
R5 OUT OUT.t1 5
R6 VSS VSS.n0 1
R7 VSS.n0 VSS.t0 1
R8 VSS.n0 VSS.t1 1
R9 VDD VDD.t0 2
R10 VDD VDD.t1 2
C0 IN OUT 0.4f
C1 IN.n0 VSS 1f $ **FLOATING
C2 IN.n1 VSS 3f $ **FLOATING
C3 VSS.n0 VSS 0.5f $ **FLOATING
.ends
