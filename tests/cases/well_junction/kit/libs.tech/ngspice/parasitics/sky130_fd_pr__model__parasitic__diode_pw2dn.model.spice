* made-up junction with round numbers at 0.9 V: each term halves
.model sky130_fd_pr__model__parasitic__diode_pw2dn d
+ level = 3.0
+ area = 1.0e+12
+ cj = '0.0004*1e-12*sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult' ; 600 aF/um2 at tt
+ mj = 0.5
+ pb = 0.3 ; Units: volt
+ cjsw = '3e-010*1e-6*sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult' ; 600 aF/um at tt
+ mjsw = 1.0
+ php = 0.9 ; Units: volt

.model sky130_fd_pr__model__parasitic__diode_ps2nw d
+ cj = 1e-3
+ mj = 0.1
