* Hohna gain step into bypass: GS rises at 100 ns from settled high gain
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* GSIN is the inverse of the GS pin. It starts at the supply, so the operating point is
* settled high gain, and GS rises at 100 ns.
Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}
Vgsin gsin 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* -30 dBm available, 20 mV EMF amplitude behind 50 ohm
Vs emf 0 dc 0 sin(0 20m 1.575g 0 0 0)
Rs emf rfin 50
RL rfout 0 50
xfix rfin rfout pdin gsin vsup hohna_fixture

.save v(rfout) v(emf)
.control
set wr_singlescale
set wr_vecnames
tran 25p 600n 0 25p
linearize v(rfout) v(emf)
wrdata gs_enter.txt v(rfout) v(emf)
.endc
.end
