* buffer, extracted
.subckt buffer TP TN OUTP OUTN VDD VSS
X0 VDD gp OUTP OUTP sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15
X1 VDD gn OUTN OUTN sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15
R0 TP gp 20
R1 TN gn 20
.ends buffer
