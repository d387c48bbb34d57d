* Hohna function: power-up from zero supply with PD low and a -30 dBm tone at 1.575 GHz
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* supply ramps from zero in 200 ns, PD held low throughout
Vsup vsup 0 pwl(0 0 200n {vdd})
Rpd vsup pdin 1k

* -30 dBm available, 20 mV EMF amplitude behind 50 ohm
Vs emf 0 dc 0 sin(0 20m 1.575g 0 0 0)
Rs emf rfin 50
RL rfout 0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

.save v(rfout) v(emf)
.control
set wr_singlescale
set wr_vecnames
tran 25p 1.3u 0 25p
linearize v(rfout) v(emf)
wrdata function.txt v(rfout) v(emf)
.endc
.end
