v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down buffer and fast-charge pulse} -440 -560 0 0 0.4 0.4 {}
T {PDI = PD or GS powers the amplifier down. It replaces PD at every block.
FCH = PDB and (VG below the detector trip). DETECT stays low
until IBD flows, so the pulse waits for the bias and re-arms
whenever VG is pulled down.} -440 -520 0 0 0.2 0.2 {}
T {Ports} -440 -440 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=PD}
C {iopin.sym} -400 -380 0 0 {name=p9 lab=GS}
C {iopin.sym} -400 -370 0 0 {name=p18 lab=PDI}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=PDB}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=FCH}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VG}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=VS}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=IBD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}

T {PDI inverter} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=p11 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 20 -170 0 1 {name=p12 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 -200 0 1 {name=p13 sig_type=std_logic lab=VDD}
T {60 fF in under 1 ns, L = 0.25
for low leakage in power-down} -60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p14 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 200 0 0 {name=p15 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 20 230 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p17 sig_type=std_logic lab=VSS}
T {60 fF of gates in under 1 ns} -60 260 0 0 0.2 0.2 {}

T {VG level detector} 160 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p31 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 180 -200 0 0 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=p33 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 220 -200 0 1 {name=p34 sig_type=std_logic lab=IBD}
T {Cascode with its gate at VSS
keeps the IBD wire and the
mirror drain in cgm_ref off
DETECT, so the detector
answers within a few ns.} 140 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p20 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 180 200 0 0 {name=p21 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 230 0 1 {name=p22 sig_type=std_logic lab=VS}
C {lab_pin.sym} 220 200 0 1 {name=p23 sig_type=std_logic lab=VSS}
T {one of M1's 5 um fingers, its source on M1's
sensed source level. It trips when VG - VS gives a
finger IBD, well short of M1's own density, so the
trip follows M1 whatever L2's DC resistance} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=p27 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 380 200 0 0 {name=p28 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 420 230 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=p30 sig_type=std_logic lab=VSS}
T {holds DETECT low in power-down} 340 260 0 0 0.2 0.2 {}

T {Sense inverter} 560 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=p41 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 620 -170 0 1 {name=p42 sig_type=std_logic lab=CHARGED}
C {lab_pin.sym} 620 -200 0 1 {name=p43 sig_type=std_logic lab=VDD}
T {minimum, light load on DETECT} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p44 sig_type=std_logic lab=CHARGED}
C {lab_pin.sym} 580 200 0 0 {name=p45 sig_type=std_logic lab=DETECT}
C {lab_pin.sym} 620 230 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=p47 sig_type=std_logic lab=VSS}
T {minimum, light load on DETECT} 540 260 0 0 0.2 0.2 {}

T {FCH driver, NOR of PD and CHARGED} 760 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -340 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=p50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -340 0 0 {name=p51 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 820 -310 0 1 {name=p52 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 820 -340 0 1 {name=p53 sig_type=std_logic lab=VDD}
T {series pair, rise in about 1 ns} 860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=p54 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 780 -200 0 0 {name=p55 sig_type=std_logic lab=CHARGED}
C {lab_pin.sym} 820 -170 0 1 {name=p56 sig_type=std_logic lab=FCH}
C {lab_pin.sym} 820 -200 0 1 {name=p57 sig_type=std_logic lab=VDD}
T {series pair, rise in about 1 ns} 740 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=p58 sig_type=std_logic lab=FCH}
C {lab_pin.sym} 780 200 0 0 {name=p59 sig_type=std_logic lab=CHARGED}
C {lab_pin.sym} 820 230 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=p61 sig_type=std_logic lab=VSS}
T {fast fall ends the charge} 740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p62 sig_type=std_logic lab=FCH}
C {lab_pin.sym} 980 200 0 0 {name=p63 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 1020 230 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=p65 sig_type=std_logic lab=VSS}
T {FCH low in power-down} 940 260 0 0 0.2 0.2 {}
T {estimated wire loads, control lines across the macro} 1900 -420 0 0 0.3 0.3 {}
C {capa.sym} 1900 -300 0 0 {name=CW1 value=30f m=1}
C {lab_pin.sym} 1900 -330 0 0 {name=lw1 lab=PDB}
C {lab_pin.sym} 1900 -270 0 0 {name=lw2 lab=VSS}
C {capa.sym} 2000 -300 0 0 {name=CW2 value=30f m=1}
C {lab_pin.sym} 2000 -330 0 0 {name=lw3 lab=FCH}
C {lab_pin.sym} 2000 -270 0 0 {name=lw4 lab=VSS}
C {capa.sym} 2100 -300 0 0 {name=CW3 value=30f m=1}
C {lab_pin.sym} 2100 -330 0 0 {name=lw5 lab=PDI}
C {lab_pin.sym} 2100 -270 0 0 {name=lw6 lab=VSS}
T {estimated wire load, not a device} 1900 -240 0 0 0.2 0.2 {}

T {Enable, PD nor GS} -40 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=p70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=p71 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -770 0 1 {name=p72 sig_type=std_logic lab=NOR_STACK}
C {lab_pin.sym} 20 -800 0 1 {name=p73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -680 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -710 0 1 {name=p74 sig_type=std_logic lab=NOR_STACK}
C {lab_pin.sym} -20 -680 0 0 {name=p75 sig_type=std_logic lab=GS}
C {lab_pin.sym} 20 -650 0 1 {name=p76 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 20 -680 0 1 {name=p77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -680 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -710 0 1 {name=p78 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 180 -680 0 0 {name=p79 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 -650 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -680 0 1 {name=p81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -680 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -710 0 1 {name=p82 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 380 -680 0 0 {name=p83 sig_type=std_logic lab=GS}
C {lab_pin.sym} 420 -650 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -680 0 1 {name=p85 sig_type=std_logic lab=VSS}
T {drives only the PDI inverter} -60 -620 0 0 0.2 0.2 {}

T {PDI driver} 560 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=p86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -800 0 0 {name=p87 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 620 -770 0 1 {name=p88 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 620 -800 0 1 {name=p89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -680 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -710 0 1 {name=p90 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 780 -680 0 0 {name=p91 sig_type=std_logic lab=ENABLE}
C {lab_pin.sym} 820 -650 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -680 0 1 {name=p93 sig_type=std_logic lab=VSS}
T {the gate pull-downs of every block, about 0.2 pF,
in under 1 ns, the strength of the board's old PD driver} 560 -620 0 0 0.2 0.2 {}
