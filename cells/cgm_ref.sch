v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference, K = 4} -440 -1760 0 0 0.4 0.4 {}
T {The core units are M1's own 5 um fingers, so a unit's gm follows 1/R1.
The amplifier holds D2 at the diode voltage NG, so MB1 to MB16 see the same
Vds as MA1 to MA4 at every supply.} -440 -1720 0 0 0.2 0.2 {}
T {Ports} -440 -1600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1560 0 0 {name=p1 lab=IBC}
C {iopin.sym} -400 -1520 0 0 {name=p2 lab=IBB}
C {iopin.sym} -400 -1480 0 0 {name=p3 lab=IBD}
C {iopin.sym} -400 -1440 0 0 {name=p4 lab=PD}
C {iopin.sym} -400 -1400 0 0 {name=p5 lab=PDB}
C {iopin.sym} -400 -1360 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -1320 0 0 {name=p7 lab=VSS}

T {Core, diode side} -40 100 0 0 0.3 0.3 {}
T {5 x 0.15 units, the model bin of M1's fingers, at half M1's current density (59 uA each at tt)} -40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MA1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MA2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=NG}
C {lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MA3 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=NG}
C {lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MA4 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=NG}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=VSS}

T {Core, resistor side} 760 100 0 0 0.3 0.3 {}
T {16 units, K = 4, each its own instance for common centroid} 760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MB1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l17 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=NG}
C {lab_pin.sym} 820 230 0 1 {name=l19 sig_type=std_logic lab=RS}
C {lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MB2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=D2}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MB3 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l25 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1220 230 0 1 {name=l27 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MB4 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l29 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1380 200 0 0 {name=l30 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1420 230 0 1 {name=l31 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1420 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MB5 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1580 200 0 0 {name=l34 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1620 230 0 1 {name=l35 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1620 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MB6 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l37 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1780 200 0 0 {name=l38 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1820 230 0 1 {name=l39 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1820 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MB7 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l41 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1980 200 0 0 {name=l42 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2020 230 0 1 {name=l43 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2020 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MB8 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l45 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2180 200 0 0 {name=l46 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2220 230 0 1 {name=l47 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2220 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MB9 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l49 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 500 0 0 {name=l50 sig_type=std_logic lab=NG}
C {lab_pin.sym} 820 530 0 1 {name=l51 sig_type=std_logic lab=RS}
C {lab_pin.sym} 820 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MB10 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l53 sig_type=std_logic lab=D2}
C {lab_pin.sym} 980 500 0 0 {name=l54 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1020 530 0 1 {name=l55 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1020 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MB11 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l57 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1180 500 0 0 {name=l58 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1220 530 0 1 {name=l59 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1220 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MB12 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l61 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1380 500 0 0 {name=l62 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1420 530 0 1 {name=l63 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1420 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MB13 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l65 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1580 500 0 0 {name=l66 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1620 530 0 1 {name=l67 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1620 500 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MB14 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l69 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1780 500 0 0 {name=l70 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1820 530 0 1 {name=l71 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1820 500 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MB15 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l73 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1980 500 0 0 {name=l74 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2020 530 0 1 {name=l75 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2020 500 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MB16 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l77 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2180 500 0 0 {name=l78 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2220 530 0 1 {name=l79 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2220 500 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 200 0 0 {name=R1 W=5.73 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 170 0 1 {name=l81 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2500 230 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 200 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {about 310 ohm, sets 236 uA
per branch at tt} 2440 260 0 0 0.2 0.2 {}

T {Core sources} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l85 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -170 0 1 {name=l86 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 -200 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.5 W=120 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l89 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 -170 0 1 {name=l90 sig_type=std_logic lab=D2}
C {lab_pin.sym} 220 -200 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {20 uA fingers, wide for a PG
near 0.42 V at ss_cold} -60 -140 0 0 0.2 0.2 {}

T {Outputs} 360 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MIBC L=0.5 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l93 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 -170 0 1 {name=l94 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 420 -200 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {1/12, 20 uA} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MIBB L=0.5 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l97 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -170 0 1 {name=l98 sig_type=std_logic lab=IBB}
C {lab_pin.sym} 620 -200 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {1/12, 20 uA} 560 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MIBD L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l101 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 -170 0 1 {name=l102 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 820 -200 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {W/5 of MIBC, 5 uA} 760 -140 0 0 0.2 0.2 {}

T {Drain amplifier} -40 -700 0 0 0.3 0.3 {}
T {Tail-less pair: its inputs sit at NG, too low for a tail at ss_cold.
MX and MY are long copies of the diode, so their bias follows the core.} -40 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MX L=4 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l104 sig_type=std_logic lab=AMP}
C {lab_pin.sym} -20 -560 0 0 {name=l105 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 -530 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -560 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -560 0 0 {name=MY L=4 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -590 0 1 {name=l108 sig_type=std_logic lab=PG}
C {lab_pin.sym} 180 -560 0 0 {name=l109 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 -530 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -560 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {about 6 uA each at tt} -40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MPA L=0.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -590 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -560 0 0 {name=l113 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 420 -530 0 1 {name=l114 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 420 -560 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=MPB L=0.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -560 0 0 {name=l117 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 620 -530 0 1 {name=l118 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -560 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {density of MP1, so AMP sits at PG} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -560 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -590 0 1 {name=l120 sig_type=std_logic lab=D2}
C {lab_pin.sym} 800 -530 0 1 {name=l121 sig_type=std_logic lab=PG}
T {Miller, 0.2 pF} 760 -500 0 0 0.2 0.2 {}

T {Start-up} -40 -1100 0 0 0.3 0.3 {}
T {DET follows the core current and holds no charge, so a collapsed
reference is kicked again whenever PD is low. MS2 outruns MS1 at a
hundredth of the core current, and MS4 is then fully off.} -40 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -940 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -970 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -940 0 0 {name=l123 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -910 0 1 {name=l124 sig_type=std_logic lab=DET}
C {lab_pin.sym} 20 -940 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA} -60 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -940 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -970 0 1 {name=l126 sig_type=std_logic lab=DET}
C {lab_pin.sym} 180 -940 0 0 {name=l127 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 -910 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -940 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {senses the core} 160 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -940 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -970 0 1 {name=l130 sig_type=std_logic lab=DET}
C {lab_pin.sym} 380 -940 0 0 {name=l131 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 -910 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -940 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {no kick in power-down} 360 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -940 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -970 0 1 {name=l134 sig_type=std_logic lab=PG}
C {lab_pin.sym} 580 -940 0 0 {name=l135 sig_type=std_logic lab=DET}
C {lab_pin.sym} 620 -910 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -940 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {kick, long to limit the surge} 560 -880 0 0 0.2 0.2 {}

T {Power-down} -40 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1260 0 0 {name=MQ1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1290 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -1260 0 0 {name=l139 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1020 -1230 0 1 {name=l140 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -1260 0 1 {name=l141 sig_type=std_logic lab=VDD}
T {PG to VDD} 960 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1260 0 0 {name=MQ2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1290 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -1260 0 0 {name=l143 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 -1230 0 1 {name=l144 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1220 -1260 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {AMP to VDD} 1160 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1260 0 0 {name=MQ3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1290 0 1 {name=l146 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1380 -1260 0 0 {name=l147 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 -1230 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1260 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {NG to VSS} 1360 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1260 0 0 {name=MQ4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1290 0 1 {name=l150 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1580 -1260 0 0 {name=l151 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 -1230 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -1260 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {D2 to VSS, so MX cannot leak} 1560 -1200 0 0 0.2 0.2 {}

T {estimated wire loads, bias lines across the macro} 1900 -1700 0 0 0.3 0.3 {}
C {capa.sym} 1900 -1580 0 0 {name=CW1 value=20f m=1}
C {lab_pin.sym} 1900 -1610 0 0 {name=lw1 lab=IBC}
C {lab_pin.sym} 1900 -1550 0 0 {name=lw2 lab=VSS}
C {capa.sym} 2000 -1580 0 0 {name=CW2 value=20f m=1}
C {lab_pin.sym} 2000 -1610 0 0 {name=lw3 lab=IBB}
C {lab_pin.sym} 2000 -1550 0 0 {name=lw4 lab=VSS}
C {capa.sym} 2100 -1580 0 0 {name=CW3 value=20f m=1}
C {lab_pin.sym} 2100 -1610 0 0 {name=lw5 lab=IBD}
C {lab_pin.sym} 2100 -1550 0 0 {name=lw6 lab=VSS}
T {estimated wire load, not a device} 1900 -1520 0 0 0.2 0.2 {}
