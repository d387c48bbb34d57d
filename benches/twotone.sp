* Hohna two-tone intermodulation, -40 dBm available per tone at 1.575 and 1.580 GHz
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

.param ptone = -40
.param emf_amplitude = {sqrt(8 * 50 * 1e-3) * pow(10, ptone / 20)}

Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}

* both tones behind one 50 ohm source
Vlow emf tone 0 sin(0 {emf_amplitude} 1.575g)
Vhigh tone 0 0 sin(0 {emf_amplitude} 1.580g)
Rs emf rfin 50
RL rfout 0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

* IM3 lies about 65 dB below the tones, so the step is held at 10 ps and reltol
* at 1e-4. A 5 ps step with reltol = 1e-5 moved IIP3 by less than 0.01 dB at tt
* and at ss_cold.
.options reltol=1e-4
.save v(rfout) v(emf)
.control
set wr_singlescale
set wr_vecnames

* 600 ns to settle, then two periods of the 5 MHz tone spacing
tran 10p 1u 590n 10p
wrdata twotone.txt v(rfout) v(emf)
.endc
.end
