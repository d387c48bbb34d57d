* Hohna reference start-up from a slow supply ramp with PD and GS low
.include macro/coils.spice
.include benches/fixture.spice
.include benches/probed.spice

* supply ramps from zero with no initial conditions, then holds for 10 us
.param tramp = 20u
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
.tran {tramp / 2000} {tramp + 10u}

* package as in hohna_fixture, PD and GS held low by kit inverters on the same supply
Lvdd vsup nvdd {lbond}
Rvdd nvdd vdd 0.3
Lvss vss nvss {lgnd}
Rvss nvss 0 0.1
xdrv vsup 0 0 vsup vsup pd sky130_fd_sc_hd__inv_2
xdrg vsup 0 0 vsup vsup gs sky130_fd_sc_hd__inv_2

Rs rfsrc 0 50
Cdc rfsrc rfin 1n
RL rfout 0 50
xdut rfin rfout pd gs vdd vss hohna_probed

.save v(vsup) i(v.xdut.vm1) i(v.xdut.vibc) v(xdut.ng) v(xdut.vs) v(xdut.xref.det)
.control
run

* the last 4 us of the hold
let tstop = time[length(time) - 1]
let tfrom = tstop - 4u
meas tran m1_avg avg i(v.xdut.vm1) from=$&tfrom to=$&tstop
meas tran ibc_avg avg i(v.xdut.vibc) from=$&tfrom to=$&tstop
let ngvs = v(xdut.ng) - v(xdut.vs)
meas tran ng_vs avg ngvs from=$&tfrom to=$&tstop
meas tran det_v avg v(xdut.xref.det) from=$&tfrom to=$&tstop
let m1_ma = 1e3 * m1_avg
let ibc_ua = 1e6 * ibc_avg
echo "m1_ma = $&m1_ma"
echo "ibc_ua = $&ibc_ua"
echo "ng_vs = $&ng_vs"
echo "det_v = $&det_v"
.endc
.end
