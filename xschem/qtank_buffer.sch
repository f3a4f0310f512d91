v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=TP}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=TN}
C {opin.sym} -400 -140 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -110 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
T {qtank_buffer.sch  source-follower output buffer into 100 ohm} -400 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A L=0.15 W=300 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0.000967 nrs=0.000967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=OUTP}
T {follower in isolated p-well, body on source, 600 um a side for 2.3 dB of loss at tt} -60 50 0 0 0.2 0.2 {}
T {5 um fingers, 0.2 dB less loss than 10 um at tt and ss in the kit models} -60 80 0 0 0.2 0.2 {}
T {the p-well to deep n-well junction on OUTP and OUTN comes from the drawn layout's extraction} -60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M1B L=0.15 W=300 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0.000967 nrs=0.000967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=GP}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2A L=0.15 W=300 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0.000967 nrs=0.000967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=GN}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M2B L=0.15 W=300 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0.000967 nrs=0.000967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=MC1 L=0.15 W=140 nf=14 mult=1 ad=20.3 as=23.2 pd=144.06 ps=164.64 nrd=0.00207 nrs=0.00207 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 260 0 0 {name=l22 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 380 290 0 1 {name=l23 sig_type=std_logic lab=K1}
C {lab_pin.sym} 380 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {sink cascode} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MC2 L=0.15 W=140 nf=14 mult=1 ad=20.3 as=23.2 pd=144.06 ps=164.64 nrd=0.00207 nrs=0.00207 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 260 0 0 {name=l26 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 740 290 0 1 {name=l27 sig_type=std_logic lab=K2}
C {lab_pin.sym} 740 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=MS1 L=1 W=1100 nf=110 mult=1 ad=159.5 as=162.4 pd=1131.9 ps=1152.48 nrd=0.000264 nrs=0.000264 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l29 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1060 260 0 0 {name=l30 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1100 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {5.5 mA, 110 x NBIAS, most of the supply room left at tt} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MS2 L=1 W=1100 nf=110 mult=1 ad=159.5 as=162.4 pd=1131.9 ps=1152.48 nrd=0.000264 nrs=0.000264 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l33 sig_type=std_logic lab=K2}
C {lab_pin.sym} 1420 260 0 0 {name=l34 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1460 290 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 520 0 0 {name=RCT L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 550 0 1 {name=l38 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} -20 520 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {cascode gate at 0.76 VDD keeps the sinks saturated at ss} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 520 0 0 {name=RCB L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 490 0 1 {name=l40 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 360 550 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 520 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 520 0 0 {name=CNC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l43 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 720 550 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 520 0 0 {name=ROP L=8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 490 0 1 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1080 550 0 1 {name=l46 sig_type=std_logic lab=OCM}
C {lab_pin.sym} 1060 520 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {common-mode path, 2 kOhm each side} 1020 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 520 0 0 {name=RON L=8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 490 0 1 {name=l48 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1440 550 0 1 {name=l49 sig_type=std_logic lab=OCM}
C {lab_pin.sym} 1420 520 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=COC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l51 sig_type=std_logic lab=OCM}
C {lab_pin.sym} 0 810 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1800 0 0 0 {name=RGP W=5 L=2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l53 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1800 30 0 1 {name=l54 sig_type=std_logic lab=GP}
T {20 ohm in each gate keeps the followers' input conductance positive up to 20 GHz} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1800 260 0 0 {name=RGN W=5 L=2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 230 0 1 {name=l55 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1800 290 0 1 {name=l56 sig_type=std_logic lab=GN}
