v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference, K = 4} -440 -560 0 0 0.4 0.4 {}
T {SENSE is charged by a copy of the loop current and cleared
only by PD, so the kick stops once the loop conducts and the
start-up then draws no current.} -440 -520 0 0 0.2 0.2 {}
T {Ports} -440 -440 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IBC}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=IBB}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=IBD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=PD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=PDB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}

T {Mirror} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3 L=1 W=30 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=p11 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 20 -170 0 1 {name=p12 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 20 -200 0 1 {name=p13 sig_type=std_logic lab=VDD}
T {wide for Vsg headroom at ss,
L = 1 for supply rejection} -60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4 L=1 W=30 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=p15 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -170 0 1 {name=p16 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 220 -200 0 1 {name=p17 sig_type=std_logic lab=VDD}
T {matched to M3} 140 -140 0 0 0.2 0.2 {}

T {Outputs} 360 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=p21 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 420 -170 0 1 {name=p22 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 420 -200 0 1 {name=p23 sig_type=std_logic lab=VDD}
T {4/3 of the loop, 20 uA} 340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=p25 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 620 -170 0 1 {name=p26 sig_type=std_logic lab=IBB}
C {lab_pin.sym} 620 -200 0 1 {name=p27 sig_type=std_logic lab=VDD}
T {4/3 of the loop, 20 uA} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M7 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=p28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=p29 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 820 -170 0 1 {name=p30 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 820 -200 0 1 {name=p31 sig_type=std_logic lab=VDD}
T {1/3 of the loop, 5 uA} 740 -140 0 0 0.2 0.2 {}

T {Core} -40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p40 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} -20 200 0 0 {name=p41 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 20 230 0 1 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p43 sig_type=std_logic lab=VSS}
T {unit, L = 0.4 for matching} -60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2A L=0.4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p44 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 180 200 0 0 {name=p45 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 220 230 0 1 {name=p46 sig_type=std_logic lab=NSOURCE}
C {lab_pin.sym} 220 200 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2B L=0.4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=p48 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 380 200 0 0 {name=p49 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 420 230 0 1 {name=p50 sig_type=std_logic lab=NSOURCE}
C {lab_pin.sym} 420 200 0 1 {name=p51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2C L=0.4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p52 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 580 200 0 0 {name=p53 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 620 230 0 1 {name=p54 sig_type=std_logic lab=NSOURCE}
C {lab_pin.sym} 620 200 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M2D L=0.4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=p56 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 780 200 0 0 {name=p57 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 820 230 0 1 {name=p58 sig_type=std_logic lab=NSOURCE}
C {lab_pin.sym} 820 200 0 1 {name=p59 sig_type=std_logic lab=VSS}
T {K unit 1 of 4} 140 260 0 0 0.2 0.2 {}
T {K unit 2 of 4} 340 260 0 0 0.2 0.2 {}
T {K unit 3 of 4} 540 260 0 0 0.2 0.2 {}
T {K unit 4 of 4} 740 260 0 0 0.2 0.2 {}
T {K = 4 as four repeated copies
of M1} 140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R1 W=1.41 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=p60 sig_type=std_logic lab=NSOURCE}
C {lab_pin.sym} 1000 230 0 1 {name=p61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=p62 sig_type=std_logic lab=VSS}
T {5.1 kohm for 15 uA in the loop} 940 260 0 0 0.2 0.2 {}

T {Start-up} 960 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M8 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=p70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=p71 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1020 -170 0 1 {name=p72 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1020 -200 0 1 {name=p73 sig_type=std_logic lab=VDD}
T {sense copy, about 1 uA} 940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -340 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 1 {name=p74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -340 0 0 {name=p75 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 -310 0 1 {name=p76 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1220 -340 0 1 {name=p77 sig_type=std_logic lab=VDD}
T {kick off in power-down} 1260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=p78 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1180 -200 0 0 {name=p79 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1220 -170 0 1 {name=p80 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 1220 -200 0 1 {name=p81 sig_type=std_logic lab=VDD}
T {kick into NGATE, limited by L} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p82 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1180 200 0 0 {name=p83 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 230 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=p85 sig_type=std_logic lab=VSS}
T {clears SENSE in power-down} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=p86 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1400 230 0 1 {name=p87 sig_type=std_logic lab=VSS}
T {Keeps SENSE near VSS while the
supply ramps, against the
coupling through M10's gate.} 1340 260 0 0 0.2 0.2 {}

T {Power-down} 1360 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=p90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=p91 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1420 -170 0 1 {name=p92 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1420 -200 0 1 {name=p93 sig_type=std_logic lab=VDD}
T {PGATE to VDD} 1340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=p94 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 1580 200 0 0 {name=p95 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 230 0 1 {name=p96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=p97 sig_type=std_logic lab=VSS}
T {NGATE to VSS} 1540 260 0 0 0.2 0.2 {}
T {estimated wire loads, bias lines across the macro} 1900 -420 0 0 0.3 0.3 {}
C {capa.sym} 1900 -300 0 0 {name=CW1 value=20f m=1}
C {lab_pin.sym} 1900 -330 0 0 {name=lw1 lab=IBC}
C {lab_pin.sym} 1900 -270 0 0 {name=lw2 lab=VSS}
C {capa.sym} 2000 -300 0 0 {name=CW2 value=20f m=1}
C {lab_pin.sym} 2000 -330 0 0 {name=lw3 lab=IBB}
C {lab_pin.sym} 2000 -270 0 0 {name=lw4 lab=VSS}
C {capa.sym} 2100 -300 0 0 {name=CW3 value=20f m=1}
C {lab_pin.sym} 2100 -330 0 0 {name=lw5 lab=IBD}
C {lab_pin.sym} 2100 -270 0 0 {name=lw6 lab=VSS}
T {estimated wire load, not a device} 1900 -240 0 0 0.2 0.2 {}
