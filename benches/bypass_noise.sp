* Hohna bypass noise figure at 1.575 GHz from .noise, source referred to 290 K
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* GSIN low holds the GS pin high, PD stays low
Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}
Vgsin gsin 0 0

* Port resistors are silent. The post script adds the source's 4 k 290 Rs.
Vs emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
RL rfout 0 50 noisy=0
xfix rfin rfout pdin gsin vsup hohna_fixture

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vs lin 5 1.565e9 1.585e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
