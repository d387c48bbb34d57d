* Hohna bypass: S-parameters with GS high, then high gain in band for the gain step
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* GSIN low holds the GS pin high, PD stays low
Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}
Vgsin gsin 0 0
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xfix rfin rfout pdin gsin vsup hohna_fixture

.control
op
let supply_ua = 1e6 * l.xfix.lvdd#branch
let supply_v = v(vsup)
set supply = $&supply_v
echo "supply_ua = $&supply_ua"
sp lin 2000 10meg 10g 0
let Rbase = 50
wrs2p bypass.s2p

* high gain, in band only
alter vgsin dc = $supply
op
sp lin 21 1.555g 1.61g 0
let Rbase = 50
wrs2p highgain.s2p
.endc
.end
