v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output follower, 4.8 mA sink and series output resistor} -420 -260 0 0 0.3 0.3 {}
T {follower, 12 to 23 ohm out over the corners} 60 -60 0 0 0.2 0.2 {}
T {sink, 0.25 V saturation at 4.8 mA} 60 140 0 0 0.2 0.2 {}
T {diode, W trims the sink to 4.8 mA at tt with the supply feed} -560 140 0 0 0.2 0.2 {}
T {gate isolation} -260 80 0 0 0.2 0.2 {}
T {sink gate decoupling} -260 340 0 0 0.2 0.2 {}
T {C2 holds the sink gate still at 1.575 GHz. The source swing couples in through the sink's Cgd,
and without C2 it costs 0.13 dB of gain at tt. R1 keeps that swing off the IBB line.} -420 -230 0 0 0.2 0.2 {}
T {sink gate to VSS in power-down} -560 340 0 0 0.2 0.2 {}
T {DC block, under 0.2 dB loss} 260 -10 0 0 0.2 0.2 {}
T {estimated wire load, Cout bottom plate and strap} 380 80 0 0 0.2 0.2 {}
T {series output resistor, six 180 ohm units, 30 ohm. With the follower RFOUT sees
36 to 57 ohm. Its 3.2 dB of loss lifts IIP3 by about as much} 560 -10 0 0 0.2 0.2 {}
T {supply feed, 11.5 uA into the diode at tt and 17 uA at ff_cold. The reference gives 61%
of its tt current at ff_cold, where VDD is highest and the resistors low, so the feed holds
the sink between 4.4 and 4.8 mA at every corner} -560 520 0 0 0.2 0.2 {}
T {feed off in power-down} -560 720 0 0 0.2 0.2 {}
C {iopin.sym} -600 -180 0 0 {name=p1 lab=D2}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -140 0 0 {name=p3 lab=IBB}
C {iopin.sym} -600 -120 0 0 {name=p4 lab=PD}
C {iopin.sym} -600 -80 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=240 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D2}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SOURCE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=0.5 W=160 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=SOURCE}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=SINK_GATE}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M5 L=0.5 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l9 lab=IBB}
C {lab_pin.sym} -420 200 0 0 {name=l10 lab=IBB}
C {lab_pin.sym} -380 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -380 200 0 0 {name=l12 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} -200 120 0 0 {name=R1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 90 0 0 {name=l13 lab=IBB}
C {lab_pin.sym} -200 150 0 0 {name=l14 lab=SINK_GATE}
C {lab_pin.sym} -220 120 0 0 {name=l15 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} -200 300 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l16 lab=SINK_GATE}
C {lab_pin.sym} -200 330 0 0 {name=l17 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l18 lab=SINK_GATE}
C {lab_pin.sym} -420 400 0 0 {name=l19 lab=PD}
C {lab_pin.sym} -380 430 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -380 400 0 0 {name=l21 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 60 0 0 {name=Cout model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=l22 lab=BLOCK}
C {lab_pin.sym} 200 90 0 0 {name=l23 lab=SOURCE}

C {capa.sym} 340 60 0 0 {name=C1 m=1 value=70f}
C {lab_pin.sym} 340 30 0 0 {name=l24 lab=SOURCE}
C {lab_pin.sym} 340 90 0 0 {name=l25 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 500 60 0 0 {name=RO W=5.73 L=1.9 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 500 30 0 0 {name=l26 lab=BLOCK}
C {lab_pin.sym} 500 90 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 480 60 0 0 {name=l28 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} -200 600 0 0 {name=RX W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 570 0 0 {name=l29 lab=FEED}
C {lab_pin.sym} -200 630 0 0 {name=l30 lab=IBB}
C {lab_pin.sym} -220 600 0 0 {name=l31 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} -400 800 0 0 {name=MX L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 770 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} -420 800 0 0 {name=l33 lab=PD}
C {lab_pin.sym} -380 830 0 0 {name=l34 lab=FEED}
C {lab_pin.sym} -380 800 0 0 {name=l35 lab=VDD}

C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RBLEED W=0.35 L=2200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l40 lab=SOURCE}
C {lab_pin.sym} 200 -170 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=l42 lab=VSS}
T {2 Mohm bleed. In power-down M3's gate sits at the supply and the source is held only
by leakage, so in bypass the RFOUT swing through Cout pumps it up over milliseconds,
and a held 0 dBm blocker took the sink's Vgd to 2.11 V at ff_cold. 0.5 uA in high gain} 160 -150 0 0 0.2 0.2 {}
