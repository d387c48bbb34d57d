* Hohna gain of a -40 dBm tone at 1.575 GHz against a 1.75 GHz blocker, one run a level
.include benches/tones.spice

.control
set wr_singlescale
set wr_vecnames

* 1 dB apart near the 1 dB loss
alterparam wanted_dbm = -40
alterparam blocker_on = 1
foreach level -30 -27.5 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -12.5 -10
  alterparam blocker_dbm = $level
  reset
  tran $&step $&stop $&save_from $&step
  wrdata blocking_{$level}.txt v(rfout) v(emf)
  destroy all
end
.endc
.end
