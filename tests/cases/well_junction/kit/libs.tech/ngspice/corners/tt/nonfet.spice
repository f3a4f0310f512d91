* made-up tt corner
.param
+ sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 7.0
+ sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = 1.5      ; Units: farad/meter
+ sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 2.0      ; Units: farad/meter
