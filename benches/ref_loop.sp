* Hohna reference: loop gain of one of its loops, broken at the gates on one net
* Run by python3 -m hohna.loop, which adds the models, the cells and cgm_ref_loop (the
* reference with the listed gates moved to the port FORWARD), and puts the net's bench node
* in place of the marker in braces below. VS is held at VSS here, as lna_core holds it at
* the DC level of RFIN within the source loop's bandwidth.

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* loads at the bias voltages of the blocks they feed
Vibc ibc 0 0.85
Vibb ibb 0 0.9
Vibd ibd 0 1.0

xref ibc ibb ibd ng 0 pd pdb vdd 0 forward cgm_ref_loop

* M1's gate feed and decoupling on NG, as in lna_core
Rfeed ng vg 10k
Cgate vg 0 4.8p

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
