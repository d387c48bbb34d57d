* Hohna gain at 1.575 GHz against the available input power, one run a level
.include benches/tones.spice

.control
set wr_singlescale
set wr_vecnames

* 1 dB apart near compression
foreach level -30 -27.5 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -10 -7.5 -5
  alterparam wanted_dbm = $level
  reset
  tran $&step $&stop $&save_from $&step
  wrdata compression_{$level}.txt v(rfout) v(emf)
  destroy all
end
.endc
.end
