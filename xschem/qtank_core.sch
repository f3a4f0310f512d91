v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=TP}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=TN}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=QBIAS}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=TUNE4}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=TUNE3}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=TUNE2}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=TUNE1}
C {ipin.sym} -400 10 0 0 {name=p8 lab=TUNE0}
C {iopin.sym} -400 40 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 70 0 0 {name=p10 lab=VSS}
T {qtank_core.sch  negative-resistance cell and tuning bank} -400 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A L=0.3 W=180 nf=18 mult=1 ad=26.1 as=29 pd=185.22 ps=205.8 nrd=0.00161 nrs=0.00161 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=S1}
T {follower half, isolated p-well, body on source} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M1B L=0.3 W=180 nf=18 mult=1 ad=26.1 as=29 pd=185.22 ps=205.8 nrd=0.00161 nrs=0.00161 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=TP}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=S1}
T {second half for the common centroid} 300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2A L=0.3 W=180 nf=18 mult=1 ad=26.1 as=29 pd=185.22 ps=205.8 nrd=0.00161 nrs=0.00161 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=TN}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=S2}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=S2}
T {L = 0.3 cuts gds, which holds the onset at 85 C with low passives} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M2B L=0.3 W=180 nf=18 mult=1 ad=26.1 as=29 pd=185.22 ps=205.8 nrd=0.00161 nrs=0.00161 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 260 0 0 {name=C1A model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l21 sig_type=std_logic lab=TP}
C {lab_pin.sym} 360 290 0 1 {name=l22 sig_type=std_logic lab=S1}
T {C1 = 10.8 pF, a quarter of the tank swing across gate and source} 300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 260 0 0 {name=C1B model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l23 sig_type=std_logic lab=TN}
C {lab_pin.sym} 720 290 0 1 {name=l24 sig_type=std_logic lab=S2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 260 0 0 {name=C3A model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 230 0 1 {name=l25 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1080 290 0 1 {name=l26 sig_type=std_logic lab=S2}
T {C3 = 1.6 pF in two halves, one plate each way, so S1 and S2 see the same bottom plate} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -260 0 0 {name=C3B model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -290 0 1 {name=l183 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1080 -230 0 1 {name=l184 sig_type=std_logic lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MC1 L=0.15 W=80 nf=8 mult=2 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.00362 nrs=0.00362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l27 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1420 260 0 0 {name=l28 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1460 290 0 1 {name=l29 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1460 260 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {sink cascode, wide for headroom at ss cold} 1380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MC2 L=0.15 W=80 nf=8 mult=2 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.00362 nrs=0.00362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l31 sig_type=std_logic lab=S2}
C {lab_pin.sym} -20 520 0 0 {name=l32 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 20 550 0 1 {name=l33 sig_type=std_logic lab=K2}
C {lab_pin.sym} 20 520 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MS1 L=0.5 W=400 nf=40 mult=2 ad=58.0 as=60.9 pd=411.6 ps=432.18 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l35 sig_type=std_logic lab=K1}
C {lab_pin.sym} 340 520 0 0 {name=l36 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 380 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 520 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {25 x the DAC current per side puts onsets mid-window} 300 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MS2 L=0.5 W=400 nf=40 mult=2 ad=58.0 as=60.9 pd=411.6 ps=432.18 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l39 sig_type=std_logic lab=K2}
C {lab_pin.sym} 700 520 0 0 {name=l40 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 740 550 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 520 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MD L=0.5 W=32 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l43 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 1060 520 0 0 {name=l44 sig_type=std_logic lab=QBIAS}
C {lab_pin.sym} 1100 550 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 520 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {mirror input for the DAC current} 1020 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 520 0 0 {name=RBA L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 490 0 1 {name=l47 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1440 550 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 520 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {20 kOhm bleed keeps the follower on at code 0} 1380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 780 0 0 {name=RBB L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 1 {name=l50 sig_type=std_logic lab=S2}
C {lab_pin.sym} 0 810 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 780 0 0 {name=RCT L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 750 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 810 0 1 {name=l54 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 340 780 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {cascode gate at three quarters of VDD, which gives the sink mirror its headroom at 12 mA and 85 C} 300 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 780 0 0 {name=RCB L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 750 0 1 {name=l56 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 720 810 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 780 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 780 0 0 {name=CNC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 750 0 1 {name=l59 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1080 810 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {filters the divider} 1020 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 780 0 0 {name=CF model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 750 0 1 {name=l61 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1440 810 0 1 {name=l62 sig_type=std_logic lab=TN}
T {fixed MIM, one plate, cut to 2 um as the gm stage and buffer were drawn} 1380 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=CA4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l63 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 1070 0 1 {name=l64 sig_type=std_logic lab=PA4}
T {bank unit 50 fF per side, 25 fF differential} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1040 0 0 {name=CB4 model=cap_mim_m3_1 W=4.9 L=4.9 MF=16 spiceprefix=X}
C {lab_pin.sym} 360 1010 0 1 {name=l65 sig_type=std_logic lab=TN}
C {lab_pin.sym} 360 1070 0 1 {name=l66 sig_type=std_logic lab=PB4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1040 0 0 {name=MW4 L=0.15 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.00362 nrs=0.00362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l67 sig_type=std_logic lab=PA4}
C {lab_pin.sym} 700 1040 0 0 {name=l68 sig_type=std_logic lab=TUNE4}
C {lab_pin.sym} 740 1070 0 1 {name=l69 sig_type=std_logic lab=PB4}
C {lab_pin.sym} 740 1040 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {low-Vt switch: its on-resistance, whose loss grows with temperature and with the units on, sets the onset drift at high tuning codes} 660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=MDA4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l71 sig_type=std_logic lab=PA4}
C {lab_pin.sym} 1060 1040 0 0 {name=l72 sig_type=std_logic lab=TUNE4}
C {lab_pin.sym} 1100 1070 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1040 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {plate to ground when on} 1020 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1040 0 0 {name=MDB4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l75 sig_type=std_logic lab=PB4}
C {lab_pin.sym} 1420 1040 0 0 {name=l76 sig_type=std_logic lab=TUNE4}
C {lab_pin.sym} 1460 1070 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1040 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MUA4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l79 sig_type=std_logic lab=PA4}
C {lab_pin.sym} -20 1300 0 0 {name=l80 sig_type=std_logic lab=TUNE4}
C {lab_pin.sym} 20 1270 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {plate to VDD when off, junctions reverse biased} -60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1300 0 0 {name=MUB4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1330 0 1 {name=l83 sig_type=std_logic lab=PB4}
C {lab_pin.sym} 340 1300 0 0 {name=l84 sig_type=std_logic lab=TUNE4}
C {lab_pin.sym} 380 1270 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1300 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1300 0 0 {name=CA3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l87 sig_type=std_logic lab=TP}
C {lab_pin.sym} 720 1330 0 1 {name=l88 sig_type=std_logic lab=PA3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1300 0 0 {name=CB3 model=cap_mim_m3_1 W=4.9 L=4.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 1080 1270 0 1 {name=l89 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1080 1330 0 1 {name=l90 sig_type=std_logic lab=PB3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1300 0 0 {name=MW3 L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l91 sig_type=std_logic lab=PA3}
C {lab_pin.sym} 1420 1300 0 0 {name=l92 sig_type=std_logic lab=TUNE3}
C {lab_pin.sym} 1460 1330 0 1 {name=l93 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1460 1300 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MDA3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l95 sig_type=std_logic lab=PA3}
C {lab_pin.sym} -20 1560 0 0 {name=l96 sig_type=std_logic lab=TUNE3}
C {lab_pin.sym} 20 1590 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=MDB3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1530 0 1 {name=l99 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 340 1560 0 0 {name=l100 sig_type=std_logic lab=TUNE3}
C {lab_pin.sym} 380 1590 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1560 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 1560 0 0 {name=MUA3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1590 0 1 {name=l103 sig_type=std_logic lab=PA3}
C {lab_pin.sym} 700 1560 0 0 {name=l104 sig_type=std_logic lab=TUNE3}
C {lab_pin.sym} 740 1530 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1560 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1560 0 0 {name=MUB3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1590 0 1 {name=l107 sig_type=std_logic lab=PB3}
C {lab_pin.sym} 1060 1560 0 0 {name=l108 sig_type=std_logic lab=TUNE3}
C {lab_pin.sym} 1100 1530 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 1560 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1560 0 0 {name=CA2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 1440 1530 0 1 {name=l111 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1440 1590 0 1 {name=l112 sig_type=std_logic lab=PA2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1820 0 0 {name=CB2 model=cap_mim_m3_1 W=4.9 L=4.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l113 sig_type=std_logic lab=TN}
C {lab_pin.sym} 0 1850 0 1 {name=l114 sig_type=std_logic lab=PB2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1820 0 0 {name=MW2 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1790 0 1 {name=l115 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 340 1820 0 0 {name=l116 sig_type=std_logic lab=TUNE2}
C {lab_pin.sym} 380 1850 0 1 {name=l117 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 380 1820 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1820 0 0 {name=MDA2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1790 0 1 {name=l119 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 700 1820 0 0 {name=l120 sig_type=std_logic lab=TUNE2}
C {lab_pin.sym} 740 1850 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1820 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1820 0 0 {name=MDB2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 1 {name=l123 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1060 1820 0 0 {name=l124 sig_type=std_logic lab=TUNE2}
C {lab_pin.sym} 1100 1850 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1820 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1820 0 0 {name=MUA2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1850 0 1 {name=l127 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 1420 1820 0 0 {name=l128 sig_type=std_logic lab=TUNE2}
C {lab_pin.sym} 1460 1790 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 1820 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MUB2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l131 sig_type=std_logic lab=PB2}
C {lab_pin.sym} -20 2080 0 0 {name=l132 sig_type=std_logic lab=TUNE2}
C {lab_pin.sym} 20 2050 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2080 0 0 {name=CA1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 360 2050 0 1 {name=l135 sig_type=std_logic lab=TP}
C {lab_pin.sym} 360 2110 0 1 {name=l136 sig_type=std_logic lab=PA1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2080 0 0 {name=CB1 model=cap_mim_m3_1 W=4.9 L=4.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 720 2050 0 1 {name=l137 sig_type=std_logic lab=TN}
C {lab_pin.sym} 720 2110 0 1 {name=l138 sig_type=std_logic lab=PB1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 2080 0 0 {name=MW1 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 1 {name=l139 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 1060 2080 0 0 {name=l140 sig_type=std_logic lab=TUNE1}
C {lab_pin.sym} 1100 2110 0 1 {name=l141 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1100 2080 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2080 0 0 {name=MDA1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 1 {name=l143 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 1420 2080 0 0 {name=l144 sig_type=std_logic lab=TUNE1}
C {lab_pin.sym} 1460 2110 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2080 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MDB1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l147 sig_type=std_logic lab=PB1}
C {lab_pin.sym} -20 2340 0 0 {name=l148 sig_type=std_logic lab=TUNE1}
C {lab_pin.sym} 20 2370 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2340 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 2340 0 0 {name=MUA1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2370 0 1 {name=l151 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 340 2340 0 0 {name=l152 sig_type=std_logic lab=TUNE1}
C {lab_pin.sym} 380 2310 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2340 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 2340 0 0 {name=MUB1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l155 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 700 2340 0 0 {name=l156 sig_type=std_logic lab=TUNE1}
C {lab_pin.sym} 740 2310 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 2340 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 2340 0 0 {name=CA0 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 2310 0 1 {name=l159 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1080 2370 0 1 {name=l160 sig_type=std_logic lab=PA0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2340 0 0 {name=CB0 model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 2310 0 1 {name=l161 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1440 2370 0 1 {name=l162 sig_type=std_logic lab=PB0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MW0 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l163 sig_type=std_logic lab=PA0}
C {lab_pin.sym} -20 2600 0 0 {name=l164 sig_type=std_logic lab=TUNE0}
C {lab_pin.sym} 20 2630 0 1 {name=l165 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 20 2600 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 2600 0 0 {name=MDA0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2570 0 1 {name=l167 sig_type=std_logic lab=PA0}
C {lab_pin.sym} 340 2600 0 0 {name=l168 sig_type=std_logic lab=TUNE0}
C {lab_pin.sym} 380 2630 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2600 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 2600 0 0 {name=MDB0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2570 0 1 {name=l171 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 700 2600 0 0 {name=l172 sig_type=std_logic lab=TUNE0}
C {lab_pin.sym} 740 2630 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2600 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2600 0 0 {name=MUA0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2630 0 1 {name=l175 sig_type=std_logic lab=PA0}
C {lab_pin.sym} 1060 2600 0 0 {name=l176 sig_type=std_logic lab=TUNE0}
C {lab_pin.sym} 1100 2570 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 2600 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2600 0 0 {name=MUB0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69048 nrs=0.69048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2630 0 1 {name=l179 sig_type=std_logic lab=PB0}
C {lab_pin.sym} 1420 2600 0 0 {name=l180 sig_type=std_logic lab=TUNE0}
C {lab_pin.sym} 1460 2570 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 2600 0 1 {name=l182 sig_type=std_logic lab=VDD}
