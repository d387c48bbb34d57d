v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference, K = 15, floating on M1's source level} -440 -1760 0 0 0.4 0.4 {}
T {The core units are M1's own 5 um fingers with their sources on VS, which lna_core
holds at the DC level of M1's source. NG then gives M1 exactly a unit's Vgs, so M1
runs at the units' current density whatever L2's DC resistance. Two loops hold both
core drains near VDD, where M1's drain sits: a 5 um finger's gm/I at Vds = 0.84 V is
20% below M1's at ff_cold. Every NMOS whose gate is on NG has its source on VS too.} -440 -1720 0 0 0.2 0.2 {}
T {Ports} -440 -1600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1560 0 0 {name=p1 lab=IBC}
C {iopin.sym} -400 -1520 0 0 {name=p2 lab=IBB}
C {iopin.sym} -400 -1480 0 0 {name=p3 lab=IBD}
C {iopin.sym} -300 -1560 0 0 {name=p8 lab=NG}
C {iopin.sym} -300 -1520 0 0 {name=p9 lab=VS}
C {iopin.sym} -400 -1440 0 0 {name=p4 lab=PD}
C {iopin.sym} -400 -1400 0 0 {name=p5 lab=PDB}
C {iopin.sym} -400 -1360 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -1320 0 0 {name=p7 lab=VSS}

T {Core, diode side} -40 100 0 0 0.3 0.3 {}
T {four 5 x 0.15 units at M1's current density} -40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MA1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MA2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=XA}
C {lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=VS}
C {lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MA3 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=XA}
C {lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=VS}
C {lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MA4 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=XA}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=VS}
C {lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=VSS}

T {Core, resistor side} 760 100 0 0 0.3 0.3 {}
T {four units at a fifteenth of the current, so K = 15. The units run deep in weak
inversion, where Ut and n enter gm R, and that cuts the process and temperature spread of
M1's gm + gmb: from ss_hot to ff_cold it moves by 8% with K = 15, against 36% with K = 4} 760 130 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 2500 200 0 0 {name=R1 W=5.73 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 170 0 1 {name=l81 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2500 230 0 1 {name=l82 sig_type=std_logic lab=VS}
C {lab_pin.sym} 2480 200 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {sets M1's current density, about 120 uA a finger at tt} 2440 260 0 0 0.2 0.2 {}

T {Core sources} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=1 W=480 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l85 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -170 0 1 {name=l86 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 -200 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=1 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l89 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 -170 0 1 {name=l90 sig_type=std_logic lab=D2}
C {lab_pin.sym} 220 -200 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {MP2 is four of MP1's sixty 8 um fingers. Wide, so
both stay saturated with 0.2 V across them; L = 1 at twice the width keeps W/L and
quarters the gate area's mismatch against L = 0.5, which cut M1's current sigma at
ff_cold from 11% to 9.5% over 30 fixed-seed samples} -60 -140 0 0 0.2 0.2 {}

T {Outputs} 360 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MIBC L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l93 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 -170 0 1 {name=l94 sig_type=std_logic lab=CIBC}
C {lab_pin.sym} 420 -200 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {1/24 of MP1, 20 uA} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MIBB L=1 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l97 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -170 0 1 {name=l98 sig_type=std_logic lab=CIBB}
C {lab_pin.sym} 620 -200 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {20 uA} 560 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MIBD L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l101 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 -170 0 1 {name=l102 sig_type=std_logic lab=CIBD}
C {lab_pin.sym} 820 -200 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {a fifth of MIBC, 5 uA} 760 -140 0 0 0.2 0.2 {}

T {Output cascodes} 360 -60 0 0 0.3 0.3 {}
T {Their gates on VBR hold the mirror drains at XA's level, so the outputs copy MP1
at its own Vds. Without them IBC ran 12% high at ff_cold against tt.} 360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=MKIBC L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l300 sig_type=std_logic lab=CIBC}
C {lab_pin.sym} 380 40 0 0 {name=l301 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 420 70 0 1 {name=l302 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 420 40 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 40 0 0 {name=MKIBB L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l304 sig_type=std_logic lab=CIBB}
C {lab_pin.sym} 580 40 0 0 {name=l305 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 620 70 0 1 {name=l306 sig_type=std_logic lab=IBB}
C {lab_pin.sym} 620 40 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 40 0 0 {name=MKIBD L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l308 sig_type=std_logic lab=CIBD}
C {lab_pin.sym} 780 40 0 0 {name=l309 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 820 70 0 1 {name=l310 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 820 40 0 1 {name=l311 sig_type=std_logic lab=VDD}
T {four times the mirror's W/L, so a lower Vsg than MCA's keeps the mirror saturated} 360 100 0 0 0.2 0.2 {}


T {Drain loops} -40 -700 0 0 0.3 0.3 {}
T {Each loop is a PMOS common gate from a core drain with its gate on VBR, so both drains sit at VTR.
MCA feeds NG and closes on the diode side, MCB feeds PG and closes on the resistor side.} -40 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -560 0 0 {name=RTR W=0.69 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -590 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -530 0 1 {name=l209 sig_type=std_logic lab=VTR}
C {lab_pin.sym} 380 -560 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {VTR about 0.2 V below VDD} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=MPTR L=0.5 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l211 sig_type=std_logic lab=VTR}
C {lab_pin.sym} 580 -560 0 0 {name=l212 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 620 -530 0 1 {name=l213 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 620 -560 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {level shift, matched to MCA and MCB. Their wells sit on VDD, because
in power-down PG rises above D2 and a well on D2 would conduct} 560 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -560 0 0 {name=MTS L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l215 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 780 -560 0 0 {name=l216 sig_type=std_logic lab=NTS}
C {lab_pin.sym} 820 -530 0 1 {name=l217 sig_type=std_logic lab=VS}
C {lab_pin.sym} 820 -560 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=MCA L=0.5 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -590 0 1 {name=l219 sig_type=std_logic lab=XA}
C {lab_pin.sym} 980 -560 0 0 {name=l220 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 1020 -530 0 1 {name=l221 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1020 -560 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=MLS L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l223 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1180 -560 0 0 {name=l224 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1220 -530 0 1 {name=l225 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1220 -560 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -560 0 0 {name=CCA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -590 0 1 {name=l227 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1400 -530 0 1 {name=l228 sig_type=std_logic lab=VS}
T {dominant pole of the NG loop. To VS, so that
NG rides with VS and the source loop sees a
current source in the core at every frequency} 1360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 0 {name=MCB L=0.5 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -590 0 1 {name=l229 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1580 -560 0 0 {name=l230 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 1620 -530 0 1 {name=l231 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1620 -560 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -560 0 0 {name=MLB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -590 0 1 {name=l233 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1780 -560 0 0 {name=l234 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1820 -530 0 1 {name=l235 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1820 -560 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -560 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -590 0 1 {name=l237 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2000 -530 0 1 {name=l238 sig_type=std_logic lab=VDD}
T {PG loop, to VDD so supply steps do not reach the gates} 1960 -500 0 0 0.2 0.2 {}
T {Level-shift current} 400 -820 0 0 0.3 0.3 {}
T {MTS mirrors a PG copy, about 4 uA at every corner. Mirrored from NG by a long device, it
fell to 3.4 uA at ff_cold and took XA to 0.17 V below VDD, where MP1 left saturation.} 400 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -720 0 0 {name=MPTS L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -750 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -720 0 0 {name=l321 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 -690 0 1 {name=l322 sig_type=std_logic lab=CNTS}
C {lab_pin.sym} 1220 -720 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -720 0 0 {name=MKTS L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -750 0 1 {name=l324 sig_type=std_logic lab=CNTS}
C {lab_pin.sym} 1380 -720 0 0 {name=l325 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 1420 -690 0 1 {name=l326 sig_type=std_logic lab=NTS}
C {lab_pin.sym} 1420 -720 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -720 0 0 {name=MNTS L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -750 0 1 {name=l328 sig_type=std_logic lab=NTS}
C {lab_pin.sym} 1580 -720 0 0 {name=l329 sig_type=std_logic lab=NTS}
C {lab_pin.sym} 1620 -690 0 1 {name=l330 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1620 -720 0 1 {name=l331 sig_type=std_logic lab=VSS}
T {diode matched to MTS} 1560 -660 0 0 0.2 0.2 {}


T {Start-up} -40 -1100 0 0 0.3 0.3 {}
T {DET compares two copies of the core current and holds no charge, so the kick fires
whenever PD is low and the reference is not in its right state. MS6 copies one of MP1's
fingers through PG and MS2 copies a diode-side unit through NG. With both mirrors working
MS2 could carry fifteen times MS6's current, so DET sits near VSS. In the low state that
a weak kick can hold, the drain loops leave MP1 without headroom while PG is pulled down,
so MS6 outruns MS2 and the kick is fully on. MS1 decides when both copies are off.} -40 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -940 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -970 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -940 0 0 {name=l123 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -910 0 1 {name=l124 sig_type=std_logic lab=DET}
C {lab_pin.sym} 20 -940 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {weak pull-up for the collapsed state, under 1 uA} -60 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -940 0 0 {name=MS2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -970 0 1 {name=l126 sig_type=std_logic lab=DET}
C {lab_pin.sym} 180 -940 0 0 {name=l127 sig_type=std_logic lab=NG}
C {lab_pin.sym} 220 -910 0 1 {name=l128 sig_type=std_logic lab=VS}
C {lab_pin.sym} 220 -940 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {one diode-side unit. At 2 um its threshold sat 25 mV above
the units' at ff_cold, and DET rose to 0.6 V in the right state} 160 -880 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -940 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -970 0 1 {name=l250 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 780 -940 0 0 {name=l251 sig_type=std_logic lab=DET}
C {lab_pin.sym} 820 -910 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -940 0 1 {name=l253 sig_type=std_logic lab=VSS}
T {opens MCA with the kick} 760 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -940 0 0 {name=MS6 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -970 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -940 0 0 {name=l333 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -910 0 1 {name=l334 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1020 -940 0 1 {name=l335 sig_type=std_logic lab=VDD}
T {one of MP1's sixty fingers} 960 -880 0 0 0.2 0.2 {}

T {Power-down} -40 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1260 0 0 {name=MQ1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1290 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -1260 0 0 {name=l139 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1020 -1230 0 1 {name=l140 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -1260 0 1 {name=l141 sig_type=std_logic lab=VDD}
T {PG to VDD} 960 -1200 0 0 0.2 0.2 {}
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
T {D2 to VSS} 1560 -1200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -1260 0 0 {name=MQ5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1290 0 1 {name=l240 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1780 -1260 0 0 {name=l241 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1820 -1230 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -1260 0 1 {name=l243 sig_type=std_logic lab=VSS}
T {XA to VSS} 1760 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1260 0 0 {name=MQ6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1290 0 1 {name=l244 sig_type=std_logic lab=NTS}
C {lab_pin.sym} 1980 -1260 0 0 {name=l245 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2020 -1230 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -1260 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {NTS to VSS} 1960 -1200 0 0 0.2 0.2 {}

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
C {capa.sym} 2200 -1580 0 0 {name=CW4 value=20f m=1}
C {lab_pin.sym} 2200 -1610 0 0 {name=lw7 lab=NG}
C {lab_pin.sym} 2200 -1550 0 0 {name=lw8 lab=VSS}
C {capa.sym} 2300 -1580 0 0 {name=CW5 value=20f m=1}
C {lab_pin.sym} 2300 -1610 0 0 {name=lw9 lab=VS}
C {lab_pin.sym} 2300 -1550 0 0 {name=lw10 lab=VSS}
T {estimated wire load, not a device} 1900 -1520 0 0 0.2 0.2 {}
