* Hohna wake-up after a 100 ns power-down pulse
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* PDIN is the inverse of the PD pin. It starts high, so the operating point holds the
* macro settled and amplifying, and PD is high from 50 to 150 ns.
Vsup vsup 0 {vdd}
Vpd pdin 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 150n 0 150.1n {vdd})

* -30 dBm available, 20 mV EMF amplitude behind 50 ohm
Vs emf 0 dc 0 sin(0 20m 1.575g 0 0 0)
Rs emf rfin 50
RL rfout 0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

.save v(rfout) v(emf) l.xfix.lvdd#branch
.control
set wr_singlescale
set wr_vecnames
tran 25p 1.35u 0 25p
linearize v(rfout) v(emf) l.xfix.lvdd#branch
let ivdd = l.xfix.lvdd#branch
wrdata wakeup_pulse.txt v(rfout) v(emf) ivdd
.endc
.end
