* the same cell as Magic writes it without extresist
.subckt pair_flat VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
X1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
C0 IN OUT 2f
C1 IN VDD 4f
C2 OUT VSS 6f $ **FLOATING
C3 IN VSS 8f $ **FLOATING
.ends
