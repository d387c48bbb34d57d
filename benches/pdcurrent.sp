* Hohna supply current in power-down, after a supply ramp with PD high
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* PDIN stays low, so the kit inverter holds PD at the supply.
* The current is taken in the VDD bond wire, so the PD driver's own supply current is left out.
Vsup vsup 0 pwl(0 0 1u {vdd})
Vpd pdin 0 0
Rs rfin 0 50
RL rfout 0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

.save v(vsup) l.xfix.lvdd#branch
.control
tran 2n 10u
meas tran i_avg avg l.xfix.lvdd#branch from=8u to=10u
let i_pd_ua = 1e6 * i_avg
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
