* Hohna powered down and isolated under a 1.75 GHz blocker: peak terminal voltages of every transistor
* Run by python3 -m hohna.stress, which adds the models and the cells, reads every transistor
* of hohna_lna from them and from the files below, and puts a probe on each of its nodes in
* place of the marker in braces.
.include {root}/macro/coils.spice
.include {root}/macro/hohna_lna.spice
.include {root}/benches/fixture.spice

.param pin_dbm = 0
.param emf_amplitude = {sqrt(8 * 50 * 1e-3) * pow(10, pin_dbm / 20)}

* PDIN low holds the PD pin high and GSIN at the supply holds GS low: the amplifier is off,
* MS1 and MSH terminate RFIN and MS2 keeps RFOUT apart
Vsup vsup 0 {vdd}
Vpd pdin 0 0
Vgsin gsin 0 {vdd}

* blocker rises over 20 ns, as a transmitter burst does
Bblocker emf 0 V = emf_amplitude * min(time / 20e-9, 1) * sin(6.283185307 * 1.75e9 * time)
Rs emf rfin 50
RL rfout 0 50
xfix rfin rfout pdin gsin vsup hohna_fixture

.save v(emf) {probes}
.control
set wr_singlescale
set wr_vecnames

* The peaks are read over the burst's second 100 ns, where they hold within a few mV at
* 0 dBm. The follower's source in power-down is held only by leakage, so the blocker pumps
* its DC level up over milliseconds, far longer than the run. Settled, sf_buffer XM4's Vgd
* at 0 dBm lies about 0.17 V above the burst's peak at ff_cold.
foreach level -20 -10 0 2 4 6 8 10
  alterparam pin_dbm = $level
  reset
  tran 10p 200n 100n 10p
  wrdata blocker_isolation_{$level}.txt v(emf) {probes}
  destroy all
end
.endc
.end
