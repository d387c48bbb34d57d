v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA core: modified cascode with replica bias} -400 -700 0 0 0.5 0.5 {}
T {Coils L1 to L4 sit outside this cell. L1 (VDD to D1) is coupled to L4 (S2 to VSS), so the current gain from M1 into M2 comes through the transformer and C2.} -400 -640 0 0 0.25 0.25 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=D1}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=S2}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=D2}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=IBC}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=VG}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=PD}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=PDB}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=FCH}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}

T {signal path} -100 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=140 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input device, driven at its source. Minimum L keeps ro low, so the D1 load term lifts Rin to about 33 ohm at 3.3 mA while gm+gmb stays high for noise. 5 um fingers} -60 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=120 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=D2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VG2}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=S2}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {second common-gate stage, 2.6 mA. More gm here lowers M2's own noise share at ss_hot} 340 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=S2}
T {0.4 pF, sets alpha near 1.8 with L1, L4 and k} 640 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RSH W=5.73 L=4.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=D2}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l13 lab=VSS}
T {D2 shunt, sets the loaded Q near 3} 940 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CT W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l14 lab=D2}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=VSS}
T {D2 tank trim, device capacitance does the rest} 1240 50 0 0 0.2 0.2 {}

T {estimated wire loads} 1500 -120 0 0 0.35 0.35 {}
C {capa.sym} 1500 0 0 0 {name=CW1 value=40f m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l16 lab=IN}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=VSS}
C {capa.sym} 1600 0 0 0 {name=CW2 value=30f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 1600 30 0 0 {name=l19 lab=VSS}
C {capa.sym} 1700 0 0 0 {name=CW3 value=30f m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l20 lab=S2}
C {lab_pin.sym} 1700 30 0 0 {name=l21 lab=VSS}
C {capa.sym} 1800 0 0 0 {name=CW4 value=30f m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 1800 30 0 0 {name=l23 lab=VSS}
C {capa.sym} 1900 0 0 0 {name=CW5 value=10f m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l24 lab=VG}
C {lab_pin.sym} 1900 30 0 0 {name=l25 lab=VSS}
C {capa.sym} 2000 0 0 0 {name=CW6 value=10f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l26 lab=VG2}
C {lab_pin.sym} 2000 30 0 0 {name=l27 lab=VSS}
T {estimated wire load, not a device} 1500 50 0 0 0.2 0.2 {}

T {bias mirror, 20 uA in, 4 unit devices out} -100 280 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l28 lab=IBC}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=IBC}
C {lab_pin.sym} 20 430 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l31 lab=VSS}
T {unit} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MB2A L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 180 400 0 0 {name=l33 lab=IBC}
C {lab_pin.sym} 220 430 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 400 0 0 {name=MB2B L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 370 0 0 {name=l36 lab=PB}
C {lab_pin.sym} 330 400 0 0 {name=l37 lab=IBC}
C {lab_pin.sym} 370 430 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 370 400 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MB2C L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l40 lab=PB}
C {lab_pin.sym} 480 400 0 0 {name=l41 lab=IBC}
C {lab_pin.sym} 520 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 400 0 0 {name=MB2D L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 370 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 630 400 0 0 {name=l45 lab=IBC}
C {lab_pin.sym} 670 430 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 670 400 0 0 {name=l47 lab=VSS}
T {four repeated units, 80 uA, one mismatch draw each} 160 450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1150 400 0 0 {name=MB5 L=1 W=40 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 370 0 0 {name=l56 lab=FCX}
C {lab_pin.sym} 1130 400 0 0 {name=l57 lab=IBC}
C {lab_pin.sym} 1170 430 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1170 400 0 0 {name=l59 lab=VSS}
T {fast-charge leg, 20 units, 400 uA} 1090 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 400 0 0 {name=MSF L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 370 0 0 {name=l60 lab=PB}
C {lab_pin.sym} 1330 400 0 0 {name=l61 lab=FCH}
C {lab_pin.sym} 1370 430 0 0 {name=l62 lab=FCX}
C {lab_pin.sym} 1370 400 0 0 {name=l63 lab=VSS}
T {enables the extra charging current while FCH is high} 1290 450 0 0 0.2 0.2 {}

T {PMOS mirror into the replicas} -100 680 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MB3 L=1 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l65 lab=PB}
C {lab_pin.sym} 20 830 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 20 800 0 0 {name=l67 lab=VDD}
T {diode, sized to stay saturated at 520 uA} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MB4 L=1 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l69 lab=PB}
C {lab_pin.sym} 220 830 0 0 {name=l70 lab=VR1}
C {lab_pin.sym} 220 800 0 0 {name=l71 lab=VDD}
T {1:1 into M1 replica} 160 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MB6 L=1 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l73 lab=PB}
C {lab_pin.sym} 420 830 0 0 {name=l74 lab=VR2}
C {lab_pin.sym} 420 800 0 0 {name=l75 lab=VDD}
T {1:1 into M2 replica} 360 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l77 lab=PDB}
C {lab_pin.sym} 620 830 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 620 800 0 0 {name=l79 lab=VDD}
T {holds the mirror off in power-down} 560 850 0 0 0.2 0.2 {}

T {replicas and gate feeds} -100 1080 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MR1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l80 lab=VR1}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=VR1}
C {lab_pin.sym} 20 1230 0 0 {name=l82 lab=RS1}
C {lab_pin.sym} 20 1200 0 0 {name=l83 lab=VSS}
T {one finger of M1, 1:28} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RR1 W=1.41 L=2.15 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l84 lab=RS1}
C {lab_pin.sym} 200 1230 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l86 lab=VSS}
T {28 times L2's loss resistance, so the replica sees M1's source lift} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MR2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l87 lab=VR2}
C {lab_pin.sym} 380 1200 0 0 {name=l88 lab=VR2}
C {lab_pin.sym} 420 1230 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l90 lab=VSS}
T {one finger of M2, 1:24. L4 drops only 8 mV, so no source resistor} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RG1 W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l91 lab=VR1}
C {lab_pin.sym} 600 1230 0 0 {name=l92 lab=VG}
C {lab_pin.sym} 580 1200 0 0 {name=l93 lab=VSS}
T {20 k gate feed} 560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 1200 0 0 {name=RG2 W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 750 1170 0 0 {name=l94 lab=VR2}
C {lab_pin.sym} 750 1230 0 0 {name=l95 lab=VG2}
C {lab_pin.sym} 730 1200 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=CG1 W=49 L=49 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l97 lab=VG}
C {lab_pin.sym} 900 1230 0 0 {name=l98 lab=VSS}
T {5 pF, 20 ohm at f0 so the gates are RF ground} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1200 0 0 {name=CG2 W=49 L=49 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 1170 0 0 {name=l99 lab=VG2}
C {lab_pin.sym} 1050 1230 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MSW1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l101 lab=VR1}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 lab=FCH}
C {lab_pin.sym} 1220 1230 0 0 {name=l103 lab=VG}
C {lab_pin.sym} 1220 1200 0 0 {name=l104 lab=VSS}
T {fast-charge bypass of RG1} 1160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MSW2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l105 lab=VR2}
C {lab_pin.sym} 1380 1200 0 0 {name=l106 lab=FCH}
C {lab_pin.sym} 1420 1230 0 0 {name=l107 lab=VG2}
C {lab_pin.sym} 1420 1200 0 0 {name=l108 lab=VSS}
T {fast-charge bypass of RG2} 1360 1250 0 0 0.2 0.2 {}

T {power-down pull-downs} -100 1480 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l109 lab=VG}
C {lab_pin.sym} -20 1600 0 0 {name=l110 lab=PD}
C {lab_pin.sym} 20 1630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l113 lab=VG2}
C {lab_pin.sym} 180 1600 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 220 1630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MPD3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l117 lab=VR1}
C {lab_pin.sym} 380 1600 0 0 {name=l118 lab=PD}
C {lab_pin.sym} 420 1630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MPD4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l121 lab=VR2}
C {lab_pin.sym} 580 1600 0 0 {name=l122 lab=PD}
C {lab_pin.sym} 620 1630 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MPD5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l125 lab=IBC}
C {lab_pin.sym} 780 1600 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 820 1630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l128 lab=VSS}
T {discharge in a few ns so a short PD pulse re-arms the fast charge} -40 1650 0 0 0.2 0.2 {}
