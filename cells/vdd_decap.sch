v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling with a damped bank} -300 -300 0 0 0.3 0.3 {}
T {L = 2 keeps the channel resistance of the direct bank near 0.07 ohm at 1.575 GHz (BSIM4 AC NQS).
The kit's quasi-static models leave it out.} -300 -260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=M1 L=2 W=1000 nf=100 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 80 -40 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -10 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -40 0 0 {name=l4 lab=VSS}
T {direct bank, 128 pF, keeps the node below 1 ohm at 1.575 GHz} 0 10 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -40 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} -200 -70 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -200 -10 0 0 {name=l6 lab=VSS}
T {MIM stacked over the MOS banks, 22 pF} -260 10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=M2 L=4 W=1000 nf=100 mult=9 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 80 260 0 0 {name=l8 lab=DAMP}
C {lab_pin.sym} 120 290 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 120 260 0 0 {name=l10 lab=VSS}
T {damped bank, 285 pF. L = 4 for density, it only works near the bond-wire resonance} 0 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} -200 230 0 0 {name=R1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=33}
C {lab_pin.sym} -200 200 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -200 260 0 0 {name=l12 lab=DAMP}
C {lab_pin.sym} -220 230 0 0 {name=l13 lab=VSS}
T {3 ohm damping, near sqrt(L/C) of the direct bank with a 1 nH bond wire} -260 290 0 0 0.2 0.2 {}
