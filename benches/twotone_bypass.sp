* Hohna two-tone intermodulation in bypass, -20 dBm available per tone at 1.575 and 1.580 GHz
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

.param ptone = -20
.param emf_amplitude = {sqrt(8 * 50 * 1e-3) * pow(10, ptone / 20)}

* GSIN low holds the GS pin high, PD stays low
Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}
Vgsin gsin 0 0

* The tones sit at -20 dBm, near where the gain step takes over from high gain. The kit's
* nfet_01v8 model gives an on switch an IM3 that grows 2 dB per dB of tone level, not 3,
* so IIP3 reads 5 dB lower for every 10 dB less tone (+9.4 dBm at tt with -40 dBm tones).

* both tones behind one 50 ohm source
Vlow emf tone 0 sin(0 {emf_amplitude} 1.575g)
Vhigh tone 0 0 sin(0 {emf_amplitude} 1.580g)
Rs emf rfin 50
RL rfout 0 50
xfix rfin rfout pdin gsin vsup hohna_fixture

.options reltol=1e-4
.save v(rfout) v(emf)
.control
set wr_singlescale
set wr_vecnames

* The path holds no bias to settle, so 100 ns precede the two periods of the 5 MHz spacing
tran 10p 500n 90n 10p
wrdata twotone_bypass.txt v(rfout) v(emf)
.endc
.end
