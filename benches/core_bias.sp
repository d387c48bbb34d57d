* lna_core bias: M1's drain current with the coils, a bench core unit on VS and a 20 uA reference
.include macro/coils.spice

* The reference and control levels are ideal bench sources. NG comes from one 5 um
* finger at the reference's current density, with its source on VS as in cgm_ref, so
* the core's own amplifier must hold VS at the sensed level of RFIN. Vshift puts the
* finger's drain 0.8 V above its gate, near VDD as cgm_ref holds its core drains.
Vdd vdd 0 {vdd}
Ibc vdd ibc 20u
Ing vdd xa 120u
Vshift xa ng 0.8
Xunit xa ng vs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vfch fch 0 0

* The source blocks DC as the board does, so L2 alone carries M1's current.

xcoils in d1 s2 d2 vdd 0 hohna_coils
xcore in d1 s2 d2 ibc ng vg vs pd pdb fch vdd 0 lna_core

.control
op
let m1_id_ma = 1e3 * l.xcoils.l1#branch
let vs_error_mv = 1e3 * (v(vs) - v(in))
echo "m1_id_ma = $&m1_id_ma"
echo "vs_error_mv = $&vs_error_mv"
.endc
.end
