* Hohna coils, lumped, Q = 10 at 1.575 GHz
* Each coil is L with its DC resistance in series and the rest of its loss as a
* resistor across the two, so that Q is 10 at f0 whatever the DC resistance.
* L1 and L4 are coupled with k = 0.8.

* DC resistance of each coil in ohm. At 0 a coil takes the series form, its whole
* loss 2 pi f0 L / Q in series and nothing across it.
.param rdc_l1 = 0
.param rdc_l2 = 0
.param rdc_l3 = 0
.param rdc_l4 = 0

.subckt hohna_coils IN D1 S2 D2 VDD VSS
.param f0 = 1.575e9
.param q = 10
.param twopi = 6.283185307
.param l1 = 16n
.param l2 = 44n
.param l3 = 7n
.param l4 = 3n
.param k14 = 0.8

* series and parallel loss of each coil
.param x1 = {twopi * f0 * l1}
.param x2 = {twopi * f0 * l2}
.param x3 = {twopi * f0 * l3}
.param x4 = {twopi * f0 * l4}
* A DC resistance at or above a coil's whole loss has no parallel form, so it stops the run
.param ok1 = {rdc_l1 < x1 / q ? 1 : 1 / 0}
.param ok2 = {rdc_l2 < x2 / q ? 1 : 1 / 0}
.param ok3 = {rdc_l3 < x3 / q ? 1 : 1 / 0}
.param ok4 = {rdc_l4 < x4 / q ? 1 : 1 / 0}
.param rs1 = {rdc_l1 > 0 ? rdc_l1 * ok1 : x1 / q}
.param rs2 = {rdc_l2 > 0 ? rdc_l2 * ok2 : x2 / q}
.param rs3 = {rdc_l3 > 0 ? rdc_l3 * ok3 : x3 / q}
.param rs4 = {rdc_l4 > 0 ? rdc_l4 * ok4 : x4 / q}
.param rp1 = {rdc_l1 > 0 ? (rs1 * rs1 + x1 * x1) / (x1 / q - rs1) : 1e15}
.param rp2 = {rdc_l2 > 0 ? (rs2 * rs2 + x2 * x2) / (x2 / q - rs2) : 1e15}
.param rp3 = {rdc_l3 > 0 ? (rs3 * rs3 + x3 * x3) / (x3 / q - rs3) : 1e15}
.param rp4 = {rdc_l4 > 0 ? (rs4 * rs4 + x4 * x4) / (x4 / q - rs4) : 1e15}

* L2: input to VSS, tunes out Cgs1 and Csb1
L2 IN n2 {l2}
R2 n2 VSS {rs2}
RP2 IN VSS {rp2}

* L1: VDD to D1
L1 VDD n1 {l1}
R1 n1 D1 {rs1}
RP1 VDD D1 {rp1}

* L4: S2 to VSS
L4 S2 n4 {l4}
R4 n4 VSS {rs4}
RP4 S2 VSS {rp4}

* coupling
* Dots at the first node of each coil: L1 at its VDD end, L4 at its S2 end.
* The transformer's current then adds to the current that C2 carries into M2's
* source. With L4 reversed S21 drops from 17.1 to 14.2 dB at tt.
K14 L1 L4 {k14}

* L3: VDD to D2
L3 VDD n3 {l3}
R3 n3 D2 {rs3}
RP3 VDD D2 {rp3}
.ends
