v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bypass for strong signals} -440 -560 0 0 0.4 0.4 {}
T {GS high closes MS1 and MS2 and opens MSH, so RFIN reaches RFOUT through a T pad
of the two switches and RSH. GS low opens the path and grounds its middle.} -440 -520 0 0 0.2 0.2 {}
T {Ports} -440 -440 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=GS}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=PDI}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {GS buffers} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GS}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=SHUNT_DRIVE}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=SHUNT_DRIVE}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=GS}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=SHUNT_DRIVE}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=SERIES_DRIVE}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l13 lab=SERIES_DRIVE}
C {lab_pin.sym} 180 -80 0 0 {name=l14 lab=SHUNT_DRIVE}
C {lab_pin.sym} 220 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l16 lab=VSS}
T {each drives only 45 kohm feeds, so minimum size} -40 -30 0 0 0.2 0.2 {}
T {Series switches} -40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS1 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=RFIN}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=GATE_IN}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=MID}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MS2 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=PATH_OUT}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=GATE_OUT}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=MID}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=VSS}
T {11 ohm on at tt, 15 ohm at ss_hot and 8 ohm at ff_cold, the T pad's series arms.
46 fF off at RFIN with the gate floating, about 2% of the port conductance} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RG1 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l25 lab=PDI}
C {lab_pin.sym} 600 230 0 0 {name=l26 lab=GATE_IN}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RG2 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l28 lab=SERIES_DRIVE}
C {lab_pin.sym} 800 230 0 0 {name=l29 lab=GATE_OUT}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=VSS}
T {45 kohm gate feeds. The gate rides on the channel's swing
(omega R C about 50), so Vgs stays near the supply under 0 dBm.
MS1 follows PDI, so it also closes in isolation, where MSH then
terminates a powered-down RFIN. Left open, RFIN doubles its swing
and M1's Vgd reaches 2.3 V under 0 dBm at ff_cold} 560 250 0 0 0.2 0.2 {}

T {DC block} 960 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l90 lab=RFOUT}
C {lab_pin.sym} 1000 230 0 0 {name=l91 lab=PATH_OUT}
T {10.8 pF, like Cout, so RFOUT stays AC coupled in bypass too. Without it
RFOUT sees 20 to 50 ohm to VSS at DC through MS2. -j9 ohm at 1.575 GHz,
bottom plate on the switch side} 960 250 0 0 0.2 0.2 {}
T {Shunt} -40 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MSH L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=MID}
C {lab_pin.sym} -20 500 0 0 {name=l32 lab=GATE_SHUNT}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l34 lab=VSS}
T {on in high gain and in isolation. The series switches' device, so 11 ohm
at tt against RSH's 168 ohm holds MID at VSS; 51 fF on MID in bypass} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=RG3 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l35 lab=SHUNT_DRIVE}
C {lab_pin.sym} 300 530 0 0 {name=l36 lab=GATE_SHUNT}
C {lab_pin.sym} 280 500 0 0 {name=l37 lab=VSS}
T {its gate floats at half the swing of MID when off} 260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RSH W=4 L=0.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l38 lab=MID}
C {lab_pin.sym} 600 530 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l40 lab=VSS}
T {T pad's shunt arm, 168 ohm with its heads at tt, 144 ohm at ff_cold. It sets most
of the loss, so the low resistor corner adds loss at ff_cold, where high gain is
lowest, and holds the 15 dB step there. S21 is -3.5 dB at tt and -3.2 dB at ff_cold
on the schematic. Its DC path holds the channels at VSS} 560 550 0 0 0.2 0.2 {}
