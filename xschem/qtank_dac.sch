v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=QCODE5}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=QCODE4}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=QCODE3}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=QCODE2}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=QCODE1}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=QCODE0}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=IDAC}
C {opin.sym} -400 10 0 0 {name=p8 lab=QBIAS}
C {iopin.sym} -400 40 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 70 0 0 {name=p10 lab=VSS}
T {qtank_dac.sch  6-bit binary cascoded current DAC} -400 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP L=2 W=60 nf=5 mult=1 ad=10.44 as=10.44 pd=73.74 ps=73.74 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reference, 3.75 LSB units, so the LSB follows IDAC (6.1 uA at 27 C typical); low-Vt for headroom, L = 2 for matching} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 0 0 0 {name=RX L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 360 30 0 1 {name=l6 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {10 kOhm puts the cascode gates 0.23 V lower at 27 C} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MU5 L=2 W=512 nf=32 mult=1 ad=74.24 as=78.88 pd=521.28 ps=553.86 nrd=0.000566 nrs=0.000566 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l8 sig_type=std_logic lab=A5}
C {lab_pin.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=PG}
C {lab_pin.sym} 740 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {32 LSB} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MC5 L=0.5 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.28 ps=145.86 nrd=0.00227 nrs=0.00227 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l12 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1060 0 0 0 {name=l13 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 sig_type=std_logic lab=A5}
C {lab_pin.sym} 1100 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=MS5 L=0.15 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {low-Vt and at least 4 um, so every switch stays in triode at ss cold, where body effect lifts Vt at QBIAS 0.84 V} 1380 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 1 {name=l16 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1420 0 0 0 {name=l17 sig_type=std_logic lab=QCODE5}
C {lab_pin.sym} 1460 30 0 1 {name=l18 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 1460 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {series switch, QBIAS sits near 0.8 V} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MU4 L=2 W=256 nf=16 mult=1 ad=37.12 as=41.76 pd=260.64 ps=293.22 nrd=0.00113 nrs=0.00113 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l20 sig_type=std_logic lab=A4}
C {lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 230 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 260 0 0 {name=MC4 L=0.5 W=64 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l24 sig_type=std_logic lab=B4}
C {lab_pin.sym} 340 260 0 0 {name=l25 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 380 230 0 1 {name=l26 sig_type=std_logic lab=A4}
C {lab_pin.sym} 380 260 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 260 0 0 {name=MS4 L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l28 sig_type=std_logic lab=B4}
C {lab_pin.sym} 700 260 0 0 {name=l29 sig_type=std_logic lab=QCODE4}
C {lab_pin.sym} 740 290 0 1 {name=l30 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 740 260 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 260 0 0 {name=MU3 L=2 W=128 nf=8 mult=1 ad=18.56 as=23.2 pd=130.32 ps=162.9 nrd=0.00227 nrs=0.00227 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l32 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1060 260 0 0 {name=l33 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1100 230 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 260 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 260 0 0 {name=MC3 L=0.5 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l36 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1420 260 0 0 {name=l37 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 1460 230 0 1 {name=l38 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1460 260 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MS3 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l40 sig_type=std_logic lab=B3}
C {lab_pin.sym} -20 520 0 0 {name=l41 sig_type=std_logic lab=QCODE3}
C {lab_pin.sym} 20 550 0 1 {name=l42 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 20 520 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 520 0 0 {name=MU2 L=2 W=64 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l44 sig_type=std_logic lab=A2}
C {lab_pin.sym} 340 520 0 0 {name=l45 sig_type=std_logic lab=PG}
C {lab_pin.sym} 380 490 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 520 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=MC2 L=0.5 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l48 sig_type=std_logic lab=B2}
C {lab_pin.sym} 700 520 0 0 {name=l49 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 740 490 0 1 {name=l50 sig_type=std_logic lab=A2}
C {lab_pin.sym} 740 520 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 520 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l52 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1060 520 0 0 {name=l53 sig_type=std_logic lab=QCODE2}
C {lab_pin.sym} 1100 550 0 1 {name=l54 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 1100 520 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 520 0 0 {name=MU1 L=2 W=32 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 550 0 1 {name=l56 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1420 520 0 0 {name=l57 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1460 490 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 520 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MC1 L=0.5 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l60 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 780 0 0 {name=l61 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 20 750 0 1 {name=l62 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 780 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 780 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 750 0 1 {name=l64 sig_type=std_logic lab=B1}
C {lab_pin.sym} 340 780 0 0 {name=l65 sig_type=std_logic lab=QCODE1}
C {lab_pin.sym} 380 810 0 1 {name=l66 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 380 780 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 780 0 0 {name=MU0 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l68 sig_type=std_logic lab=A0}
C {lab_pin.sym} 700 780 0 0 {name=l69 sig_type=std_logic lab=PG}
C {lab_pin.sym} 740 750 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 780 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {LSB, 6.1 uA at 27 C typical} 660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 780 0 0 {name=MC0 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 810 0 1 {name=l72 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1060 780 0 0 {name=l73 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 1100 750 0 1 {name=l74 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1100 780 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 780 0 0 {name=MS0 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l76 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1420 780 0 0 {name=l77 sig_type=std_logic lab=QCODE0}
C {lab_pin.sym} 1460 810 0 1 {name=l78 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 1460 780 0 1 {name=l79 sig_type=std_logic lab=VSS}
