* Hohna core loops: loop gain broken at the gates on one net of lna_core, in the whole macro
* Run by python3 -m hohna.loop, which adds the models, the cells and lna_core_loop (the core
* with the listed gates moved to the port FORWARD), and puts the net's bench node in place of
* the marker in braces below.
.include {root}/macro/coils.spice
.include {root}/benches/fixture.spice

.subckt hohna_lna_loop RFIN RFOUT PD VDD VSS FORWARD
xcore RFIN D1 S2 D2 IBC NG VG VS PDI PDB FCH VDD VSS FORWARD lna_core_loop
xcoils RFIN D1 S2 D2 VDD VSS hohna_coils
xref IBC IBB IBD NG VS PDI PDB VDD VSS cgm_ref
xctrl PD VSS PDI PDB FCH VG VS IBD VDD VSS pd_ctrl
xbuf D2 RFOUT IBB PDI VDD VSS sf_buffer
xdecap VDD VSS vdd_decap
xbypass RFIN RFOUT VSS PDI VDD VSS bypass
.ends

* board as in hohna_fixture, PD held low
Lvdd vsup nvdd {lbond}
Rvdd nvdd vdd 0.3
Lvss vss nvss {lgnd}
Rvss nvss 0 0.1
Vsup vsup 0 {vdd}
Vpd pd 0 0
Rs rfsrc 0 50
Cdc rfsrc rfin 1n
RL rfout 0 50
xdut rfin rfout pd vdd vss forward hohna_lna_loop

* probe between the net and the moved gates
Vprobe forward {node} dc 0 ac 1
Iprobe 0 forward dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 10g
let vforward = v(forward)
let vreturn = v({node})
wrdata loop_voltage.txt vforward vreturn

alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 1k 10g
let iprobe = i(vprobe)
wrdata loop_current.txt iprobe
.endc
.end
