v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -170 0 0 {name=p2 lab=NBIAS}
C {opin.sym} -400 -140 0 0 {name=p3 lab=IDAC}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}
T {qtank_bias.sch  bench reference mirror and PTAT DAC reference} -400 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=1 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {takes the 50 uA reference} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 0 0 0 {name=RF L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 360 30 0 1 {name=l6 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {10 kOhm into 24 pF of L = 1 gate on NBIAS (2800 um2 in the gm stage and buffer), a pole near 0.65 MHz} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CNB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l8 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {0.8 pF at the mirror} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNA L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l10 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1060 0 0 0 {name=l11 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1100 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {unit, moderate inversion at 23 uA} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNB L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l14 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1420 0 0 0 {name=l15 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1460 30 0 1 {name=l16 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1460 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {8 units, whose smaller VGS falls across RP and rises with T} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 260 0 0 {name=RP L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 1 {name=l18 sig_type=std_logic lab=RS}
C {lab_pin.sym} 0 290 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {4.6 kOhm, 23 uA at 27 C; its spread of 14 % moves every onset code by about 20 %} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 260 0 0 {name=MPA L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 260 0 0 {name=l22 sig_type=std_logic lab=GP}
C {lab_pin.sym} 380 290 0 1 {name=l23 sig_type=std_logic lab=GP}
C {lab_pin.sym} 380 260 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {low-Vt for headroom at 1.71 V and -40 C, L = 2 against VDD ripple} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 260 0 0 {name=CGP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 290 0 1 {name=l26 sig_type=std_logic lab=GP}
T {holds the mirror gates to VDD against ripple} 660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 260 0 0 {name=MPB L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1100 290 0 1 {name=l29 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1100 260 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=MSU L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 290 0 1 {name=l33 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1460 260 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {weak pull-up, 0.5 uA} 1380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSD L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l35 sig_type=std_logic lab=SU}
C {lab_pin.sym} -20 520 0 0 {name=l36 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {pulls SU low once the loop runs} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MSI L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l39 sig_type=std_logic lab=GP}
C {lab_pin.sym} 340 520 0 0 {name=l40 sig_type=std_logic lab=SU}
C {lab_pin.sym} 380 550 0 1 {name=l41 sig_type=std_logic lab=GN}
C {lab_pin.sym} 380 520 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {pulls GP down and GN up while the loop is off} 300 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=MPO L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 520 0 0 {name=l44 sig_type=std_logic lab=GP}
C {lab_pin.sym} 740 550 0 1 {name=l45 sig_type=std_logic lab=ND}
C {lab_pin.sym} 740 520 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {PTAT share, 23 uA at 27 C} 660 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MK L=1 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223077 nrs=0.223077 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l47 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1060 520 0 0 {name=l48 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1100 550 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 520 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {6 uA of the bench reference taken off, which steepens the law to that of the onset current} 1020 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=MND L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l51 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1420 520 0 0 {name=l52 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1460 550 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 520 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {carries the difference, 17.5 uA at 27 C} 1380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 780 0 0 {name=RND L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 1 {name=l55 sig_type=std_logic lab=ND}
C {lab_pin.sym} 0 810 0 1 {name=l56 sig_type=std_logic lab=NDF}
C {lab_pin.sym} -20 780 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {10 kOhm with CND, a pole near 20 MHz against ripple} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 780 0 0 {name=CND model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l58 sig_type=std_logic lab=NDF}
C {lab_pin.sym} 360 810 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MI L=1 W=7.5 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.0386667 nrs=0.0386667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l60 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 700 780 0 0 {name=l61 sig_type=std_logic lab=NDF}
C {lab_pin.sym} 740 810 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 780 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {DAC reference, 3.75 LSB units, 22.8 uA at 27 C typical; it sets the DAC scale} 660 830 0 0 0.2 0.2 {}
