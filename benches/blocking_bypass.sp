* Hohna gain of a -30 dBm tone at 1.575 GHz in bypass against a 1.75 GHz blocker, one run a level
.include benches/tones.spice

* The wanted tone sits at -30 dBm, not -40 as in high gain, so that it stays within 50 dB
* of a +12 dBm blocker, which the post needs to find it. The window is 36 cycles of the
* wanted tone and 40 of the blocker, the shortest that puts every mixing product on a
* line, after 200 cycles of settling as in compression_bypass.
.csparam bypass_from = {196 / 1.575e9}
.csparam bypass_stop = {236 / 1.575e9}

.control
set wr_singlescale
set wr_vecnames

* 1 dB apart near the 1 dB loss
alterparam bypass_on = 1
alterparam wanted_dbm = -30
alterparam blocker_on = 1
foreach level -10 0 3 5 6 7 8 9 10 12
  alterparam blocker_dbm = $level
  reset
  tran $&step $&bypass_stop $&bypass_from $&step
  wrdata blocking_bypass_{$level}.txt v(rfout) v(emf)
  destroy all
end
.endc
.end
