* Hohna gain at 1.575 GHz in bypass against the available input power, one run a level
.include benches/tones.spice

* The bypass holds no bias to settle. After 200 cycles the gain near the 1 dB point is
* within 0.02 dB of its value after 392 cycles at ff_cold, so a level reads the 32 cycles
* from there, and a step of 1/64 of the tone's cycle keeps a corner within 5 core-minutes.
* Saving starts 4 cycles early, so that the window lies inside the saved points.
.csparam bypass_step = {1 / (64 * 1.575e9)}
.csparam bypass_from = {196 / 1.575e9}
.csparam bypass_stop = {232 / 1.575e9}

.control
set wr_singlescale
set wr_vecnames

* 1 dB apart near compression
alterparam bypass_on = 1
foreach level -10 0 5 7 8 9 10 11 12 14
  alterparam wanted_dbm = $level
  reset
  tran $&bypass_step $&bypass_stop $&bypass_from $&bypass_step
  wrdata compression_bypass_{$level}.txt v(rfout) v(emf)
  destroy all
end
.endc
.end
