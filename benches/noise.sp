* Hohna noise figure at 1.575 GHz from .noise, source referred to 290 K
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
noise v(rfout) Vs lin 5 1.565e9 1.585e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
noise v(rfout) Vs lin 1 1.575e9 1.575e9 1
print all > contributions.txt
.endc
.end
