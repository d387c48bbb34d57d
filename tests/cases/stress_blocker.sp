* Stress test deck: the cells of stress_cells.spice behind a 50 ohm source of a 1.75 GHz blocker
.param pin_dbm = 0
.param emf_amplitude = {sqrt(8 * 50 * 1e-3) * pow(10, pin_dbm / 20)}

Vsup vsup 0 {vdd}
Bblocker emf 0 V = emf_amplitude * sin(6.283185307 * 1.75e9 * time)
Rs emf rfin 50
RL rfin 0 50
xdut rfin vsup 0 test_macro

* outside the macro, so not read
xboard rfin vsup 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.save v(emf) {probes}
.control
set wr_singlescale
set wr_vecnames
foreach level -10 0 5 12
  alterparam pin_dbm = $level
  reset
  tran 10p 20n 0 10p
  wrdata stress_{$level}.txt v(emf) {probes}
  destroy all
end
.endc
.end
