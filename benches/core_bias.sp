* lna_core bias: M1's drain current with the coils and a 20 uA reference
.include macro/coils.spice

* The reference and control levels are ideal bench sources.
Vdd vdd 0 {vdd}
Ibc vdd ibc 20u
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vfch fch 0 0

* The source blocks DC as the board does, so L2 alone carries M1's current.

xcoils in d1 s2 d2 vdd 0 hohna_coils
xcore in d1 s2 d2 ibc vg pd pdb fch vdd 0 lna_core

.control
op
let m1_id_ma = 1e3 * l.xcoils.l1#branch
echo "m1_id_ma = $&m1_id_ma"
.endc
.end
