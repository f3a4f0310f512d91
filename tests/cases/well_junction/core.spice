* cell, extracted
.subckt cell TP VDD VSS
X0 VDD TP s1 s1 sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15
X1 VDD TP s2 s2 sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15
C0 s1 VSS 1e-15
.ends cell
