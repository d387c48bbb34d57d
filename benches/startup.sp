* Hohna reference start-up: slow supply ramp, PD pulse, supply sag and a forced collapse
.include macro/coils.spice
.include benches/fixture.spice
.include benches/probed.spice

* supply ramps over 20 us, PD pin high from 40 to 42 us, then the supply
* sags to 0.9 V for 2 us at 50 us with PD held low
Vsup vsup 0 pwl(0 0 20u {vdd} 50u {vdd} 50.5u 0.9 52.5u 0.9 53u {vdd})
* PDIN follows the supply, and drops by vdd for the PD pulse
Rpd vsup pdin_sag 1k
Vpd pdin pdin_sag pwl(0 0 40u 0 40.01u {-vdd} 42u {-vdd} 42.01u 0)

* From 64 to 66 us, with the supply up and PD low, bench switches hold the
* reference's PMOS gates at VDD and its NMOS gates at VSS, then let go.
Vcollapse collapse 0 pwl(0 0 64u 0 64.01u 1 66u 1 66.01u 0)
Spg vdd xdut.xref.pg collapse 0 collapse_switch
Sng xdut.ng vss collapse 0 collapse_switch
.model collapse_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* package as in hohna_fixture
Lvdd vsup nvdd {lbond}
Rvdd nvdd vdd 0.3
Lvss vss nvss {lgnd}
Rvss nvss 0 0.1
xdrv pdin 0 0 vsup vsup pd sky130_fd_sc_hd__inv_2

Rs rfsrc 0 50
Cdc rfsrc rfin 1n
RL rfout 0 50
xdut rfin rfout pd vss vdd vss hohna_probed

.save v(vsup) v(pd) i(v.xdut.vibc) i(v.xdut.vibb) v(xdut.xref.pg) v(xdut.ng) v(xdut.xref.det)
.control
tran 5n 74u
meas tran ibc_ramp avg i(v.xdut.vibc) from=35u to=40u
meas tran ibb_ramp avg i(v.xdut.vibb) from=35u to=40u
meas tran ibc_release avg i(v.xdut.vibc) from=46u to=50u
meas tran ibb_release avg i(v.xdut.vibb) from=46u to=50u
meas tran ibc_pd avg i(v.xdut.vibc) from=41u to=42u
meas tran ibc_sag avg i(v.xdut.vibc) from=58u to=62u
meas tran ibb_sag avg i(v.xdut.vibb) from=58u to=62u
meas tran ibc_forced avg i(v.xdut.vibc) from=65u to=66u
meas tran ibc_restart avg i(v.xdut.vibc) from=70u to=74u
meas tran ibb_restart avg i(v.xdut.vibb) from=70u to=74u
let iref = ibc_ramp
if ibb_ramp < iref
  let iref = ibb_ramp
end
if ibc_release < iref
  let iref = ibc_release
end
if ibb_release < iref
  let iref = ibb_release
end
if ibc_sag < iref
  let iref = ibc_sag
end
if ibb_sag < iref
  let iref = ibb_sag
end
if ibc_restart < iref
  let iref = ibc_restart
end
if ibb_restart < iref
  let iref = ibb_restart
end
let iref_ua = 1e6 * iref
let ibc_pd_ua = 1e6 * ibc_pd
let ibc_forced_ua = 1e6 * ibc_forced
echo "iref_ua = $&iref_ua"
echo "ibc_off_ua = $&ibc_pd_ua"
echo "ibc_forced_ua = $&ibc_forced_ua"
.endc
.end
