* Hohna S-parameters from 10 MHz to 10 GHz, with M1's operating point
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

.control
op
let m1_id_ma = 1e3 * l.xfix.xdut.xcoils.l1#branch
let m1_vs_mv = 1e3 * v(xfix.rfpin)
let m2_id_ma = 1e3 * l.xfix.xdut.xcoils.l3#branch
let p_op_mw = -1e3 * v(vsup) * i(vsup)
echo "m1_id_ma = $&m1_id_ma"
echo "m1_vs_mv = $&m1_vs_mv"
echo "m2_id_ma = $&m2_id_ma"
echo "supply_op_mw = $&p_op_mw"

sp lin 2000 10meg 10g 0
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
