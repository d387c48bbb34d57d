* Hohna wake-up: release from settled power-down, and release after a 100 ns PD pulse
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

* Three copies share the supply and the tone. Copy ref keeps PD low and gives the settled gain,
* copy settled starts in power-down and is released at 200 ns, copy pulse sees PD high
* from 200 to 300 ns. PDIN is the inverse of the PD pin.
Vsup vsup 0 {vdd}
Vs emf 0 dc 0 sin(0 20m 1.575g 0 0 0)

Vpd_ref pdin_ref 0 {vdd}
Vpd_settled pdin_settled 0 pwl(0 0 200n 0 200.1n {vdd})
Vpd_pulse pdin_pulse 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd})

Rs_ref emf in_ref 50
RL_ref out_ref 0 50
xref in_ref out_ref pdin_ref vsup hohna_fixture

Rs_settled emf in_settled 50
RL_settled out_settled 0 50
xsettled in_settled out_settled pdin_settled vsup hohna_fixture

Rs_pulse emf in_pulse 50
RL_pulse out_pulse 0 50
xpulse in_pulse out_pulse pdin_pulse vsup hohna_fixture

.save v(emf) v(out_ref) v(out_settled) v(out_pulse)
.control
set wr_singlescale
set wr_vecnames
tran 25p 1.9u 0 25p
linearize v(emf) v(out_ref) v(out_settled) v(out_pulse)
let rfout = v(out_ref)
wrdata wake_ref.txt rfout v(emf)
let rfout = v(out_settled)
wrdata wake_settled.txt rfout v(emf)
let rfout = v(out_pulse)
wrdata wake_pulse.txt rfout v(emf)
.endc
.end
