* Hohna under a 1.75 GHz blocker: peak terminal voltages of M1, M2, the follower and its sink
.include macro/coils.spice
.include macro/hohna_lna.spice
.include benches/fixture.spice

.param pin_dbm = 0
.param emf_amplitude = {sqrt(8 * 50 * 1e-3) * pow(10, pin_dbm / 20)}

Vsup vsup 0 {vdd}
Vpd pdin 0 {vdd}

* blocker rises over 20 ns, as a transmitter burst does
Bblocker emf 0 V = emf_amplitude * min(time / 20e-9, 1) * sin(6.283185307 * 1.75e9 * time)
Rs emf rfin 50
RL rfout 0 50
xfix rfin rfout pdin vsup vsup hohna_fixture

.save v(emf) v(xfix.rfpin) v(xfix.vdd) v(xfix.vss) v(xfix.xdut.d1) v(xfix.xdut.vg)
.save v(xfix.xdut.s2) v(xfix.xdut.d2) v(xfix.xdut.xcore.vg2)
.save v(xfix.xdut.xbuf.source) v(xfix.xdut.xbuf.sink_gate)
.control
set wr_singlescale
set wr_vecnames

* The peaks hold steady from 100 ns on at 0 dBm, at tt and ff_cold.
foreach level -60 -50 -40 -30 -25 -20 -15 -10 -5 0
  alterparam pin_dbm = $level
  reset
  tran 10p 200n 0 10p

  * M1: drain D1, gate VG, source RFIN
  let vds_m1 = v(xfix.xdut.d1) - v(xfix.rfpin)
  let vgs_m1 = v(xfix.xdut.vg) - v(xfix.rfpin)
  let vgd_m1 = v(xfix.xdut.vg) - v(xfix.xdut.d1)

  * M2: drain D2, gate VG2, source S2
  let vds_m2 = v(xfix.xdut.d2) - v(xfix.xdut.s2)
  let vgs_m2 = v(xfix.xdut.xcore.vg2) - v(xfix.xdut.s2)
  let vgd_m2 = v(xfix.xdut.xcore.vg2) - v(xfix.xdut.d2)

  * follower M3: drain VDD, gate D2, source SOURCE
  let vds_follower = v(xfix.vdd) - v(xfix.xdut.xbuf.source)
  let vgs_follower = v(xfix.xdut.d2) - v(xfix.xdut.xbuf.source)
  let vgd_follower = v(xfix.xdut.d2) - v(xfix.vdd)

  * sink M4: drain SOURCE, gate SINK_GATE, source VSS
  let vds_sink = v(xfix.xdut.xbuf.source) - v(xfix.vss)
  let vgs_sink = v(xfix.xdut.xbuf.sink_gate) - v(xfix.vss)
  let vgd_sink = v(xfix.xdut.xbuf.sink_gate) - v(xfix.xdut.xbuf.source)

  wrdata blocker_{$level}.txt v(emf) vds_m1 vgs_m1 vgd_m1 vds_m2 vgs_m2 vgd_m2 vds_follower vgs_follower vgd_follower vds_sink vgs_sink vgd_sink
  destroy all
end
.endc
.end
