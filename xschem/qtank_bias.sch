v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -170 0 0 {name=p2 lab=NBIAS}
C {opin.sym} -400 -140 0 0 {name=p3 lab=IDAC}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=COILTC1}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=COILTC0}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
T {qtank_bias.sch  bench reference mirror and on-chip DAC reference} -400 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=1 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {takes the 50 uA reference for the gm stage, buffer and detector} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 0 0 0 {name=RF L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 360 30 0 1 {name=l6 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {10 kOhm into 24 pF of L = 1 gate on NBIAS (2800 um2 in the gm stage and buffer), a pole near 0.65 MHz} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CNB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l8 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {0.8 pF at the mirror} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNA L=2 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l10 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1060 0 0 0 {name=l11 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1100 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {loop unit, near weak inversion, so the loop current barely follows the threshold corner} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNB L=2 W=320 nf=32 mult=1 ad=46.4 as=49.3 pd=329.28 ps=349.86 nrd=0.000906 nrs=0.000906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 0 0 0 {name=l15 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1460 30 0 1 {name=l16 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1460 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {8 units, whose smaller VGS falls across RP} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MNBC L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=GP}
C {lab_pin.sym} -20 260 0 0 {name=l19 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 290 0 1 {name=l20 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 260 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {cascode, holds NB at the voltage of GN} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 260 0 0 {name=RP L=2.45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 230 0 1 {name=l22 sig_type=std_logic lab=RS}
C {lab_pin.sym} 360 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {3.4 kOhm, 24 uA at 27 C typical. It sets the DAC scale, and with R2 the loop gives the onset law at COILTC = 0} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 260 0 0 {name=MPA L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 260 0 0 {name=l26 sig_type=std_logic lab=GP}
C {lab_pin.sym} 740 290 0 1 {name=l27 sig_type=std_logic lab=GP}
C {lab_pin.sym} 740 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {low-Vt and wide for headroom at 1.71 V and -40 C} 660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 260 0 0 {name=MPB L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l30 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1100 290 0 1 {name=l31 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1100 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 260 0 0 {name=MPBC L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 260 0 0 {name=l34 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1460 290 0 1 {name=l35 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1460 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {cascode, holds PB about 0.5 V below VDD} 1380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CGP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 550 0 1 {name=l38 sig_type=std_logic lab=GP}
T {holds the mirror gates to VDD against ripple} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 520 0 0 {name=MPCN L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 520 0 0 {name=l40 sig_type=std_logic lab=GP}
C {lab_pin.sym} 380 550 0 1 {name=l41 sig_type=std_logic lab=PCN}
C {lab_pin.sym} 380 520 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {nfet cascode gate} 300 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=MPCNC L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l43 sig_type=std_logic lab=PCN}
C {lab_pin.sym} 700 520 0 0 {name=l44 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 740 550 0 1 {name=l45 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 740 520 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 520 0 0 {name=MNCN L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l47 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1060 520 0 0 {name=l48 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1100 550 0 1 {name=l49 sig_type=std_logic lab=VCNM}
C {lab_pin.sym} 1100 520 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {replica of MNBC} 1020 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=MNCW L=2 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l51 sig_type=std_logic lab=VCNM}
C {lab_pin.sym} 1420 520 0 0 {name=l52 sig_type=std_logic lab=VCNM}
C {lab_pin.sym} 1460 550 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 520 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {replica of MNA} 1380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNCP L=2 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l55 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 780 0 0 {name=l56 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 810 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {pfet cascode gate} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 780 0 0 {name=RCP L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 750 0 1 {name=l59 sig_type=std_logic lab=VCPM}
C {lab_pin.sym} 360 810 0 1 {name=l60 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 340 780 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {0.65 V at the loop current} 300 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 780 0 0 {name=MPCP L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 780 0 0 {name=l63 sig_type=std_logic lab=VCPM}
C {lab_pin.sym} 740 810 0 1 {name=l64 sig_type=std_logic lab=VCPM}
C {lab_pin.sym} 740 780 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {replica of MPBC} 660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 780 0 0 {name=MPCI L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 750 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 780 0 0 {name=l67 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1100 810 0 1 {name=l68 sig_type=std_logic lab=PCI}
C {lab_pin.sym} 1100 780 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {output cascode gate} 1020 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 780 0 0 {name=MPCIC L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l70 sig_type=std_logic lab=PCI}
C {lab_pin.sym} 1420 780 0 0 {name=l71 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1460 810 0 1 {name=l72 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 1460 780 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNCI L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l74 sig_type=std_logic lab=VCI}
C {lab_pin.sym} -20 1040 0 0 {name=l75 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 20 1070 0 1 {name=l76 sig_type=std_logic lab=VCIM}
C {lab_pin.sym} 20 1040 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {replica of MIC} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1040 0 0 {name=RCI L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1010 0 1 {name=l78 sig_type=std_logic lab=VCIM}
C {lab_pin.sym} 360 1070 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1040 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {puts MID near 0.37 V, under the DAC's IDAC node at 1.71 V} 300 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=MSU L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1040 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1070 0 1 {name=l83 sig_type=std_logic lab=SU}
C {lab_pin.sym} 740 1040 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {weak pull-up; L = 8 lies in a valid model bin at every corner} 660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=MSD L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l85 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1060 1040 0 0 {name=l86 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1100 1070 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1040 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {pulls SU low once the loop runs} 1020 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1040 0 0 {name=MSI L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l89 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1420 1040 0 0 {name=l90 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1460 1070 0 1 {name=l91 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1460 1040 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {pulls GP down and GN up while the loop is off} 1380 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MPO L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l94 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 1330 0 1 {name=l95 sig_type=std_logic lab=PO}
C {lab_pin.sym} 20 1300 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {loop current into X} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1300 0 0 {name=MPOC L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l97 sig_type=std_logic lab=PO}
C {lab_pin.sym} 340 1300 0 0 {name=l98 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 380 1330 0 1 {name=l99 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 1300 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1300 0 0 {name=R2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1270 0 1 {name=l101 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 1330 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1300 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {about 2 uA off X, which steepens the loop law to the onset law} 660 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 0 {name=MND L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l104 sig_type=std_logic lab=X}
C {lab_pin.sym} 1060 1300 0 0 {name=l105 sig_type=std_logic lab=X}
C {lab_pin.sym} 1100 1330 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1300 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {takes the sum at X} 1020 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1300 0 0 {name=RND L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1270 0 1 {name=l108 sig_type=std_logic lab=X}
C {lab_pin.sym} 1440 1330 0 1 {name=l109 sig_type=std_logic lab=NDF}
C {lab_pin.sym} 1420 1300 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {10 kOhm with CND, a pole near 20 MHz against ripple} 1380 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=CND model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l111 sig_type=std_logic lab=NDF}
C {lab_pin.sym} 0 1590 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=MI L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1530 0 1 {name=l113 sig_type=std_logic lab=MID}
C {lab_pin.sym} 340 1560 0 0 {name=l114 sig_type=std_logic lab=NDF}
C {lab_pin.sym} 380 1590 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1560 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {DAC reference, 3.75 LSB units, 21.6 uA at 27 C typical} 300 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=MIC L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l117 sig_type=std_logic lab=IDAC}
C {lab_pin.sym} 700 1560 0 0 {name=l118 sig_type=std_logic lab=VCI}
C {lab_pin.sym} 740 1590 0 1 {name=l119 sig_type=std_logic lab=MID}
C {lab_pin.sym} 740 1560 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {cascode, holds the reference against VDD} 660 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1560 0 0 {name=MPQ L=2 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1560 0 0 {name=l122 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1100 1590 0 1 {name=l123 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1100 1560 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {12 uA into the pnp} 1020 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1560 0 0 {name=MN1 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 1 {name=l125 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1420 1560 0 0 {name=l126 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1460 1590 0 1 {name=l127 sig_type=std_logic lab=E1}
C {lab_pin.sym} 1460 1560 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {level shift up from E1} 1380 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1820 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l129 sig_type=std_logic lab=E1}
C {lab_pin.sym} -20 1820 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1850 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {VBE, 0.69 V at 27 C} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1820 0 0 {name=MN3 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1790 0 1 {name=l132 sig_type=std_logic lab=P3}
C {lab_pin.sym} 340 1820 0 0 {name=l133 sig_type=std_logic lab=G1}
C {lab_pin.sym} 380 1850 0 1 {name=l134 sig_type=std_logic lab=S3}
C {lab_pin.sym} 380 1820 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {shifts back down, so S3 sits near VBE} 300 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1820 0 0 {name=R3 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1790 0 1 {name=l136 sig_type=std_logic lab=S3}
C {lab_pin.sym} 720 1850 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 1820 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {VBE/R, 12 uA at 27 C, falling 0.3 %/K} 660 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1820 0 0 {name=MP3 L=2 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1820 0 0 {name=l140 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1100 1850 0 1 {name=l141 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1100 1820 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {wide, so MN3 keeps its drain above S3 at 1.71 V} 1020 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1820 0 0 {name=MP3M L=2 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1820 0 0 {name=l144 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1460 1850 0 1 {name=l145 sig_type=std_logic lab=P3M}
C {lab_pin.sym} 1460 1820 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MP3MC L=1 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l147 sig_type=std_logic lab=P3M}
C {lab_pin.sym} -20 2080 0 0 {name=l148 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 2110 0 1 {name=l149 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 2080 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 2080 0 0 {name=MN3D L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2050 0 1 {name=l151 sig_type=std_logic lab=N3}
C {lab_pin.sym} 340 2080 0 0 {name=l152 sig_type=std_logic lab=N3}
C {lab_pin.sym} 380 2110 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2080 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {VBE/R for the select legs} 300 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2080 0 0 {name=MPT0 L=2 W=37.83 nf=3 mult=1 ad=7.3138 as=7.3138 pd=51.6 ps=51.6 nrd=0.007666 nrs=0.007666 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2050 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2080 0 0 {name=l156 sig_type=std_logic lab=GP}
C {lab_pin.sym} 740 2110 0 1 {name=l157 sig_type=std_logic lab=PT0}
C {lab_pin.sym} 740 2080 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {select bit 0: loop current into X} 660 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2080 0 0 {name=MPTC0 L=1 W=37.83 nf=3 mult=1 ad=7.3138 as=7.3138 pd=51.6 ps=51.6 nrd=0.007666 nrs=0.007666 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 1 {name=l159 sig_type=std_logic lab=PT0}
C {lab_pin.sym} 1060 2080 0 0 {name=l160 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1100 2110 0 1 {name=l161 sig_type=std_logic lab=TT0}
C {lab_pin.sym} 1100 2080 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2080 0 0 {name=MST0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 1 {name=l163 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 2080 0 0 {name=l164 sig_type=std_logic lab=COILTC0}
C {lab_pin.sym} 1460 2110 0 1 {name=l165 sig_type=std_logic lab=TT0}
C {lab_pin.sym} 1460 2080 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MCT0 L=1 W=5.184 nf=1 mult=1 ad=1.5034 as=1.5034 pd=10.948 ps=10.948 nrd=0.055941 nrs=0.055941 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l167 sig_type=std_logic lab=CT0}
C {lab_pin.sym} -20 2340 0 0 {name=l168 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 2370 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2340 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {and VBE/R out, equal at 27 C typical} -60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2340 0 0 {name=MSR0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2310 0 1 {name=l171 sig_type=std_logic lab=X}
C {lab_pin.sym} 340 2340 0 0 {name=l172 sig_type=std_logic lab=COILTC0}
C {lab_pin.sym} 380 2370 0 1 {name=l173 sig_type=std_logic lab=CT0}
C {lab_pin.sym} 380 2340 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2340 0 0 {name=MPT1 L=2 W=75.66 nf=6 mult=1 ad=10.9707 as=14.6276 pd=77.4 ps=103.2 nrd=0.003833 nrs=0.003833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2310 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2340 0 0 {name=l176 sig_type=std_logic lab=GP}
C {lab_pin.sym} 740 2370 0 1 {name=l177 sig_type=std_logic lab=PT1}
C {lab_pin.sym} 740 2340 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {select bit 1, twice bit 0} 660 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2340 0 0 {name=MPTC1 L=1 W=75.66 nf=6 mult=1 ad=10.9707 as=14.6276 pd=77.4 ps=103.2 nrd=0.003833 nrs=0.003833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2310 0 1 {name=l179 sig_type=std_logic lab=PT1}
C {lab_pin.sym} 1060 2340 0 0 {name=l180 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1100 2370 0 1 {name=l181 sig_type=std_logic lab=TT1}
C {lab_pin.sym} 1100 2340 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2340 0 0 {name=MST1 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2310 0 1 {name=l183 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 2340 0 0 {name=l184 sig_type=std_logic lab=COILTC1}
C {lab_pin.sym} 1460 2370 0 1 {name=l185 sig_type=std_logic lab=TT1}
C {lab_pin.sym} 1460 2340 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MCT1 L=1 W=10.37 nf=2 mult=1 ad=1.5036 as=3.0073 pd=10.95 ps=21.9 nrd=0.027965 nrs=0.027965 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l187 sig_type=std_logic lab=CT1}
C {lab_pin.sym} -20 2600 0 0 {name=l188 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 2630 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 2600 0 0 {name=MSR1 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2570 0 1 {name=l191 sig_type=std_logic lab=X}
C {lab_pin.sym} 340 2600 0 0 {name=l192 sig_type=std_logic lab=COILTC1}
C {lab_pin.sym} 380 2630 0 1 {name=l193 sig_type=std_logic lab=CT1}
C {lab_pin.sym} 380 2600 0 1 {name=l194 sig_type=std_logic lab=VSS}
