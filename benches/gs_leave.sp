* Hohna gain step out of bypass: GS falls at 100 ns from settled bypass
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* GSIN is the inverse of the GS pin. It starts low, so the operating point is the
* settled bypass with the amplifier powered down, and GS falls at 100 ns.
Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}
Vgsin gsin 0 pwl(0 0 100n 0 100.1n {vdd})

* -30 dBm available, 20 mV EMF amplitude behind 50 ohm
Vs emf 0 dc 0 sin(0 20m 1.575g 0 0 0)
Rs emf rfin 50
RL rfout 0 50
xfix rfin rfout pdin gsin vsup hohna_fixture

.save v(rfout) v(emf) l.xfix.lvdd#branch
.control
set wr_singlescale
set wr_vecnames
tran 25p 1.3u 0 25p
linearize v(rfout) v(emf) l.xfix.lvdd#branch
let ivdd = l.xfix.lvdd#branch
wrdata gs_leave.txt v(rfout) v(emf) ivdd
.endc
.end
