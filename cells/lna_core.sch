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
C {iopin.sym} -300 -380 0 0 {name=p12 lab=NG}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=VG}
C {iopin.sym} -300 -350 0 0 {name=p13 lab=VS}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=PD}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=PDB}
C {iopin.sym} -400 -260 0 0 {name=p9 lab=FCH}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}

T {signal path} -100 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=105 nf=21 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input device, driven at its source. Minimum L keeps ro low, so the D1 load term adds to 1/(gm+gmb). 22 fingers at the reference's density put Rin near 35 ohm at tt, 31 at ff_cold and 38 at ss_hot (schematic)} -60 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=110 nf=22 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=D2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VG2}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=S2}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {second common-gate stage with M1's finger, at the density that its replica sets. More gm here lowers M2 noise at ss_hot} 340 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=S2}
T {0.3 pF. Larger detunes the D1-S2 network at cap high and M2 noise triples at ss_hot} 640 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RSH W=5.73 L=4.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=D2}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l13 lab=VSS}
T {D2 shunt, sets the loaded Q near 3} 940 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CT W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l14 lab=D2}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=VSS}
T {D2 tank trim, device capacitance does the rest} 1240 50 0 0 0.2 0.2 {}

T {current mirror from the reference} -100 280 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB0 L=2 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l28 lab=IBC}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=IBC}
C {lab_pin.sym} 20 430 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l31 lab=VSS}
T {diode, 20 uA} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MBT L=2 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l32 lab=VB}
C {lab_pin.sym} 180 400 0 0 {name=l33 lab=IBC}
C {lab_pin.sym} 220 430 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l35 lab=VSS}
T {level-shift current} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MBA2 L=2 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l40 lab=VR2}
C {lab_pin.sym} 580 400 0 0 {name=l41 lab=IBC}
C {lab_pin.sym} 620 430 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l43 lab=VSS}
T {loop 2 sink} 560 450 0 0 0.2 0.2 {}
T {L = 2 keeps VB's sink within 5% of the diode at ss_cold, where VB sits near 0.3 V} 0 490 0 0 0.2 0.2 {}

T {drain reference, VT about 0.25 V below VDD} -100 680 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RT1 W=1.41 L=8.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 0 830 0 0 {name=l45 lab=RTA}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 800 0 0 {name=RT2 W=1.41 L=8.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l47 lab=RTA}
C {lab_pin.sym} 120 830 0 0 {name=l48 lab=RTB}
C {lab_pin.sym} 100 800 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 800 0 0 {name=RT3 W=1.41 L=8.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l50 lab=RTB}
C {lab_pin.sym} 240 830 0 0 {name=l51 lab=RTC}
C {lab_pin.sym} 220 800 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 800 0 0 {name=RT4 W=1.41 L=8.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l53 lab=RTC}
C {lab_pin.sym} 360 830 0 0 {name=l54 lab=RTD}
C {lab_pin.sym} 340 800 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 800 0 0 {name=RT5 W=1.41 L=8.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l56 lab=RTD}
C {lab_pin.sym} 480 830 0 0 {name=l57 lab=RTE}
C {lab_pin.sym} 460 800 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RT6 W=1.41 L=8.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l59 lab=RTE}
C {lab_pin.sym} 600 830 0 0 {name=l60 lab=VT}
C {lab_pin.sym} 580 800 0 0 {name=l61 lab=VSS}
T {six units in series. RD2A and RD2B share their width, so only the heads move the ratio over corners} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPT L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l62 lab=VT}
C {lab_pin.sym} 780 800 0 0 {name=l63 lab=VB}
C {lab_pin.sym} 820 830 0 0 {name=l64 lab=VB}
C {lab_pin.sym} 820 800 0 0 {name=l65 lab=VT}
T {level shift, matched to MPC2. Well on its source to save the body effect at ss_cold} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l67 lab=PDB}
C {lab_pin.sym} 1020 830 0 0 {name=l68 lab=VB}
C {lab_pin.sym} 1020 800 0 0 {name=l69 lab=VDD}
T {holds MPC2 off in power-down} 960 850 0 0 0.2 0.2 {}

T {M1's source level} -100 1080 0 0 0.35 0.35 {}
T {M1's gate comes from the reference's NG, whose core units sit on VS. The amplifier below holds VS at the DC level of RFIN, sensed
through RSN, so M1 always sees a core unit's Vgs, whatever L2's DC resistance. MN sinks the reference current at VS. At 0.5 ohm of
DC resistance RFIN sits near 1 mV, MN runs fully on and VS ends 0.1 mV (tt) to 0.5 mV (ss, 85 C) above RFIN.} -100 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1240 0 0 {name=RSN W=0.69 L=20 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 1210 0 0 {name=l501 lab=IN}
C {lab_pin.sym} 0 1270 0 0 {name=l502 lab=VSN}
C {lab_pin.sym} -20 1240 0 0 {name=l503 lab=VSS}
T {10 k sense, 0.005 of F - 1} -40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1240 0 0 {name=CSN W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 1210 0 0 {name=l504 lab=VSN}
C {lab_pin.sym} 150 1270 0 0 {name=l505 lab=VSS}
T {0.2 pF, a 2 ns sense pole, ten times the gate feed's speed. RF at VSN is 28 dB down} 110 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=MBP L=2 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1210 0 0 {name=l506 lab=VBP}
C {lab_pin.sym} 380 1240 0 0 {name=l507 lab=IBC}
C {lab_pin.sym} 420 1270 0 0 {name=l508 lab=VSS}
C {lab_pin.sym} 420 1240 0 0 {name=l509 lab=VSS}
T {20 uA for the amplifier's PMOS bias} 360 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1240 0 0 {name=MPB L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1210 0 0 {name=l510 lab=VDD}
C {lab_pin.sym} 580 1240 0 0 {name=l511 lab=VBP}
C {lab_pin.sym} 620 1270 0 0 {name=l512 lab=VBP}
C {lab_pin.sym} 620 1240 0 0 {name=l513 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1240 0 0 {name=MPU2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1210 0 0 {name=l514 lab=VDD}
C {lab_pin.sym} 780 1240 0 0 {name=l515 lab=PDB}
C {lab_pin.sym} 820 1270 0 0 {name=l516 lab=VBP}
C {lab_pin.sym} 820 1240 0 0 {name=l517 lab=VDD}
T {amplifier off in power-down} 760 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MTAIL L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l518 lab=VDD}
C {lab_pin.sym} -20 1440 0 0 {name=l519 lab=VBP}
C {lab_pin.sym} 20 1470 0 0 {name=l520 lab=TAIL}
C {lab_pin.sym} 20 1440 0 0 {name=l521 lab=VDD}
T {10 uA tail} -40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1440 0 0 {name=MEA1 L=2 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1410 0 0 {name=l522 lab=TAIL}
C {lab_pin.sym} 180 1440 0 0 {name=l523 lab=VSN}
C {lab_pin.sym} 220 1470 0 0 {name=l524 lab=NA}
C {lab_pin.sym} 220 1440 0 0 {name=l525 lab=TAIL}
T {PMOS pair, since the inputs sit within 0.15 V of VSS. With the mirror, VS - RFIN spreads by about 1.1 mV (one sigma) over mismatch} 160 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=MEA2 L=2 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l526 lab=TAIL}
C {lab_pin.sym} 380 1440 0 0 {name=l527 lab=VS}
C {lab_pin.sym} 420 1470 0 0 {name=l528 lab=OUT1}
C {lab_pin.sym} 420 1440 0 0 {name=l529 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=MEL1 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l530 lab=NA}
C {lab_pin.sym} 580 1440 0 0 {name=l531 lab=NA}
C {lab_pin.sym} 620 1470 0 0 {name=l532 lab=VSS}
C {lab_pin.sym} 620 1440 0 0 {name=l533 lab=VSS}
T {mirror load, L = 4 for offset} 560 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=MEL2 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1410 0 0 {name=l534 lab=OUT1}
C {lab_pin.sym} 780 1440 0 0 {name=l535 lab=NA}
C {lab_pin.sym} 820 1470 0 0 {name=l536 lab=VSS}
C {lab_pin.sym} 820 1440 0 0 {name=l537 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1440 0 0 {name=MEC L=4 W=128 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 0 {name=l538 lab=X}
C {lab_pin.sym} 980 1440 0 0 {name=l539 lab=OUT1}
C {lab_pin.sym} 1020 1470 0 0 {name=l540 lab=VSS}
C {lab_pin.sym} 1020 1440 0 0 {name=l541 lab=VSS}
T {second stage, 16 times MEL2 at 16 times its current, so the pair balances with no systematic offset} 960 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=MEP L=1 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l542 lab=VDD}
C {lab_pin.sym} 1180 1440 0 0 {name=l543 lab=VBP}
C {lab_pin.sym} 1220 1470 0 0 {name=l544 lab=X}
C {lab_pin.sym} 1220 1440 0 0 {name=l545 lab=VDD}
T {80 uA, enough gm to push the second pole past the loop's crossover} 1160 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1440 0 0 {name=RM W=0.69 L=4 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1400 1410 0 0 {name=l546 lab=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l547 lab=XM}
C {lab_pin.sym} 1380 1440 0 0 {name=l548 lab=VSS}
T {nulling resistor, about twice 1/gm of MEC} 1360 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 1440 0 0 {name=CM W=60 L=60 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1550 1410 0 0 {name=l549 lab=XM}
C {lab_pin.sym} 1550 1470 0 0 {name=l550 lab=OUT1}
T {7 pF Miller cap. The loop crosses near 5 to 10 MHz with 60 degrees or more, at 43.5 ohm of DC resistance} 1510 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1440 0 0 {name=MN L=0.15 W=400 nf=80 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1410 0 0 {name=l551 lab=VS}
C {lab_pin.sym} 1730 1440 0 0 {name=l552 lab=X}
C {lab_pin.sym} 1770 1470 0 0 {name=l553 lab=VSS}
C {lab_pin.sym} 1770 1440 0 0 {name=l554 lab=VSS}
T {sinks about 0.6 mA at VS, 2.5 ohm when fully on} 1710 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1950 1440 0 0 {name=RVS W=1.41 L=8.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1950 1410 0 0 {name=l555 lab=VS}
C {lab_pin.sym} 1950 1470 0 0 {name=l556 lab=VSS}
C {lab_pin.sym} 1930 1440 0 0 {name=l557 lab=VSS}
T {a DC load on VS, which adds 10 degrees of margin to the loop} 1910 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1440 0 0 {name=MPD6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 0 {name=l558 lab=X}
C {lab_pin.sym} 2080 1440 0 0 {name=l559 lab=PD}
C {lab_pin.sym} 2120 1470 0 0 {name=l560 lab=VSS}
C {lab_pin.sym} 2120 1440 0 0 {name=l561 lab=VSS}
T {MN off in power-down} 2060 1490 0 0 0.2 0.2 {}

T {replica loop for M2} -100 1480 0 0 0.35 0.35 {}
T {L = 11 against the VT units' 8.5, so MR2 carries about 0.19 mA and M2 about 2.0 mA at tt, which keeps the supply
within 20.5 mW in every coil form} -40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RD2A W=1.41 L=11 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 0 1630 0 0 {name=l93 lab=RD2}
C {lab_pin.sym} -20 1600 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 1600 0 0 {name=RD2B W=1.41 L=11 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 120 1570 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 120 1630 0 0 {name=l96 lab=RD2}
C {lab_pin.sym} 100 1600 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MR2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l98 lab=RD2}
C {lab_pin.sym} 380 1600 0 0 {name=l99 lab=VR2}
C {lab_pin.sym} 420 1630 0 0 {name=l100 lab=SR}
C {lab_pin.sym} 420 1600 0 0 {name=l101 lab=VSS}
T {two fingers of M2, 1:11, with its source on SR at S2's sensed level} 360 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MPC2 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l102 lab=RD2}
C {lab_pin.sym} 780 1600 0 0 {name=l103 lab=VB}
C {lab_pin.sym} 820 1630 0 0 {name=l104 lab=VR2}
C {lab_pin.sym} 820 1600 0 0 {name=l105 lab=RD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=CC2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l106 lab=VR2}
C {lab_pin.sym} 1000 1630 0 0 {name=l107 lab=VSS}

T {gate feeds and fast charge} -100 1880 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=RG1 W=0.69 L=20 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l108 lab=NG}
C {lab_pin.sym} 0 2030 0 0 {name=l109 lab=VG}
C {lab_pin.sym} -20 2000 0 0 {name=l110 lab=VSS}
T {10 k gate feeds, 50 and 25 ns. RG1 slows the sensing loop through M1 below the source loop's crossover} -40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 2000 0 0 {name=RG2 W=0.69 L=10 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 150 1970 0 0 {name=l111 lab=VR2}
C {lab_pin.sym} 150 2030 0 0 {name=l112 lab=VG2}
C {lab_pin.sym} 130 2000 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2000 0 0 {name=CG1 W=49 L=49 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l114 lab=VG}
C {lab_pin.sym} 300 2030 0 0 {name=l115 lab=VSS}
T {5 pF, 20 ohm at f0 so the gates are RF ground} 260 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 2000 0 0 {name=CG2 W=49 L=49 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 450 1970 0 0 {name=l116 lab=VG2}
C {lab_pin.sym} 450 2030 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MSW1 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l118 lab=NG}
C {lab_pin.sym} 580 2000 0 0 {name=l119 lab=FCH}
C {lab_pin.sym} 620 2030 0 0 {name=l120 lab=VG}
C {lab_pin.sym} 620 2000 0 0 {name=l121 lab=VSS}
T {bypasses RG1 while FCH is high} 560 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MSW2 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l122 lab=VR2}
C {lab_pin.sym} 780 2000 0 0 {name=l123 lab=FCH}
C {lab_pin.sym} 820 2030 0 0 {name=l124 lab=VG2}
C {lab_pin.sym} 820 2000 0 0 {name=l125 lab=VSS}

T {power-down pull-downs} -100 2280 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l130 lab=VG}
C {lab_pin.sym} -20 2400 0 0 {name=l131 lab=PD}
C {lab_pin.sym} 20 2430 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l134 lab=VG2}
C {lab_pin.sym} 180 2400 0 0 {name=l135 lab=PD}
C {lab_pin.sym} 220 2430 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 220 2400 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MPD4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l142 lab=VR2}
C {lab_pin.sym} 580 2400 0 0 {name=l143 lab=PD}
C {lab_pin.sym} 620 2430 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 620 2400 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MPD5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l146 lab=IBC}
C {lab_pin.sym} 780 2400 0 0 {name=l147 lab=PD}
C {lab_pin.sym} 820 2430 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=l149 lab=VSS}
T {discharge in a few ns so a short PD pulse re-arms the fast charge} -40 2450 0 0 0.2 0.2 {}

T {M2's source level} -100 2560 0 0 0.35 0.35 {}
T {MR2 floats on SR, which the amplifier below holds at the DC level of S2, sensed through RSS. M2 then
sees its replica's Vgs whatever L4's DC resistance. In power-down MPU3 turns MNR fully on, so SR starts
at VSS after a release, and M2 runs below its replica's current, not above, while the loop settles.} -100 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2680 0 0 {name=RSS W=0.69 L=20 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 2650 0 0 {name=l601 lab=S2}
C {lab_pin.sym} 0 2710 0 0 {name=l602 lab=S2N}
C {lab_pin.sym} -20 2680 0 0 {name=l603 lab=VSS}
T {10 k sense, 0.002 of F - 1} -40 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 2680 0 0 {name=CSS W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 2650 0 0 {name=l604 lab=S2N}
C {lab_pin.sym} 150 2710 0 0 {name=l605 lab=VSS}
T {0.2 pF, RF at S2N about 26 dB down} 110 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2680 0 0 {name=MTAIL2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2650 0 0 {name=l606 lab=VDD}
C {lab_pin.sym} 380 2680 0 0 {name=l607 lab=VBP}
C {lab_pin.sym} 420 2710 0 0 {name=l608 lab=TAIL2}
C {lab_pin.sym} 420 2680 0 0 {name=l609 lab=VDD}
T {10 uA tail} 360 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2680 0 0 {name=MEB1 L=2 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2650 0 0 {name=l610 lab=TAIL2}
C {lab_pin.sym} 580 2680 0 0 {name=l611 lab=S2N}
C {lab_pin.sym} 620 2710 0 0 {name=l612 lab=NA2}
C {lab_pin.sym} 620 2680 0 0 {name=l613 lab=TAIL2}
T {PMOS pair as in the VS amplifier} 560 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2680 0 0 {name=MEB2 L=2 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2650 0 0 {name=l614 lab=TAIL2}
C {lab_pin.sym} 780 2680 0 0 {name=l615 lab=SR}
C {lab_pin.sym} 820 2710 0 0 {name=l616 lab=OUT2}
C {lab_pin.sym} 820 2680 0 0 {name=l617 lab=TAIL2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2680 0 0 {name=MEM1 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2650 0 0 {name=l618 lab=NA2}
C {lab_pin.sym} 980 2680 0 0 {name=l619 lab=NA2}
C {lab_pin.sym} 1020 2710 0 0 {name=l620 lab=VSS}
C {lab_pin.sym} 1020 2680 0 0 {name=l621 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2680 0 0 {name=MEM2 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2650 0 0 {name=l622 lab=OUT2}
C {lab_pin.sym} 1180 2680 0 0 {name=l623 lab=NA2}
C {lab_pin.sym} 1220 2710 0 0 {name=l624 lab=VSS}
C {lab_pin.sym} 1220 2680 0 0 {name=l625 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2680 0 0 {name=MEC2 L=4 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2650 0 0 {name=l626 lab=X2}
C {lab_pin.sym} 1380 2680 0 0 {name=l627 lab=OUT2}
C {lab_pin.sym} 1420 2710 0 0 {name=l628 lab=VSS}
C {lab_pin.sym} 1420 2680 0 0 {name=l629 lab=VSS}
T {four times MEM2 at four times its current} 1360 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2680 0 0 {name=MEP2 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2650 0 0 {name=l630 lab=VDD}
C {lab_pin.sym} 1580 2680 0 0 {name=l631 lab=VBP}
C {lab_pin.sym} 1620 2710 0 0 {name=l632 lab=X2}
C {lab_pin.sym} 1620 2680 0 0 {name=l633 lab=VDD}
T {20 uA} 1560 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2680 0 0 {name=RM2 W=0.69 L=4 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1800 2650 0 0 {name=l634 lab=X2}
C {lab_pin.sym} 1800 2710 0 0 {name=l635 lab=XM2}
C {lab_pin.sym} 1780 2680 0 0 {name=l636 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 2680 0 0 {name=CM2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1950 2650 0 0 {name=l637 lab=XM2}
C {lab_pin.sym} 1950 2710 0 0 {name=l638 lab=OUT2}
T {0.8 pF Miller cap} 1910 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 2680 0 0 {name=MNR L=0.15 W=200 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 2650 0 0 {name=l639 lab=SR}
C {lab_pin.sym} 2130 2680 0 0 {name=l640 lab=X2}
C {lab_pin.sym} 2170 2710 0 0 {name=l641 lab=VSS}
C {lab_pin.sym} 2170 2680 0 0 {name=l642 lab=VSS}
T {keeps SR within 0.2 mV of S2 at ss_hot with every coil at 0.5 ohm} 2110 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 2680 0 0 {name=MPU3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 2650 0 0 {name=l643 lab=VDD}
C {lab_pin.sym} 2330 2680 0 0 {name=l644 lab=PDB}
C {lab_pin.sym} 2370 2710 0 0 {name=l645 lab=X2}
C {lab_pin.sym} 2370 2680 0 0 {name=l646 lab=VDD}
T {MNR on in power-down} 2310 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 2680 0 0 {name=MPD7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 2650 0 0 {name=l712 lab=OUT2}
C {lab_pin.sym} 2530 2680 0 0 {name=l713 lab=PD}
C {lab_pin.sym} 2570 2710 0 0 {name=l714 lab=VSS}
C {lab_pin.sym} 2570 2680 0 0 {name=l715 lab=VSS}
T {MEC2 off in power-down, so that MPU3 draws no current through it} 2510 2730 0 0 0.2 0.2 {}

T {wake-up clamp} -100 2880 0 0 0.35 0.35 {}
T {Until MN's gate has slewed after a release, VS would float up with no sink and lift NG and M1's gate with it.
MCL holds VS at RFIN while X is low, and lets go once X passes about 0.45 V} -40 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=MCL L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3010 0 0 {name=l700 lab=VS}
C {lab_pin.sym} -20 3040 0 0 {name=l701 lab=CLG}
C {lab_pin.sym} 20 3070 0 0 {name=l702 lab=IN}
C {lab_pin.sym} 20 3040 0 0 {name=l703 lab=VSS}
T {two fingers of M1's width: a few ohm against VS's sink, about 10 fF at RFIN when off} -40 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3040 0 0 {name=MCI L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3010 0 0 {name=l704 lab=CLG}
C {lab_pin.sym} 380 3040 0 0 {name=l705 lab=X}
C {lab_pin.sym} 420 3070 0 0 {name=l706 lab=VSS}
C {lab_pin.sym} 420 3040 0 0 {name=l707 lab=VSS}
T {inverter on X. 5 um wide, since a 1 um finger's higher threshold leaves CLG high at MN's settled gate voltage} 360 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3040 0 0 {name=MPCL L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3010 0 0 {name=l708 lab=VDD}
C {lab_pin.sym} 780 3040 0 0 {name=l709 lab=PD}
C {lab_pin.sym} 820 3070 0 0 {name=l710 lab=CLG}
C {lab_pin.sym} 820 3040 0 0 {name=l711 lab=VDD}
T {weak long pull-up, a few uA, so MCI pulls CLG near VSS once X has risen. Off in power-down} 760 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3040 0 0 {name=MCP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3010 0 0 {name=l716 lab=CLG}
C {lab_pin.sym} 1180 3040 0 0 {name=l717 lab=PD}
C {lab_pin.sym} 1220 3070 0 0 {name=l718 lab=VSS}
C {lab_pin.sym} 1220 3040 0 0 {name=l719 lab=VSS}
T {clamp off in power-down. With CLG at the supply, a 0 dBm swing at RFIN
in bypass would take MCL's Vgs to 2.2 V at ff_cold} 1160 3090 0 0 0.2 0.2 {}
