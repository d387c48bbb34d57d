* Hohna coils, lumped, Q = 10 at 1.575 GHz
* Each coil is L in series with R = 2 pi f0 L / Q. L1 and L4 are coupled with k = 0.8.

.subckt hohna_coils IN D1 S2 D2 VDD VSS
.param f0 = 1.575e9
.param q = 10
.param twopi = 6.283185307
.param l1 = 16n
.param l2 = 44n
.param l3 = 7n
.param l4 = 3n
.param k14 = 0.8

* L2: input to VSS, tunes out Cgs1 and Csb1
L2 IN n2 {l2}
R2 n2 VSS {twopi * f0 * l2 / q}

* L1: VDD to D1
L1 VDD n1 {l1}
R1 n1 D1 {twopi * f0 * l1 / q}

* L4: S2 to VSS
L4 S2 n4 {l4}
R4 n4 VSS {twopi * f0 * l4 / q}

* coupling
* Dots at the first node of each coil: L1 at its VDD end, L4 at its S2 end.
* The transformer's current then adds to the current that C2 carries into M2's
* source. With L4 reversed S21 drops from 17.1 to 14.2 dB at tt.
K14 L1 L4 {k14}

* L3: VDD to D2
L3 VDD n3 {l3}
R3 n3 D2 {twopi * f0 * l3 / q}
.ends
