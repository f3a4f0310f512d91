v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=TP}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=TN}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
T {qtank_gm.sch  cascoded differential-pair transconductor} -400 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CIP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=GP}
T {1.8 pF coupling, far above the gate capacitance} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CIN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 360 30 0 1 {name=l4 sig_type=std_logic lab=GN}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 0 {name=RGP L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 720 30 0 1 {name=l6 sig_type=std_logic lab=VB}
C {lab_pin.sym} 700 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {22 kOhm gate feed} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 0 0 0 {name=RGN L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l8 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1080 30 0 1 {name=l9 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1060 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 0 0 0 {name=RBT L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 30 0 1 {name=l12 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1420 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {gate bias near 1.03 V} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 260 0 0 {name=RBB L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=VB}
C {lab_pin.sym} 0 290 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 260 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l17 sig_type=std_logic lab=VB}
C {lab_pin.sym} 360 290 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {bias decoupling} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M1 L=0.15 W=135 nf=28 mult=1 ad=20.3 as=20.3 pd=148.12 ps=148.12 nrd=0.00215 nrs=0.00215 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l19 sig_type=std_logic lab=D1}
C {lab_pin.sym} 700 260 0 0 {name=l20 sig_type=std_logic lab=GP}
C {lab_pin.sym} 740 290 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 740 260 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {gm near 20 mS at 1.5 mA, wide for noise at 85 C} 660 310 0 0 0.2 0.2 {}
T {28 fingers of 4.82 um for the layout's ABBA pairs; fingers of 6.75 um gave 6 % less gm} 660 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=M2 L=0.15 W=135 nf=28 mult=1 ad=20.3 as=20.3 pd=148.12 ps=148.12 nrd=0.00215 nrs=0.00215 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l23 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1060 260 0 0 {name=l24 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1100 290 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1100 260 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M3 L=0.15 W=45 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l27 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1420 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 290 0 1 {name=l29 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1460 260 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {cascode keeps the tank drains small} 1380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M4 L=0.15 W=45 nf=9 mult=1 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.00644 nrs=0.00644 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l31 sig_type=std_logic lab=TP}
C {lab_pin.sym} -20 520 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 520 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=M5 L=1 W=600 nf=60 mult=1 ad=87.0 as=89.9 pd=617.4 ps=637.98 nrd=0.00048 nrs=0.00048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 340 520 0 0 {name=l36 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 380 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 520 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {3 mA tail, 60 x NBIAS} 300 570 0 0 0.2 0.2 {}
