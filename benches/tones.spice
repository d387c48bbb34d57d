* Hohna behind one 50 ohm source of a 1.575 GHz wanted tone and a 1.75 GHz blocker
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

.param wanted_dbm = -30
.param blocker_dbm = -30
.param blocker_on = 0
.param wanted_emf = {sqrt(8 * 50 * 1e-3) * pow(10, wanted_dbm / 20)}
.param blocker_emf = {blocker_on * sqrt(8 * 50 * 1e-3) * pow(10, blocker_dbm / 20)}

Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}

* GSIN at the supply is high gain, and a deck that sets bypass_on = 1 pulls it low
.param bypass_on = 0
Vgsin gsin 0 {vdd * (1 - bypass_on)}

* both tones rise over 5 ns
Bsource emf 0 V = min(time / 5e-9, 1) * (wanted_emf * sin(6.283185307 * 1.575e9 * time)
+ + blocker_emf * sin(6.283185307 * 1.75e9 * time))
Rs emf rfin 50
RL rfout 0 50
xfix rfin rfout pdin gsin vsup hohna_fixture

.options reltol=1e-4
.save v(rfout) v(emf)

* Each level starts from the operating point and settles for 320 cycles of the
* wanted tone, after which the gain moves by less than 0.001 dB at -5 dBm. The
* post reads the last 72 cycles, which are also 80 cycles of the blocker, so
* that every mixing product falls on a line of the window.
* At tt a step of 1/64 of the blocker's cycle reads every gain within 0.014 dB
* of a step of 1/128, and the gain lost near 1 dB within 0.005 dB. A step of 1/32
* reads 0.02 to 0.04 dB high, and reltol = 1e-5 moved no gain by more than 0.005 dB.
.csparam step = {1 / (64 * 1.75e9)}
.csparam save_from = {312 / 1.575e9}
.csparam stop = {392 / 1.575e9}
