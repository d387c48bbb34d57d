* Hohna noise figure from 1.2 to 2.0 GHz for the datasheet, source referred to 290 K
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}

* Port resistors are silent. The post script adds the source's 4 k 290 Rs.
Vs emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
RL rfout 0 50 noisy=0
xfix rfin rfout pdin vsup vsup hohna_fixture

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vs lin 81 1.2e9 2.0e9
setplot noise1
wrdata noise_sweep.txt inoise_spectrum onoise_spectrum
.endc
.end
