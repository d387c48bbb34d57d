* Hohna supply power with PD low, settled, no signal, and the fast-charge line once settled
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* The current is taken in the VDD bond wire, so the PD driver's own supply current is left out.
Vsup vsup 0 pwl(0 0 200n {vdd})
Vpd pdin 0 pwl(0 0 200n {vdd})
Rs rfin 0 50
RL rfout 0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

* FCH must have ended once the bias has settled, whatever L2's DC resistance.
.save v(vsup) l.xfix.lvdd#branch v(xfix.xdut.fch)
.control
tran 1n 3u
let p = v(vsup) * l.xfix.lvdd#branch
meas tran p_avg avg p from=2u to=3u
meas tran fch_v max v(xfix.xdut.fch) from=2u to=3u
let p_mw = 1e3 * p_avg
echo "p_mw = $&p_mw"
.endc
.end
